# quadmix

quadmix is a hard macro on IHP SG13G2: the 5.2 GHz quadrature down-converter of a low-IF 802.11a receiver. RF at 5.2 GHz and LO at 5.17 GHz give a 30 MHz IF, and the image at 5.14 GHz is cancelled by a three-stage RC-CR polyphase filter after two Gilbert quads. A 4-bit gain trim and a 4-bit phase trim set the image rejection, and a power-down pin puts the macro to sleep between frames.

```
rf_p/n -- C -- 100 ohm -- split-collector pair --+-- I quad -- I load, fixed mid tap ---+
                         PTAT bleed per collector +-- Q quad -- Q load, gain tap -------+
lo_p/n -- C -- 200 ohm -- input followers -- RC-CR -- C -- output followers -- C -- quad bases
                                              (phase bank on the Q output followers)    |
          3-stage polyphase filter, poles 20, 28, 40 MHz <-------------------------------+
          -- 4 output followers (2 drive if_p/n, 2 a dummy load) -- if_p/n
gtrim, ptrim -- trim_decoder --+-- gsel -- 16 open-drain tap drivers -- Q load taps
                               +-- pth --- phase bank switches
pd -- one level shifter -- qm_bias header and bias lines; pd also clears the decoder
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vcc | supply | 2.375 to 2.625 V |
| vddd | supply | 1.08 to 1.32 V, digital pins |
| vss | ground | |
| rf_p, rf_n | in | RF, 100 ohm differential, AC-coupled. The VCE limit is shown up to -15 dBm available |
| lo_p, lo_n | in | LO, 0 dBm available from 100 ohm, AC-coupled |
| if_p, if_n | out | IF, into 1 kohm differential and 1 pF per pin |
| pd | in | 1 powers down. pd must be held high from power-up until vcc is within its range, because with pd low the RF pair's VCE follows vcc until the PTAT core starts (doc/crossings.md). While pd is low, the level shifter's pull-up draws about 2.4 uA from vcc |
| gtrim[3:0] | in | gain trim, mid-scale 8 |
| ptrim[3:0] | in | phase trim, mid-scale 8 |

## Blocks

| Cell | Form | Contents |
|---|---|---|
| qm_core | xschem | RF pair with PTAT bleed, both quads, loads with the gain tap, LO network and phase bank |
| qm_bias | xschem | PTAT core with start-up, vcc_sw header and pull-down, bias lines, vrf driver |
| qm_ppf | xschem | three-stage RC-CR polyphase filter |
| qm_ifbuf | xschem | four IF output followers and the dummy load |
| qm_tapdrive | xschem | 16 open-drain gate drivers for the gain taps |
| qm_lshift | xschem | the pd level shifter, vddd to vcc |
| trim_decoder | SystemVerilog | one-hot gain select and phase bits, cleared in power-down |
| qm_analog, quadmix | SPICE | the levels above the leaf cells |

The signal benches simulate the analog section as transistors, 101 MOS, 34 HBT, 114 rppd and 30 rhigh (`make devices`), with the decoder's gate-level netlist in Icarus through ngspice's d_cosim.

## Results

Figures from the schematic (transistors with estimated wire loads), nominal devices, codes 8 and 8, unless the row says otherwise. Each figure names its run in doc/runs.md. The core changed after the sign-off run CI-6876c51 (a second LO polyphase stage, resistor follower sinks, the phase bank behind 50 ohm, new simulator settings), and the figures of that run are kept below only for the blocks that the change leaves alone, marked as such. A figure in bold misses its limit and stands in signoff/pending.

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| Conversion gain, RF pins to IF | at least 0 dB | 3.48 dB | 3.04 dB | 3.82 dB (LOC runs) |
| Image rejection, codes 8 and 8 | at least 35 dB | 56.0 dB | 49.3 dB | 48.9 dB (LOC runs) |
| Quad-output I/Q phase, codes 8 and 8 | | -0.45 degrees | -0.63 degrees | -0.33 degrees (LOC runs) |
| Quad-base Q/I LO ratio | | 1.008 | 0.993 | 0.987 (LOC runs) |
| Image rejection after trim, worst of 5 seeds, codes chosen at typical | at least 35 dB | | 43.5 dB (TRD-slow) | |
| Half a gain and half a phase step, worst adjacent pair | at least 45 dB | 47.9 dB (steps 1.09% and 0.51 degrees, no reversal, TSC-typ) | | |
| Supply current, vcc and vddd | at most 12 mA | 11.54 mA (LOC-typ) | | |
| Image-sequence rejection of the IF filter alone, worst of 5 seeds | at least 48 dB | 58.9 dB (PPF-typ) | | |
| Code order through the decoder and tap drivers | no failure | 0 (TO-typ) | | |
| Input P1dB, available power | at least -15 dBm | -7.4 dBm | -11.1 dBm | -4.9 dBm (CI-6876c51, old core) |
| IIP3, 5.200 and 5.205 GHz (stretch) | at least -8 dBm | +3.1 dBm (CI-6876c51, old core) | | |
| Power-down current, vcc and vddd | at most 2 uA at fast | | | 0.17 uA (CI-6876c51) |
| Wake-up to IF within 1 dB of final | at most 300 ns | 81.5 ns | 97.5 ns | 73.5 ns (CI-6876c51, old core) |
| Largest HBT VCE, 2.375 and 2.625 V, -40 and 85 C, RF up to -15 dBm available | at most 1.5 V | 1.37 V | 1.37 V | 1.37 V (CI-6876c51, old core) |
| PTAT start-up, within 5% | at most 300 ns | 14.1 ns | 22.2 ns | 7.9 ns (CI-6876c51) |
| Decoder testbench, RTL and gates | no failure | 0 of 1026 (CI-6876c51) | | |
| Decoder flow: slack at its slow and fast corners, routing violations | at least 0 ns, none | 4.88 ns and 5.56 ns, 0 violations (CI-6876c51) | | |
| vrf loop phase margin | at least 45 degrees | 150.6 degrees | 117.9 degrees | 106.1 degrees (CI-6876c51) |

Driven well past compression, the RF pair's VCE exceeds 1.5 V at slow transistors, 2.625 V and -40 C.

At slow the LO input followers' least emitter current is 0.219 of their mean (LOC-slow), and the Q output followers' 0.454, 0.453 and 0.419 at phase codes 0, 8 and 15 (FOL-slow), against at least 0.2. The quad-base LO is **0.243 V** peak differential at fast (at least 0.32 V), because the second polyphase stage costs more drive than the plan allowed (doc/design_notes.md). The crossings and the supply ramps are in doc/crossings.md. The missed rows, and the layout, its configuration and fault and the datasheet, which are not built yet, are on signoff/pending with their reasons.

## Tools

The project needs the `signoff` command, which is installed on the build machines. It judges every figure against the specification, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, and is not a sign-off. Besides it, the flow uses ngspice 45 with the kit's OSDI models and d_cosim, xschem, Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (for the decoder's flow), and Python 3 with numpy and pytest.

## Use

```
make sim      # netlists, then the mix bench at typical through signoff sim
make check    # netlists, tests, the decoder testbench, then signoff run on each configuration
```

.ci/run installs what is missing and calls `make check`. `make settling` makes the settling record in doc/settling.md, `make crossings` runs the crossings and supply ramps of doc/crossings.md, and `make devices` counts the devices of the analog section.

## Repository

| Path | Contents |
|---|---|
| cells/ | leaf cells, xschem |
| spice/ | top level quadmix and its analog section, hand-written SPICE |
| rtl/ | trim_decoder in SystemVerilog, its Yosys script and the netlist writers |
| flow/ | the decoder's stock OpenROAD flow set-up and its corner timing |
| benches/ | ngspice decks, their posts and the command benches |
| quadmix/ | measurement and trim code in Python |
| tests/ | pytest tests, the decoder testbench, planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes, run records, CPU time |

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
| rf_p, rf_n | in | RF, 100 ohm differential, AC-coupled |
| lo_p, lo_n | in | LO, 0 dBm available from 100 ohm, AC-coupled |
| if_p, if_n | out | IF, into 1 kohm differential and 1 pF per pin |
| pd | in | 1 powers down. While pd is low, the level shifter's pull-up draws about 2.4 uA from vcc |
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

Figures from the schematic (transistors with estimated wire loads), nominal devices, codes 8 and 8, unless the row says otherwise. Every figure comes from the sign-off run CI-6876c51 (doc/runs.md), a clean clone's `.ci/run`, unless the row names another run. A figure in bold misses its limit and stands in signoff/pending.

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| Conversion gain, RF pins to IF | at least 0 dB | 3.60 dB | 3.05 dB | 4.02 dB |
| Image rejection, codes 8 and 8 | at least 35 dB | 49.1 dB | 39.2 dB | 43.4 dB |
| Image rejection before trim, worst of 5 seeds | at least 25 dB | 37.5 dB | | |
| Image rejection after trim, worst of 5 seeds, codes chosen at typical | at least 35 dB | 42.5 dB | **33.7 dB** | 41.0 dB |
| Trim range, least code margin of 5 seeds | at least 1 code | 5 codes | | |
| Half a gain and half a phase step, worst adjacent pair | at least 45 dB | 47.2 dB (steps 1.18% and 0.55 degrees, both trims monotonic) | | |
| Input P1dB, available power | at least -15 dBm | -7.4 dBm | -11.1 dBm | -4.9 dBm |
| IIP3, 5.200 and 5.205 GHz (stretch) | at least -8 dBm | +3.1 dBm | | |
| Supply current, vcc and vddd | at most 12 mA | 11.16 mA | | |
| Power-down current, vcc and vddd | at most 2 uA at fast | | | 0.17 uA |
| Wake-up to IF within 1 dB of final | at most 300 ns | 81.5 ns | 97.5 ns | 73.5 ns |
| LO-RF isolation, nominal devices (stretch) | at least 40 dB | 165 dB | | |
| Largest HBT VCE, 2.375 and 2.625 V, -40 and 85 C | at most 1.5 V | 1.37 V | 1.37 V | 1.37 V |
| PTAT start-up, within 5% | at most 300 ns | 14.1 ns | 22.2 ns | 7.9 ns |
| Model conversion gain against the transistors | at most 1 dB | 0.009 dB | 0.019 dB | 0.008 dB (runs MD2-typ, MD2-slow, MD2-fast) |
| Decoder testbench, RTL and gates | no failure | 0 of 1026 | | |
| Decoder flow: slack at its slow and fast corners, routing violations | at least 0 ns, none | 4.88 ns and 5.56 ns, 0 violations | | |
| vrf loop phase margin (own row) | at least 45 degrees | 150.6 degrees | 117.9 degrees | 106.1 degrees |

The design review's coverage rows (signoff/quadmix.toml) read as follows. The smallest quad VCE is 0.49 V at slow, 85 C (at least 0.4 V). With gain code 15 at fast the gain is 4.35 dB and the input P1dB -4.9 dBm. At slow the LO input followers' least emitter current is **1.5%** of their mean, and the Q output followers' is 34%, **12%** and **2.6%** at phase codes 0, 8 and 15 (at least 20%), while the LO output-follower sinks keep 0.62 V. The quad-base LO is **0.308 V** peak differential at fast (at least 0.32 V). The failing LO rows, the trim at slow, and the layout, its configuration and fault, and the datasheet, which are not built yet, are on signoff/pending with their reasons. LO-RF isolation with nominal devices only shows that the two sides cancel, and mismatch sets the real figure: the five seeds at typical read 87 to 110 dB.

## Tools

The project needs the `signoff` command, which is installed on the build machines. It judges every figure against the specification, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, and is not a sign-off. Besides it, the flow uses ngspice 45 with the kit's OSDI models and d_cosim, xschem, Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (for the decoder's flow), and Python 3 with numpy and pytest.

## Use

```
make sim      # netlists, then the mix bench at typical through signoff sim
make check    # netlists, tests, the decoder testbench, then signoff run on each configuration
```

.ci/run installs what is missing and calls `make check`. `make settling` makes the settling record in doc/settling.md, and `make devices` counts the devices of the analog section.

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

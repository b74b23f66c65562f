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
| pd | in | 1 powers down |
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

The signal benches simulate the analog section as transistors, 107 MOS, 34 HBT, 106 rppd and 20 rhigh (`make devices`), with the decoder's gate-level netlist in Icarus through ngspice's d_cosim.

## Results

RESULTS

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

# quadmix

quadmix is a hard macro on IHP SG13G2: the 5.2 GHz quadrature down-converter of a low-IF 802.11a receiver. RF at 5.2 GHz and LO at 5.17 GHz give a 30 MHz IF, and the image at 5.14 GHz is cancelled by a three-stage RC-CR polyphase filter after two Gilbert quads. A 4-bit gain trim and a 4-bit phase trim set the image rejection, and a power-down pin puts the macro to sleep between frames.

```
rf_p/n -- C -- 100 ohm -- split-collector pair --+-- I quad -- I load, fixed mid tap ---+
                         PTAT bleed per collector +-- Q quad -- Q load, gain tap -------+
lo_p/n -- C -- 250 ohm -- input followers -- RC-CR -- C -- output followers -- C -- quad bases
                                              (phase bank on the Q output followers)    |
          3-stage polyphase filter, poles 20, 28, 40 MHz <-------------------------------+
          -- 4 output followers (2 drive if_p/n, 2 a dummy load) -- if_p/n
pd, gtrim, ptrim -- trim_decoder -- 17 level shifters -- qm_bias, Q load taps, phase bank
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

## Results

Figures from the schematic (transistors with estimated wire loads), nominal devices, codes 8 and 8, unless the row says otherwise. Each names the run that made it; doc/runs.md lists the runs.

| Figure | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| Conversion gain, RF pins to IF | at least 0 dB | 3.62 dB | 3.08 dB | 4.02 dB | CI-11d3a6e |
| Image rejection, codes 8 and 8 | at least 35 dB | 53.2 dB | 44.4 dB | 50.1 dB | CI-11d3a6e |
| Image rejection before trim, worst of 5 seeds | at least 25 dB | 36.0 dB | | | CI-7bd4f97 |
| Image rejection after trim, worst of 5 seeds | at least 35 dB | 42.7 dB | 38.2 dB | 45.7 dB | CI-11d3a6e, TR2-slow, TR2-fast |
| Trim range, least code margin of 5 seeds | at least 1 code | 6 codes | | | CI-11d3a6e |
| Half a gain and half a phase step, worst pair of each trim | at least 45 dB | 45.9 dB over gain codes 0 to 8 and phase codes 0 to 9 | | | TS2-typ |
| Input P1dB, available power | at least -15 dBm | -7.4 dBm | | | P-typ |
| IIP3, 5.200 and 5.205 GHz (stretch) | at least -8 dBm | +3.3 dBm | | | I-typ |
| Supply current, vcc and vddd | at most 12 mA | 11.88 mA | | | M2-typ |
| Power-down current | at most 2 uA at fast | | | 0.30 uA | PD-fast |
| Wake-up to IF within 1 dB | at most 300 ns | 87.3 ns | 102.3 ns | 73.3 ns | W2-typ, W3-slow, W2-fast |
| LO-RF isolation, nominal devices (stretch) | at least 40 dB | 162 dB | | | M-typ |
| Bias start-up, within 5% | at most 300 ns | 31.3 ns | 41.9 ns | 21.7 ns | S2-typ, S2-slow, S2-fast |
| vrf driver loop, phase margin (own row) | at least 45 degrees | 75.2 degrees | 79.3 degrees | 71.5 degrees | ST-typ, ST-slow, ST-fast |
| Largest HBT VCE, both supplies and temperatures | at most 1.5 V | 1.43 V | 1.43 V | 1.45 V | V2-typ, V2-slow, CI-7bd4f97, V3-slow, V2-fast |

The trim-step sweep was stopped before its last codes, so its figure covers the codes named. The rows the table leaves empty, the layout, the model and the logic flow are open; signoff/pending lists each with its reason. LO-RF isolation with nominal devices only shows that the two sides cancel exactly; mismatch sets the real figure, which is not run yet.

## Tools

The project needs the `signoff` command, which is installed on the build machines. It judges every figure against the specification, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, and is not a sign-off. Besides it, the flow uses ngspice 45 with the kit's OSDI models, xschem, Yosys with read_slang, Icarus Verilog (with ngspice's d_cosim) and Python 3 with numpy and pytest.

## Use

```
make sim      # netlists, then the mix bench at typical through signoff sim
make check    # netlists, tests, the decoder testbench, then signoff run on each configuration
```

.ci/run installs what is missing and calls `make check`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells, xschem: qm_core, qm_bias, qm_ppf, qm_ifbuf, qm_lshift |
| spice/ | top level quadmix and its analog section, hand-written SPICE |
| rtl/ | trim_decoder in SystemVerilog, its Yosys script and the SPICE writer |
| benches/ | ngspice decks, their posts and the command benches |
| quadmix/ | measurement and trim code in Python |
| tests/ | pytest tests, the decoder testbench, planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes, run records |

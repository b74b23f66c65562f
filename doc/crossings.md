# Crossings and supply ramps

The locked corners move transistors, passives, supply and temperature together. A block can still fail where they part, so each block's shortest bench also runs once at three crossings, outside CI. `make crossings` runs them all, and the supply ramps below, through `tools/crossings.py`. That script writes a configuration into build/crossings/ which includes signoff/quadmix.toml and adds the three crossings as corners, a copy of the level-shifter deck and the ramp bench (benches/ramp.py). Every run is a `signoff sim` of that configuration with `--samples 0 -j 1`, on the schematic netlists, nominal devices, codes 8 and 8.

| Point | Transistors (MOS, HBT) | Passives (res, cap) | Temperature | vcc | vddd |
|---|---|---|---|---|---|
| XC-cold | mos_ss, hbt_wcs | bcs | -40 C | 2.375 V | 1.08 V |
| XC-hot | mos_ff, hbt_bcs | wcs | 85 C | 2.375 V | 1.08 V |
| XC-tt | mos_tt, hbt_typ | wcs | 85 C | 2.5 V | 1.2 V |

## Benches

We chose the shortest bench that reaches each block. No bench shorter than mix reaches the polyphase filter, the IF followers, the RF pair and quads or the tap drivers, so mix runs once at each point, with the gain code held at 8 so that the code-15 row does not double it.

| Block | Bench | Figures judged |
|---|---|---|
| qm_bias, PTAT core | startup | settling time, RF-pair VCE of its load copy |
| qm_bias, vrf driver | stability | phase margin |
| qm_core, LO followers | follower, phase codes 0, 8 and 15 | least emitter current over the mean |
| qm_lshift and trim_decoder as transistors | pd | power-down current |
| qm_lshift | lshift (the deck in benches/, not a sign-off bench) | delays, static current, state without vddd |
| qm_core RF pair and quads, qm_ppf, qm_ifbuf, qm_tapdrive | mix | gain, image rejection, supply current, quad-base LO, input followers, selected tap line |

## Results

The limit is the row that holds the figure at the locked corners, whichever corners that row names. A figure in bold misses it.

| Figure | Limit (row) | XC-cold | XC-hot | XC-tt |
|---|---|---|---|---|
| PTAT start-up, within 5% | at most 300 ns (startup) | 15.9 ns | 14.1 ns | 15.2 ns |
| RF-pair VCE in the startup bench | at most 1.5 V (vce) | 1.31 V | 1.33 V | 1.36 V |
| vrf loop phase margin | at least 45 degrees (stability_vrf) | 101.9 degrees | 103.5 degrees | 137.2 degrees |
| LO output followers, least share, worst of codes 0, 8, 15 | at least 0.2 (review_lo_output_slow) | 0.553 | 0.477 | 0.498 |
| LO input followers, least share | at least 0.2 (review_lo_input_slow) | 0.349 | 0.284 | 0.324 |
| Power-down current, vcc and vddd | at most 2 uA (ipd) | 0.00023 uA | 0.147 uA | 0.034 uA |
| Conversion gain | at least 0 dB (gain) | 3.52 dB | 3.51 dB | 3.24 dB |
| Image rejection, codes 8 and 8 | at least 35 dB (function) | 40.3 dB | 40.7 dB | 39.4 dB |
| Supply current | at most 12 mA (icc) | 10.46 mA | 11.35 mA | 11.62 mA |
| Quad-base LO, peak differential | at least 0.32 V (review_lo_amplitude_fast) | **0.237 V** | **0.237 V** | **0.234 V** |
| I/Q gain ratio and phase at the quad outputs | no row | 1.0038, 0.66 degrees | 1.0023, 0.71 degrees | 1.0015, 0.84 degrees |
| Selected gain-tap line | no row | 0.067 V | 0.059 V | 0.059 V |

Every block worked at every point. Two figures need a note:
- The quad-base LO misses 0.32 V at all three points, and it hardly moves between them (0.234 to 0.237 V). The row is held at fast alone, because the quads need A/2VT of at least 5, which is hardest at 85 C. At XC-hot and XC-tt, both at 85 C, 0.24 V gives A/2VT of 3.8, so these misses are real. At XC-cold it gives 5.9, so the miss there is against the fast row's number only. The row already stands on signoff/pending at the fast corner (0.308 V in run CI-6876c51, before the second polyphase stage). We did not rerun mix at the locked corners on this commit, so the crossings cannot be set against a current fast figure.
- signoff did not judge the power-down current at XC-cold. It reads 0.23 nA as a figure that lacks its unit's prefix, so the run exits 1. The value is the simulator's, and leakage at -40 C is that small.

The level shifter has no row. Against its typical run (LS-typ), its slowest edge grows from 1.57 ns to 2.68 ns at XC-cold, and its static current with pd low stays between 1.99 and 2.33 uA (2.40 uA at typical). With vddd at 0 its output sits at vcc at every point, so the macro powers down while vddd is absent.

## Supply ramps

A supply ramp passes through supplies below the range, where the PTAT core has not started. The ramp bench runs the whole circuit (every transistor but the decoder, which runs in d_cosim) with vcc rising linearly from 0 to its final value, vddd present, 0 dBm LO and -15 dBm RF, gain and phase codes 8. It probes the VCE of all 34 HBTs and reports the largest, with its device, time and vcc at that time. Each record runs 100 ns past the end of the ramp. pd is either low throughout or held high throughout. Typical is tt at 27 C and 2.5 V, and slow is the slow corner's models with 2.625 V and -40 C.

| Ramp | pd | Typical (RA-typ) | Slow, 2.625 V, -40 C (RA-slow) |
|---|---|---|---|
| 1 us | low | **1.60 V** at xcore.xq2 (RF pair), 644 ns, vcc 1.61 V | **1.83 V** at xcore.xq1 (RF pair), 703 ns, vcc 1.85 V |
| 1 us | held high | 0.19 V at xcore.xq13 (LO input follower), 324 ns, vcc 0.81 V | 0.21 V at xcore.xq13, 352 ns, vcc 0.92 V |
| 10 ns | low | 1.45 V at xcore.xq2, 24.4 ns, vcc 2.5 V | **1.59 V** at xcore.xq4 (RF pair), 27.0 ns, vcc 2.625 V |
| 10 ns | held high | 0.63 V at xifbuf.xq1[1], 7.9 ns, vcc 1.96 V | 0.68 V at xifbuf.xq1[0], 7.9 ns, vcc 2.07 V |

With pd low in the 1 us ramp, the RF pair's VCE follows vcc until the core starts, and it exceeds the 1.5 V of the vce row at both corners. The circuit therefore does not keep every HBT under 1.5 V through the ramp. Held high, pd keeps every HBT below 0.7 V. The README's pin table does not yet require pd high until vcc is within range.

The 10 ns ramp at slow also exceeds 1.5 V, for 2.3 ns from 25.8 ns, after vcc has reached 2.625 V. This is a wake from zero with vcc already in range, which the vce bench (a pd release with vcc steady) does not cover. The RF pair settles to 1.27 V by 40 ns and stays below 1.27 V to the end of the record.

## Proposed fix

At the peak of each 1 us ramp with pd low, the RF collectors sit within 13 mV of vcc. In qm_bias the header's gate is pulled down by XM44, which nbias drives, and pulled up by XM10 only while pd is high. With pd low and the core not yet running, neither device holds header_gate, so the header can pass vcc to vcc_sw, and the quad-base line and the RF collectors follow. The ramp records keep only VCE and vcc, so this path is inferred and not shown. A weak pull-up of header_gate to vcc would keep the header off until nbias turns XM44 on, so vcc_sw would rise only once the core runs. The PTAT core and its start-up sit on vcc, not vcc_sw, so they start as before. The pull-up must be weak against XM44 and its 3.5 kohm (an rhigh of a few hundred kohm costs about 10 uA with pd low and nothing in power-down), and it must overcome C1 between header_gate and vcc_sw during a 10 ns ramp. The ramp runs and the wake, startup and vce benches would confirm it. The circuit is unchanged here.

## Runs

Each run is one `signoff sim build/crossings/quadmix.toml BENCH --corner POINT --samples 0 -j 1`, made by tools/crossings.py from commit f22a99b (fb5c25f for the level shifter, whose copy first kept its own temperature), on netlists that are unchanged since 03b4964. The script ran in parts, with `--only` and by hand for pd and lshift, so `make crossings` has not run whole. CPU times are user and system seconds of signoff and its ngspice, one thread, on the 8-core development machine with other simulations beside them.

| Run | Benches and options | CPU time |
|---|---|---|
| XC-cold | startup, stability, follower, pd, lshift, mix `--at gcode=8` at ss_bcs_cold | 8, 31, 112, 23, 7 and 436 s |
| XC-hot | the same at ff_wcs_hot_low | 8, 29, 105, 21, 7 and 402 s |
| XC-tt | the same at tt_wcs_hot | 7, 25, 87, 23, 6 and 401 s |
| LS-typ | lshift at typ | 7 s |
| RA-typ | ramp at typ | 18.4 and 22.6 minutes for the 1 us runs with pd low and high, 1.4 and 2.3 minutes for the 10 ns runs |
| RA-slow | ramp at slow `--at vdd=2.625 --at temp=-40` | 19.0 and 21.2 minutes for the 1 us runs, 2.0 and 2.3 minutes for the 10 ns runs |

A whole `make crossings` takes about 120 CPU-minutes, of which the four 1 us ramps are 81. The ramp bench runs its four cases two at a time and the other benches run one after another, so it takes about 80 minutes of wall time.

# Runs

Every figure in the documents names one of these runs. Each is a `signoff sim` of one bench at the corner given, or a plain ngspice run where the table says so, on the schematic netlists that `make netlists` builds from the commit given. Nominal devices unless seeds are named. CPU times are user seconds of one ngspice thread on the 8-core development machine, with other simulations beside them.

| Run | Command | Commit | Figures |
|---|---|---|---|
| T150 | plain ngspice, one 150 ns transient of the whole circuit at typical, 0 dBm LO and -30 dBm RF, 5 ps maximum step, reltol 1e-4, in a development folder | e7e0825 | 139.6 CPU s, 36786 time points, 78% of it in device evaluation |
| T150-KLU | the same with the KLU solver | e7e0825 | no result: timestep too small at the initial time point, in an IF follower HBT |
| RT-typ | plain ngspice, the mix deck of M-typ at reltol 1e-3 and at 1e-4, both by hand, and the mix post | e7e0825 | reltol 1e-3: 263 CPU s, gain 3.61 dB, IRR 45.3 dB; reltol 1e-4: 337 CPU s, gain 3.60 dB, IRR 49.2 dB |
| M-typ | `signoff sim signoff/quadmix.toml mix --corner typ --samples 0` | e7e0825 | gain 3.60 dB, IRR 49.2 dB, supply 11.16 mA, LO-RF isolation 159 dB (nominal devices), quad-base LO 0.276 V, least input-follower share 0.236, least output-follower share 0.387, least LO sink VDS 0.60 V, largest IF output 1.35 V, selected tap line 0.051 V; with gain code 15: gain 3.91 dB, IRR 27.9 dB |
| PD-fast | `signoff sim signoff/quadmix.toml pd --corner fast --samples 0` | 15516d6 | power-down current 0.170 uA (vcc 0.082 uA, vddd 0.088 uA, the decoder's cells as transistors) |
| S-typ | `signoff sim signoff/quadmix.toml startup --corner typ --samples 0` | 7787cf3 | settle 14.2 ns, largest RF-pair VCE 1.34 V |
| W0-typ | `signoff sim signoff/quadmix.toml wake --corner typ --samples 0`, operating point found powered down | e7e0825 | wake-up 84.5 ns |
| V0-typ | `signoff sim signoff/quadmix.toml vce --corner typ --samples 0`, operating point found powered down | e7e0825 | 1.28 V and 1.33 V at -40 C (2.375 and 2.625 V), smallest quad VCE 0.70 V; both 85 C runs failed their operating point (timestep too small, NaN in the PTAT core's self-heating) |
| TS-typ | `signoff sim signoff/quadmix.toml trimstep --corner typ --samples 0` | 15516d6 | half-step IRR 47.3 dB, worst steps 1.21% (gain) and 0.53 degrees (phase), both monotonic; at mid-scale the gain trim gives +1.082% and -0.165 degrees a code and the phase trim -0.003% and +0.474 degrees; least LO output-follower current 0.350 mA at phase code 0 falling to 0.177 mA at code 15 |
| P-first | plain ngspice, 150 ns of the first cut's whole circuit at typical with the decoder's RTL in d_cosim, 5 and 10 ps maximum steps, with and without KLU, in a development folder | 444e477 | 5 ps: 39,191 time points, 147 s; 10 ps: 48,045 time points, 178 s; KLU: stopped at the initial time point (timestep too small) at both steps |
| W-typ | `signoff sim signoff/quadmix.toml wake --corner typ --samples 0`, operating point found powered up, pd asserted at 1 ns and released at 80 ns | 0720270 | wake-up 80.5 ns |
| W-fast | the same, `--corner fast` | 0720270 | wake-up 72.5 ns |
| V1-typ | `signoff sim signoff/quadmix.toml vce --corner typ --samples 0`, operating point found powered up | 0720270 | 1.32 V (2.375 V, -40 C), 1.55 V (2.625 V, -40 C, on the RF pair XQ2 at the pd entry), 1.36 V (2.375 V, 85 C), 1.51 V (2.625 V, 85 C, on XQ1) |
| V2-typ | the same, `--at vdd=2.625 --at temp=-40` | ba64912 | 1.37 V, smallest quad VCE 0.70 V |
| V-slow | `signoff sim signoff/quadmix.toml vce --corner slow --samples 0` | 48eb0d5 | 1.29, 1.37, 1.34 and 1.37 V at (2.375 V, -40 C), (2.625 V, -40 C), (2.375 V, 85 C), (2.625 V, 85 C); smallest quad VCE 0.49 V |
| V-fast | the same, `--corner fast` | 48eb0d5 | 1.27 to 1.37 V over the four points; smallest quad VCE 0.56 V |
| TR0-typ | `signoff sim signoff/quadmix.toml trim --corner typ`, seeds 1 to 5, code choice read before 135 ns | 0720270 | 4 of 5 code choices failed the 0.05 degree agreement; seed 1: codes 8 and 7, 54.3 dB |
| TR1-typ | the same, code choice read before 169 ns | 51f72ad | seed 3 failed the IRR agreement (50.3 and 49.7 dB), seed 5 the phase agreement (0.056 degrees); seeds 1, 2 and 4: 54.3, 42.6 and 48.2 dB |
| TR2-typ | the same, code choice read before 202 ns and the image read at 250 ns | ba64912 | every code choice agreed; 3 of 5 IRR readings failed the plain 0.5 dB rule near 50 to 55 dB; read again with the agreement referred to the 35 dB limit (f68a4bb): 55.1, 42.5, 50.4, 48.7 and 54.6 dB, codes (8, 7), (5, 7), (7, 7), (9, 8), (8, 8) |
| TR-slow | `signoff sim signoff/quadmix.toml trim --corner slow`, seeds 1 to 5 | f68a4bb | 35.9, 35.8, 35.0, 33.7 and 36.1 dB with the codes of TR2-typ, against 50.9 to 65.1 dB predicted at typical; code margin 5 to 7 |
| M-slow | `signoff sim signoff/quadmix.toml mix --corner slow --samples 0` | ba64912 | gain 3.05 dB, IRR 39.2 dB, supply 7.71 mA, quad-base LO 0.238 V, least input-follower share 0.015 (0.015 mA), least output-follower share 0.120 (Q branch 0.058 mA), least LO sink VDS 0.62 V; with gain code 15: gain 3.35 dB, IRR 29.2 dB |
| TR-fast | `signoff sim signoff/quadmix.toml trim --corner fast`, seeds 1 to 5 | f68a4bb | 41.0 to 50.6 dB, code margin 5 to 7 |
| LO-dev1 | `signoff sim` of follower (slow) and mix (slow, typ, fast) `--samples 0` on a development copy of qm_core, not committed: LO followers on resistor sinks, a 725 ohm and 51 fF RC-CR, the phase bank behind 50 ohm with 2.6 fF units, a 270 ohm LO termination; with hand-run copies of the mix deck that also save the quad outputs | e7e0825 with that qm_core | follower shares at slow: input 0.276, output 0.485, 0.338 and 0.225 at phase codes 0, 8 and 15; quad-base LO 0.329 V at fast; IRR 34.1, 50.9 and 41.7 dB at slow, typ and fast, with the quad outputs at -2.44, -0.04 and +0.48 degrees and the Q/I LO ratio at the quad bases 1.44, 1.21 and 1.00 |
| LO-dev2 | the same copy with the I-branch bank copy at 7 units | e7e0825 with that qm_core | IRR 37.8, 42.9 (hand-run deck) and 38.5 dB at slow, typ and fast; gain 3.06, 3.62 and 4.05 dB; supply 11.60 mA at typical |
| SR-typ, SR-slow | `make settling`, which runs `signoff sim signoff/quadmix.toml settling --corner typ` and `--corner slow` `--samples 0` and draws doc/settling.png | 01d93e2 | settled image rejection 49.1 dB at typical and 39.0 dB at slow; doc/settling.md holds the readings of every IF period |
| CI-6876c51 | `.ci/run` on a clean clone with shared/ beside it, empty HOME and CI=true: the build, the tests, the decoder testbench and `signoff run signoff/quadmix.toml` | 6876c51 | SIGNOFF FAIL, only because the model bench stopped on a deck parameter that the harness had renamed (fixed since); every other failing row on signoff/pending; 64 minutes of wall time, 406 CPU-minutes; the README's results and doc/design_review.rst give its figures; trimmed IRR at slow 35.9, 35.8, 35.0, 33.7 and 36.1 dB, at fast 41.0 to 50.6 dB, at typical 42.5 to 55.1 dB; the five typical seeds with codes 8 and 8 read 37.5 to 55.0 dB, 3.22 to 3.67 dB of gain and 10.3 to 11.5 mA; trim step: gain +1.070% and -0.162 degrees, phase -0.003% and +0.475 degrees a code at mid-scale, worst pair 3 and 4; 3 of 3 planted faults caught |
| MD2-typ, MD2-slow, MD2-fast | `signoff sim signoff/quadmix.toml model --corner typ` (then slow, fast) `--samples 0` | 476aaf7 | model gain 3.590, 3.031 and 4.014 dB against 3.599, 3.049 and 4.022 dB of the transistors, differences 0.009, 0.019 and 0.008 dB; the model's IRR 49.2, 37.9 and 45.6 dB and P1dB -7.0, -11.4 and -2.7 dBm; at the quad outputs g 1.0087, 1.0053 and 1.0062 and phi -0.06, -1.46 and +0.25 degrees |
| ST-typ | `signoff sim signoff/quadmix.toml stability --corner typ --samples 0` | 48eb0d5 | phase margin 150.6 degrees at 8.45 MHz, gain margin 22.7 dB |
| MD-typ, MD-slow, MD-fast | `signoff sim signoff/quadmix.toml model --corner typ` (then slow, fast) `--samples 0`, on the model's development clone of e7e0825 | e7e0825 with the model of db55baf | model gain 3.590, 3.031 and 4.014 dB against 3.598, 3.049 and 4.022 dB of the transistors, differences 0.007, 0.018 and 0.008 dB; the model's IRR 49.2, 37.9 and 45.6 dB and P1dB -6.9, -11.4 and -2.7 dBm |
| LG | `signoff sim signoff/quadmix.toml logic` | 7787cf3 | RTL and gates 513 passed, 0 failed each |
| FL | `signoff sim signoff/quadmix.toml flow` | 7787cf3 | slack 4.88 ns at the slow corner and 5.56 ns at the fast one, 0 routing violations |

## Runs of the first cut

These runs were made on the first cut, before the tap drivers, the single pd shifter, the binary phase bank and the gate-level decoder, at commits of its own history, which this repository does not hold. The design notes cite them for the failures that led to the present design.

| Run | Command | Commit | Figures |
|---|---|---|---|
| M-typ | `signoff sim signoff/quadmix.toml mix --corner typ --samples 0` | bed7886 | gain 3.62 dB, IRR 53.2 dB, supply 11.84 mA, LO-RF isolation 162 dB, quad-base LO 0.315 V, least input-follower current 0.49 mA, least LO sink VDS 1.05 V, largest IF sink VDS 1.35 V |
| M-slow | the same, `--corner slow` | bed7886 | gain 3.09 dB, IRR 44.5 dB, quad-base LO 0.271 V, least input-follower current 0.072 mA, least LO sink VDS 0.95 V |
| M-fast | the same, `--corner fast` | bed7886 | gain 4.03 dB, IRR 50.0 dB, supply 15.9 mA, quad-base LO 0.295 V, least input-follower current 1.02 mA, largest IF sink VDS 1.43 V |
| TR-slow | `signoff sim signoff/quadmix.toml trim --corner slow --samples 0` | bed7886 | codes 8 and 8, IRR 44.5 dB, code margin 7 |
| TR-fast | the same, `--corner fast` | bed7886 | codes 8 and 8, IRR 50.1 dB, code margin 7 |
| TR-typ | the same, `--corner typ` | 1eaf2b0 | g = 0.9996 and -0.21 degrees at codes 8; 1.07% and 0.44 degrees a code; codes 8 and 8, IRR 52.2 dB, code margin 7 |
| TS-typ | `signoff sim signoff/quadmix.toml trimstep --corner typ --samples 0` | 1eaf2b0 | half-step IRR 47.7 dB, worst steps 1.24% and 0.62 degrees, both trims monotonic |
| P-typ | `signoff sim signoff/quadmix.toml p1db --corner typ --samples 0`, 5 ps step | 1eaf2b0 | input P1dB -7.4 dBm |
| I-typ | `signoff sim signoff/quadmix.toml iip3 --corner typ --samples 0` | 1eaf2b0 | IIP3 +3.3 dBm |
| PD-fast | `signoff sim signoff/quadmix.toml pd --corner fast --samples 0` | 1eaf2b0 | power-down current 0.30 uA (vcc 0.08 uA, vddd 0.21 uA) |
| W-typ | `signoff sim signoff/quadmix.toml wake --corner typ --samples 0`, 5 ps step and a 420 ns wake run | 1eaf2b0 | wake-up 188 ns |
| S-typ | `signoff sim signoff/quadmix.toml startup --corner typ --samples 0` | 1eaf2b0 | settle 20.6 ns |
| V-typ | `signoff sim signoff/quadmix.toml vce --corner typ --samples 0`, 200 ns | 1eaf2b0 | largest VCE 2.63 V on the RF pair at 2.625 V, -40 C: the RF pair stayed off after the wake while the bleed was on (doc/design_notes.md) |
| T150 | plain ngspice, one 150 ns transient at typical, 5 ps step, in a development folder | bed7886 | 479 s with transistor logic, 156 s with the decoder in d_cosim |
| MM-typ | `signoff sim signoff/quadmix.toml mix --corner typ`, seeds 1 to 5 | bed7886, with the settling tolerances of the next commit applied to seed 5's waveforms | IRR 40.6, 36.1, 36.9, 45.1 and 55.4 dB; gain 3.42 to 3.71 dB |
| TRM-typ | `signoff sim signoff/quadmix.toml trim --corner typ`, seeds 1 to 5 | bed7886 | seed 2: codes 5 and 10, 49.6 dB, margin 5; seed 4: codes 7 and 10, 44.3 dB, margin 5; seeds 1, 3 and 5 stopped on the 0.2% settling tolerance of the code-choice runs, since widened to 1% |
| S2-typ | `signoff sim signoff/quadmix.toml startup --corner typ --samples 0` | 7bd4f97 without its vlo, vlo2 and vqb changes | settle 31.3 ns, largest RF-pair VCE 1.26 V |
| S2-slow | the same, `--corner slow` | the same | settle 41.9 ns, largest RF-pair VCE 1.13 V |
| S2-fast | the same, `--corner fast` | the same | settle 21.7 ns, largest RF-pair VCE 1.40 V |
| W2-typ | `signoff sim signoff/quadmix.toml wake --corner typ --samples 0` | the same | wake-up 87.3 ns, 22.5 CPU minutes |
| W2-fast | the same, `--corner fast` | the same | wake-up 73.3 ns, 19.2 CPU minutes |
| W2-slow | the same, `--corner slow` | the same | no figure: stopped by the 40-minute limit after 32.8 CPU minutes |
| VF-typ | `signoff sim signoff/quadmix.toml vce --corner typ --samples 0` | the same | 1.43 to 1.61 V over the four supply and temperature points, largest on the LO output follower Q15 at 2.625 V, -40 C, 53 ns after release; quads 1.56 V at the same point |
| MG15-fast | `signoff sim signoff/quadmix.toml mix --corner fast --samples 0 --at gcode=15` | the same | gain 4.35 dB, IRR 29.0 dB (the gain code itself sets about 9% I/Q gain error), supply 15.9 mA, quad-base LO 0.295 V |
| PG15-fast | `signoff sim signoff/quadmix.toml p1db --corner fast --samples 0 --at gcode=15` | the same | input P1dB -4.8 dBm |
| M2-typ | `signoff sim signoff/quadmix.toml mix --corner typ --samples 0` | 7bd4f97 | gain 3.62 dB, IRR 53.3 dB, supply 11.88 mA, quad-base LO 0.315 V, least input-follower current 0.49 mA |
| V2-typ | `signoff sim signoff/quadmix.toml vce --corner typ --samples 0` | 7bd4f97 | 1.34, 1.41, 1.43 and 1.39 V at (2.375 V, -40 C), (2.625 V, -40 C), (2.375 V, 85 C), (2.625 V, 85 C); smallest quad VCE 0.42 V |
| V2-slow | the same, `--corner slow` | 7bd4f97 | 1.43 and 1.40 V at 85 C; at -40 C, 2.375 V the powered-down operating point did not converge; the 2.625 V, -40 C run had not finished after 25 minutes; smallest quad VCE 0.41 V |
| V2-fast | the same, `--corner fast` | 7bd4f97 | 1.34, 1.40, 1.45 and 1.41 V in the same order, largest on the IF buffer's Q1[1]; smallest quad VCE 0.42 V |
| CI-7bd4f97 | `.ci/run` on a clean clone, empty HOME, which ends in `signoff run signoff/quadmix.toml` | 7bd4f97 | see the README's results; trimmed IRR at slow with seed 3 34.6 dB, a miss |
| TX-typ | plain ngspice, the trim's code-choice deck of seed 3 at typical with codes (8, 8), (12, 12), (12, 8) and (8, 12), in a development folder | 44e61e9 | g and phase error 1.00089, -1.640 deg; 1.04585, +0.176 deg; 1.04591, -2.327 deg; 1.00086, +0.863 deg |
| OP-dev | plain ngspice, operating point alone of the decks that failed in CI-7bd4f97 and of the code-choice deck of seed 1 at typical, in a development folder | 44e61e9, and 44e61e9 with M50 | Newton, gmin stepping, source stepping and ngspice's transient operating point all fail after NaN appears; more Newton iterations or a nodeset help some decks and not others; a transient operating point alone, from zero, converges in every deck tried, the same to ten digits after 1 us as after 3 us, in 12 s (powered up) and 26 s (powered down, transistor decoder) |
| TR2-slow | `signoff sim signoff/quadmix.toml trim --corner slow`, seeds 1 to 5 | 88aef7d with a 3 us operating-point transient | IRR 42.0, 39.7, 41.0, 40.7 and 38.2 dB against 51.3, 52.7, 52.1, 59.3 and 52.5 dB predicted; codes (6, 8), (6, 8), (8, 7), (8, 8), (6, 8); code margin 6 to 7; gain trim 1.04 to 1.12% and -0.16 to -0.17 deg a code, phase trim -0.01 to 0.07% and 0.59 to 0.66 deg a code |
| ST-typ | `signoff sim signoff/quadmix.toml stability --corner typ` | 44e61e9 with the stability bench of 88aef7d | phase margin 75.2 deg at 82.7 MHz, gain margin 22.3 dB (loop broken at M41's drain; 82.9 deg at its gate), 15 CPU s |
| ST-slow | the same, `--corner slow` | the same | 79.3 deg at 87.2 MHz, 22.0 dB |
| ST-fast | the same, `--corner fast` | the same | 71.5 deg at 75.8 MHz, 22.7 dB |
| CI-44e61e9 | `.ci/run` on a clean clone, empty HOME, with up to 14 other simulations on the 8 cores; stopped by hand during the planted-fault step | 44e61e9 | mix at typical, slow, fast and the five typical seeds as in CI-7bd4f97 (seeds' supply current 11.12 to 12.48 mA); P1dB at slow not finished after its 60-minute limit; trimmed IRR at slow with seed 1 failed its operating point; VCE at slow, -40 C, 2.375 V failed its operating point |
| CI-11d3a6e | `.ci/run` on a clean clone, empty HOME; stopped by hand after the nominal mix runs and the typical trim runs, for lack of time | 11d3a6e | gain 3.62, 3.08 and 4.02 dB and IRR 53.2, 44.4 and 50.1 dB at typical, slow and fast with codes 8 and 8; supply 11.88 mA; trimmed IRR at typical 49.0, 42.7, 47.1, 47.6 and 43.3 dB for seeds 1 to 5 against 51.5 to 59.3 dB predicted, code margin 6 to 7; slow code choices as in TR2-slow |
| TR2-fast | `signoff sim signoff/quadmix.toml trim --corner fast`, seeds 1 to 5 | 11d3a6e | IRR 47.6, 46.2, 51.4, 46.3 and 45.7 dB; code margin 6 to 7 |
| V3-slow | `signoff sim signoff/quadmix.toml vce --corner slow --at vdd=2.375 --at temp=-40` | 11d3a6e | largest VCE 1.34 V on the LO output follower Q15[1]; smallest quad VCE 0.66 V |
| W3-slow | `signoff sim signoff/quadmix.toml wake --corner slow --samples 0` | 11d3a6e | wake-up 102.3 ns, 3285 CPU s with up to eight other simulations beside it |
| TS2-typ | `signoff sim signoff/quadmix.toml trimstep --corner typ`, stopped by hand after 18 of its 31 runs, for lack of time; the steps computed from those runs' waveforms with quadmix.trim | 11d3a6e | gain trim codes 0 to 8: steps 1.244% falling to 1.098%, each with -0.162 deg; phase trim codes 0 to 9: steps 0.47 to 0.74 deg, rising towards mid-scale, with under 0.06% of gain; half-step IRR 45.9 dB from the worst steps found (gain 0 to 1, phase 8 to 9) |
| ACC-base, ACC-refgear, ACC-reftrap, ACC-reftrap125, ACC-gx14, ACC-gx7, ACC-gx14s10, ACC-t5, ACC-t33, ACC-t25r3, ACC-g25x14, ACC-tx14 | `signoff sim` of copies of signoff/quadmix.toml and benches/mix.sp that differ only in the method, `set xtrtol`, reltol and the maximum step (doc/cpu_time.md), mix at typ and slow, `--samples 0` | c914564 | image rejection, gain and CPU time in doc/cpu_time.md, Simulator settings |
| Q-typ, Q-slow, Q-fast | `signoff sim` of mix at typ, slow and fast, `--samples 0`, with the mix deck and post of 9c7eee1 (quad outputs saved) on the core of c914564, gear at 5 ps with `set xtrtol=14` | c914564 | quad-base Q/I LO ratio 1.217, 1.437 and 1.003; quad-output I/Q phase +0.05, -1.13 and +0.26 degrees, gain ratio 1.0124, 1.0079 and 1.0064; quad-base LO 0.276, 0.237 and 0.308 V; IRR 45.3, 41.4 and 43.3 dB |
| LO1-typ, LO1-slow, LO1-fast, LO2-fast | `signoff sim` of a 60 ns LO-only copy of the mix deck (not committed) reading the quad-base LO, at typ, slow and fast, `--samples 0`, gear at 5 ps with `set xtrtol=14` | 9c7eee1 with 150 fF follower couplings (LO1), 300 fF (LO2) | quad-base LO 0.236, 0.235 and 0.239 V (LO1), 0.245 V at fast (LO2); Q/I ratio 1.002, 0.985 and 0.985 |
| LOB-typ, LOB-slow, LOB-fast | `signoff sim signoff/quadmix.toml mix --corner typ` (then slow, fast) `--samples 0` without the review rows, gear at 5 ps with `set xtrtol=14` | 9c7eee1 | gain 3.49, 3.05 and 3.83 dB; IRR 41.2, 40.5 and 40.9 dB; supply 11.54 mA at typ; quad-base LO 0.242, 0.238 and 0.242 V; Q/I ratio 1.004, 0.986 and 0.986; quad-output phase +0.69, +0.78 and +0.60 degrees; least input-follower share 0.358, 0.217 and 0.474; least output-follower share 0.587, 0.480 and 0.681 |
| TSB-typ | `signoff sim signoff/quadmix.toml trimstep --corner typ --samples 0`, gear at 5 ps with `set xtrtol=14` | 9c7eee1 | gain trim +1.073% and -0.162 degrees a code, phase trim -0.006% and +0.145 degrees a code at mid-scale; half-step IRR 46.9 dB; phase shares of the joint steps 1.17, 1.92, 1.12, 3.01, 1.08, 1.84, 1.04, 4.44, 1.00, 1.77, 0.96, 2.87, 0.93, 1.70, 0.89; 2686 CPU s |
| TO-typ, TO-fault | `signoff sim signoff/quadmix.toml taporder --corner typ --samples 0`, on the design and on a copy with tests/faults/taporder_label_swap.patch applied | 572143c | 0 failures (closed switches at 0.979 of their swing or more, open ones at 0.0008 or less); 32 failures with the patch; 50 to 76 CPU s |
| PPF-typ, PPF-nom, PPF-1pct, PPF-fault | `signoff sim signoff/quadmix.toml ppf --corner typ --samples 5` (PPF-typ), `--samples 0` at typ, slow and fast (PPF-nom); one R1 1% long (PPF-1pct); with tests/faults/ppf_stage2_width.patch (PPF-fault) | 4dd75b1 | seeds 1 to 5: 62.8, 62.1, 64.7, 58.9 and 60.5 dB, the mismatch alone 68.4 to 85.3 dB, 10 CPU s; nominal 60.4, 54.5 and 55.9 dB; 62.2 dB for the mismatch alone with one R1 1% long; 32.8 dB with the fault |
| LOC-typ, LOC-slow, LOC-fast | `signoff sim signoff/quadmix.toml mix --corner typ` (then slow, fast) `--samples 0` without the review rows | 587ab33 | gain 3.48, 3.04 and 3.82 dB; IRR 56.0, 49.3 and 48.9 dB; supply 11.54 mA at typ; quad-base LO 0.242, 0.239 and 0.243 V; Q/I ratio 1.008, 0.993 and 0.987; quad-output phase -0.45, -0.63 and -0.33 degrees, gain ratio 1.0036, 1.0011 and 1.0044; least input-follower share 0.360, 0.219 and 0.476; least output-follower share 0.578, 0.453 and 0.672; 703 CPU s at typ |
| FOL-slow | `signoff sim signoff/quadmix.toml follower --corner slow --samples 0 --at pcode=0,15` | 587ab33 | least output-follower share 0.454 at code 0 and 0.419 at code 15, input followers 0.219 |
| TSC-typ | `signoff sim signoff/quadmix.toml trimstep --corner typ --samples 0` | 587ab33 | half-step IRR 47.9 dB, worst steps 1.09% and 0.51 degrees; gain trim +1.073% and -0.162 degrees a code, phase trim -0.006% and +0.167 degrees a code at mid-scale; no reversal in either trim; joint phase -1.220 degrees at code 0 to -0.025 at code 15; typed-step code error 3.81 with the typed steps of the run's start (0.474 degrees a phase code), 1.14 codes when the same joint sweep is read with the committed steps by quadmix.trim.typed_step_code_error |
| TRD-slow | `signoff sim signoff/quadmix.toml trim --corner slow`, seeds 1 to 5, without the review rows | 2548bbb | IRR 49.5, 43.9, 54.9, 43.8 and 43.5 dB against 53.9, 60.8, 51.3, 65.6 and 56.8 dB predicted at typical; codes (9, 10), (6, 9), (8, 9), (9, 12) and (8, 8); code margin 3 to 7; 4791 CPU s |
| VCE-slow85 | `signoff sim signoff/quadmix.toml vce --corner slow --at vdd=2.375 --at temp=85` | 587ab33 | largest VCE 1.31 V; smallest quad VCE 0.55 V over gain codes 8 and 15 |
| TO-fault2 | taporder at typ on a copy of 2548bbb with tests/faults/taporder_label_swap.patch applied | 2548bbb | 32 failures |
| CI-64fd666 | `.ci/run` on a clean clone, empty HOME, trap set for every bench | 64fd666 | SIGNOFF FAIL: stability at fast and the ppf bench stopped on their operating points under trap (fixed in the next commit); every other row met except the two on signoff/pending. IRR after trim 43.5 to 54.9 dB over every corner and seed, before trim 40.6 dB worst seed, mid codes 56.0 dB typical and 48.9 dB worst corner; half-step 47.9 dB; code margin 3; P1dB -10.9 dBm worst; wake-up 93.5 ns worst; largest VCE 1.38 V; smallest quad VCE 0.55 V; icc 11.54 mA; model gain within 0.014 dB; IIP3 +4.2 dBm; quad-base LO 0.243 V at fast; typed-step error 1.13 codes; 30879 CPU s user and 81.7 minutes of wall time on 8 cores |
| CI-dde5860 | `.ci/run` on a clean clone, empty HOME | dde5860 | SIGNOFF OPEN, exit 0: 28 of 30 rows met, the two misses on signoff/pending, 4 of 4 planted faults caught. Gain 3.04 dB worst (slow); IRR at mid codes 56.0 dB typical, 48.9 dB worst (fast); after trim 43.5 dB worst (slow, seed 5), 54.9 dB best; before trim 40.6 dB worst seed; P1dB -10.9 dBm worst (slow); supply 11.54 mA; power-down 0.17 uA at fast; wake-up 93.5 ns worst (slow); largest VCE 1.36 V; smallest quad VCE 0.54 V; start-up 22.2 ns worst; vrf phase margin 100.5 degrees worst; half-step 47.9 dB; code margin 3; model within 0.014 dB; filter alone 58.9 dB worst seed; code order 0 failures; input followers 0.219 and output followers 0.417 at slow; quad-base LO 0.243 V at fast; typed-step error 1.13 codes; IIP3 +4.1 dBm; 35225 CPU s user and 96 minutes of wall time on 8 cores |

# CPU time

All times are ngspice user CPU seconds on one thread, on the 8-core development machine with other simulations beside them. Run names refer to doc/runs.md.

## One whole-circuit transient

The analog section that every 5 GHz bench simulates holds 107 MOS, 34 HBT, 106 rppd and 20 rhigh (`make devices`), with the decoder's 28 cells in Icarus through d_cosim. A 150 ns transient at typical, 0 dBm LO and -30 dBm RF, 5 ps maximum step, reltol 1e-4, took 139.6 CPU s (run T150). Device evaluation took 78% of it, so the cost follows the device count. That is one equivalent below.

## Simulator settings

The settings were chosen against converged references on the mix bench with nominal devices, at typical and at slow, on the core of commit c914564. The d_cosim devices force trtol to 1, so `set xtrtol` is the override that applies. A setting holds when gain moves by less than 0.02 dB and image rejection by less than 0.5 dB against the reference. At typical the two 2.5 ps runs agree within 0.04 dB, so they are the reference. At slow they differ by 0.57 dB, and a 1.25 ps trap run (43.31 dB) sits 0.19 dB from the 2.5 ps trap run, which makes trap the converged method there.

| Run | Method, maximum step | typ IRR, gain, CPU s | slow IRR, gain, CPU s |
|---|---|---|---|
| ACC-base | gear, 5 ps (the old settings) | 49.10 dB, 3.599 dB, 514 | 39.19 dB, 3.047 dB, 733 |
| ACC-refgear | gear, 2.5 ps | 45.57 dB, 3.598 dB, 550 | 42.55 dB, 3.056 dB, 704 |
| ACC-reftrap | trap, 2.5 ps | 45.60 dB, 3.599 dB, 566 | 43.12 dB, 3.058 dB, 696 |
| ACC-reftrap125 | trap, 1.25 ps | | 43.31 dB, 3.054 dB, 1361 |
| ACC-gx14 | gear, 5 ps, xtrtol 14 | 45.27 dB, 3.609 dB, 329 | 41.43 dB, 3.065 dB, 382 |
| ACC-gx7 | gear, 5 ps, xtrtol 7 | | 41.43 dB, 3.065 dB, 493 |
| ACC-gx14s10 | gear, 10 ps, xtrtol 14 | 42.75 dB, 3.641 dB, 208 | 42.78 dB, 3.089 dB, 237 |
| ACC-t5 | trap, 5 ps | 45.59 dB, 3.613 dB, 412 | 42.01 dB, 3.071 dB, 469 |
| ACC-t33 | trap, 3.3 ps | | 42.92 dB, 3.061 dB, 636 |
| ACC-t25r3 | trap, 2.5 ps, reltol 3e-4 | | 43.01 dB, 3.058 dB, 719 |
| ACC-g25x14 | gear, 2.5 ps, xtrtol 14 | | 42.55 dB, 3.056 dB, 745 |
| ACC-tx14 | trap, 5 ps, xtrtol 14 | no result: the transient operating point stopped with the timestep too small in the PTAT core | |

Only the 2.5 ps trap settings hold at both corners (ACC-t33 holds at slow with 0.39 dB, but was not run at typical). They cost 10% more than the old settings at typical and 5% less at slow, so the accuracy fix is free but gives no CPU back. The 10 ps step misreads by 2.8 dB at typical. Every bench that reads a 30 MHz phasor (mix, trim, trimstep, model, settling) runs at 2.5 ps with trap, set in its control block, and the others at 5 ps with gear.

## Levers tried

| Lever | Comparison | Result |
|---|---|---|
| KLU solver | T150 with `klu` (run T150-KLU) | not usable: the run stops at the initial time point (timestep too small in an IF follower HBT), on the first cut's netlist as well as on this one |
| 10 ps maximum step | the first cut's netlist, 150 ns, 5 ps against 10 ps (probe runs of the first cut) | slower: 48,045 time points against 39,191, because reltol 1e-4 rejects more of the longer steps |
| reltol 1e-3 | the mix deck at typical (run RT-typ) | 22% less CPU, but the image rejection moved from 49.2 to 45.3 dB, over a tenth of its 14 dB margin, so it is not taken |
| choice and trim-step runs on the circuit up to the filter | not tried | the filter and output followers are about 5% of the devices' cost, and the filter loads the quad outputs that these runs read |

So every bench runs at a 5 ps maximum step with reltol 1e-4 and the default solver.

## Benches

The table below is the sign-off of the core before the second LO stage, with the old settings. The new settings cost about the same on the mix bench (Simulator settings above). Under the load of other simulations the same mix run costs more: 703, 870 and 776 CPU s at typical, slow and fast (runs LOC-typ to LOC-fast) against 566 and 696 s for the 2.5 ps trap runs on a quieter machine. The vce bench now adds a run at gain code 15 at each of its 12 points, which ends at the reading, and the trim-step runs are 20% longer (201.7 ns). The whole sign-off on the new core took 515 CPU-minutes of user time and 82 minutes of wall time on 8 cores in run CI-64fd666, and 587 CPU-minutes and 96 minutes in run CI-dde5860 (with gear back on the benches that read no phasor), against 406 and 64 before. The goal of 300 CPU-minutes is not met, and 96 minutes leaves little room under CI's 120. Its per-bench times are not broken down here yet.

The sign-off run CI-6876c51 took 64 minutes of wall time on the 8-core machine and 406 CPU-minutes (user and system time of `.ci/run` and all that it started). Its model bench stopped at once on a missing deck parameter, so the model's three whole-circuit runs, about 17 CPU-minutes in runs MD-typ, MD-slow and MD-fast, come on top: about 423 CPU-minutes for a whole sign-off. The table gives each bench's runs in CI-6876c51, from the start to the end of each simulation, summed over its runs.

| Bench | Runs | Simulated time each | CPU-minutes |
|---|---|---|---|
| trim | 3 corners x 5 seeds | 202 ns at typical and 450 ns at the corner | 166 |
| mix | typ, slow, fast, 5 seeds at typ, gain code 15 at fast | 450 ns | 68 |
| trimstep | 18 runs at typ, three at a time | 169 ns | about 50 (16.5 minutes of wall time) |
| p1db | typ, slow, fast, gain code 15 at fast | 660 ns | 46 |
| vce | 3 corners x 2 supplies x 2 temperatures | 180 ns | 36 |
| wake | 3 corners | 200 ns always on and 400 ns from power-down | 30 |
| model | 3 corners | 334 ns of the whole circuit and block runs | about 17 (MD-typ, MD-slow, MD-fast) |
| iip3 | typ | 800 ns | 12.5 |
| planted faults | mix at typ again, startup at 3 corners, logic | | 7 |
| follower, flow, stability, startup, pd, logic | | | 6 |

That is more than twice the 180 CPU-minutes that would let a 2-core machine finish within CI's 120 minutes: on 2 cores this sign-off would take about 3.5 hours. The trim alone takes two fifths. The longer records that the measurement needs cost about 20% more than the plan's table: the gain-tap lines settle for 35 ns from every operating point, and the image needs 250 ns to hold still near 55 dB (doc/design_notes.md, Benches). No row is dropped and no seed count is cut; the levers that are left are in the closing section.

## Levers left

- The code choice at typical is the same simulation for a given seed at all three corners, and sign-off runs it three times, because benches share no results: 15 choice runs where 5 would do, about 25 CPU-minutes.
- A shorter operating point: each run spends 6 to 26 CPU s on its 1 us transient operating point.
- Fewer static MOS: the 34 gain-tap switches and 16 tap drivers are half of the 107 MOS, and each costs as much as an HBT in every run.

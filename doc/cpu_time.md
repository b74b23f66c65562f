# CPU time

All times are ngspice user CPU seconds on one thread, on the 8-core development machine with other simulations beside them. Run names refer to doc/runs.md.

## One whole-circuit transient

The analog section that every 5 GHz bench simulates holds 107 MOS, 34 HBT, 106 rppd and 20 rhigh (`make devices`), with the decoder's 28 cells in Icarus through d_cosim. A 150 ns transient at typical, 0 dBm LO and -30 dBm RF, 5 ps maximum step, reltol 1e-4, took 139.6 CPU s (run T150). Device evaluation took 78% of it, so the cost follows the device count. That is one equivalent below.

## Levers tried

| Lever | Comparison | Result |
|---|---|---|
| KLU solver | T150 with `klu` (run T150-KLU) | not usable: the run stops at the initial time point (timestep too small in an IF follower HBT), on the first cut's netlist as well as on this one |
| 10 ps maximum step | the first cut's netlist, 150 ns, 5 ps against 10 ps (probe runs of the first cut) | slower: 48,045 time points against 39,191, because reltol 1e-4 rejects more of the longer steps |
| reltol 1e-3 | the mix deck at typical (run RT-typ) | 22% less CPU, but the image rejection moved from 49.2 to 45.3 dB, over a tenth of its 14 dB margin, so it is not taken |
| choice and trim-step runs on the circuit up to the filter | not tried | the filter and output followers are about 5% of the devices' cost, and the filter loads the quad outputs that these runs read |

So every bench runs at a 5 ps maximum step with reltol 1e-4 and the default solver.

## Benches

| Bench | Runs in a full sign-off | Simulated time each | Equivalents |
|---|---|---|---|
| mix | typ, slow, fast, 5 seeds at typ, gain code 15 at fast | 450 ns | 27 |
| trim | 3 corners x 5 seeds | 202 ns at typical and 450 ns at the corner | 65 |
| trimstep | typ, 18 runs, three at a time | 169 ns | 20 |
| p1db | typ, slow, fast, gain code 15 at fast | 660 ns | 18 |
| iip3 | typ | 800 ns | 5 |
| wake | 3 corners | 200 ns always on and 400 ns from power-down | 12 |
| vce | 3 corners x 2 supplies x 2 temperatures | 180 ns | 14 |
| model | 3 corners | 334 ns of the whole circuit and block runs | 7 |
| follower | slow, phase codes 0, 8 and 15 | 30 ns | 1 |
| pd, startup, stability | fast; 3 corners; 3 corners | static or block decks | under 1 |
| planted faults | function_typ again (mix at typ), startup, logic | | 3 |
| total | | | about 173 |

At 140 CPU s an equivalent that is about 400 CPU-minutes, against the 180 CPU-minutes that would let a 2-core machine finish within CI's 120 minutes. On this 8-core machine the whole CI took CI_WALL minutes of wall time and CI_CPU CPU-minutes (run CI_RUN). The largest costs are the 15 trim runs (two fifths), the mix runs and the trim-step sweep. The longer records that the measurement needs cost 20% more than the plan's table: the gain-tap lines settle for 35 ns from every operating point, and the image needs 250 ns to hold still near 55 dB (doc/design_notes.md, Benches).

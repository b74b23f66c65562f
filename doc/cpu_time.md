# CPU time

All times are ngspice user CPU seconds on one thread, on the 8-core development machine with other simulations running beside them, so they read high by up to a third. The run names refer to doc/runs.md.

## One whole-circuit transient

A 150 ns transient of the whole converter at typical, RF and LO applied, 5 ps maximum step (run T150):

| Netlist | CPU s |
|---|---|
| every block as transistors, decoder and 17 shifters included | 479 |
| decoder RTL in d_cosim, bridges at the shifters' levels | 156 |

The decoder and shifters cost two thirds of a transistor run, well over a quarter, so mix, p1db, iip3, trim and trimstep run the decoder's RTL through d_cosim. The wake, pd and VCE benches keep the transistor netlist, because they follow pd edges, which d_cosim cannot (doc/design_notes.md).

## Benches

| Bench | Runs in a full sign-off | Simulated time each | Step | CPU each, s | Run |
|---|---|---|---|---|---|
| mix | 3 corners and 5 seeds | 500 ns | 5 ps | about 420 | M-typ |
| trim | 3 corners x 5 seeds | 3 x 100 ns at typical, 500 ns at the corner | 10 ps, 5 ps | about 820, from TR-typ with one more code-choice run | TR-typ |
| trimstep | typical | 31 x 100 ns, as two sweeps side by side | 10 ps | about 270 a run with the machine full, so about 8400 | TS2-typ |
| p1db | 3 corners | 660 ns | 10 ps | about 600 | P-typ |
| iip3 | typical | 380 ns | 5 ps | about 400 | I-typ |
| pd | fast | 300 ns | 100 ps | under 60 | PD-fast |
| wake | 3 corners | 250 ns always on, 350 ns from power-down | 10 ps | 1350 at typical, 1150 at fast, 3285 at slow | W2-typ, W2-fast, W3-slow |
| vce | 3 corners x 2 supplies x 2 temperatures | 130 ns | 10 ps | about 500 | V-typ |
| startup | 3 corners | 600 ns, qm_bias alone | 0.2 ns | under 30 | S-typ |
| stability | 3 corners | operating point and two AC sweeps at each of two loop breaks | | about 15 | ST-typ |

Every whole-circuit run also spends 12 to 26 CPU seconds on its operating point, a 1 us transient from zero (run OP-dev). That is about 8 CPU-hours for a whole sign-off, most of it in the 15 trim runs and the 12 VCE runs. On 8 cores the run takes about an hour, over the 30 minutes that CI aims at. On a 2-core machine it would not fit the CI time limit; the cheapest cuts are a shorter code choice in the trim and a faster step in the VCE and wake benches where accuracy allows. The slow wake run is the longest single run, 55 CPU minutes, and the trim-step sweeps the longest bench, about 80 minutes of wall time with the machine full. Together they set the bench limits in signoff/quadmix.toml.

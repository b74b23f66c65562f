Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second
reading of the plan and the specification added three cases about the benches. Every case
below was worked through the plan by hand. The table keeps the result in our own terms: the
failing case, its severity, what the design does about it, and the run that covers it now.
The figures are from the runs named in doc/runs.md; a case whose run has not been made yet
says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
   * - 1
     - Each quad load carried a whole RF device's current, so at 85 C, ff and gain code 15
       the quad VCE fell to about 0.3 V, out of the model's valid range, and the IF follower
       VCE reached 1.5 V.
     - high
     - A PTAT bleed of 0.3 mA into each RF collector leaves 0.45 mA in each quad, with
       750 ohm loads. vqb follows a replica of the load drop.
     - vce bench, smallest quad VCE (at least 0.4 V): 0.41 to 0.42 V at 85 C in the ten runs
       that gave a figure (V2-typ, V2-slow, V2-fast). Mix and P1dB at fast with gain code 15:
       gain 4.35 dB, input P1dB -4.8 dBm (MG15-fast, PG15-fast).
   * - 2
     - DC-coupled LO output followers stacked two VBE, 1.8 to 2.0 V of VCE before swing.
     - high
     - Every LO follower stage is AC-coupled into the next and biased from its own line.
     - vce bench, every HBT probed: 1.34 to 1.45 V in all twelve runs (V2-typ, V2-slow,
       V2-fast, and at slow and -40 C 1.42 V at 2.625 V in CI-7bd4f97 and 1.34 V at 2.375 V
       in V3-slow).
   * - 3
     - A delta-VBE core with a PMOS mirror put up to 1.86 V across a core HBT.
     - high
     - The core collectors are cascoded; in power-down the mirror gate goes to vcc and no
       collector is clamped.
     - vce bench (qm_bias HBTs included): as for case 2; startup bench: 31.3, 41.9 and
       21.7 ns at typical, slow and fast (S2-typ, S2-slow, S2-fast).
   * - 4
     - LO input followers with 0.78 mA at -40 C against 1.0 to 1.2 mA of RC-CR peak current
       cut off in part of each cycle.
     - high
     - 250 ohm LO termination, 500 ohm and 62 fF RC-CR, 1.5 mA per input follower.
     - mix bench, least emitter current of each input follower (at least 20% of its bias):
       0.49 mA of 1.7 mA at typical (M-typ), but 0.072 mA of 1.2 mA at slow (M-slow), so the case is still open and listed in signoff/pending.
   * - 5
     - With 0.18 to 0.24 V of LO at the quad bases the quads do not limit, so the RC-CR
       amplitude ratio over corners moves I/Q gain by 2%.
     - medium
     - AC-coupled followers at 0.75 mA and the 250 ohm termination give 0.31 V at typical.
     - mix bench, quad-base LO amplitude: 0.315 V at typical, 0.295 V at fast (M-typ, M-fast), short of the 0.32 V budget and listed in signoff/pending. The function row at fast with
       typical codes: 50.0 dB in M-fast.
   * - 6
     - Half a trim step failed 45 dB (1.67% and 0.93 degrees), and mid-scale 8 of 16 gives
       -8/+7 steps.
     - high
     - 10 ohm taps on 750 ohm and 4.9 fF phase units, judged on the worst adjacent pair.
     - trimstep over all 16 codes of each trim: 45.9 dB from gain codes 0 to 8 and phase codes 0 to 9, worst steps 1.24% and 0.74 degrees, both monotonic over those codes (TS2-typ, stopped before the last codes).
   * - 7
     - The runs that the rows imply did not fit the CPU budget.
     - high
     - IRR runs share one deck, P1dB steps its amplitude in one run, the signal benches run
       the decoder's RTL through d_cosim.
     - doc/cpu_time.md.
   * - 8
     - The gain budget used the wrong factor and left out the internal emitter resistance.
     - medium
     - 750 ohm loads with the bleed, Nx = 2 RF devices and IF followers.
     - gain row at every corner: 3.62, 3.09 and 4.03 dB at typical, slow and fast (M-typ, M-slow, M-fast); the extracted core is not drawn yet.
   * - 9
     - LO output-follower sinks had 0.18 to 0.32 V at slow while the offset bought no VCE.
     - medium
     - vlo = vcc_sw; the output followers are biased through their couplings.
     - mix bench, least sink VDS: 0.95 V at slow (M-slow).
   * - 10
     - Thin-oxide IF follower sinks sat at 1.29 V at fast.
     - medium
     - Every sink that can see more than 1.2 V is sg13_hv_nmos.
     - mix bench, largest IF sink VDS: 1.43 V at fast on sg13_hv_nmos (M-fast).
   * - 11
     - npn13G2 mismatch is 10% sigma in area, larger than the plan assumed.
     - medium
     - The image budget takes a 1% I/Q split sigma; the trim range is -8/+7 codes.
     - irr_untrimmed over 5 seeds: worst 36.1 dB (MM-typ); trim_range: margin 5 on the two seeds that finished (TRM-typ).
   * - 12
     - An IRR run read after about one time constant of the polyphase filter lets the slow
       mode move the image reading by several dB either way.
     - high
     - Each IRR run settles 180 ns before its last two IF periods, and the two must agree
       to 0.2% of the wanted amplitude. Code-choice runs settle 33 ns at the collectors and
       their two periods must agree to 1%, a quarter of a code step.
     - settled_tone in quadmix/measure.py, test_settled_tone; every mix and trim run.
   * - 13
     - Wake-up judged against the last IF period of its own run passes a slow tail.
     - high
     - The final amplitude comes from a settled always-on run at the same corner, codes and
       input, in the same deck.
     - wake bench: 87.3 ns at typical, 102.3 ns at slow and 73.3 ns at fast (W2-typ,
       W3-slow, W2-fast); test_wake_time_rising.
   * - 14
     - A trim-step bench of 12 codes misses a slip between two untested codes.
     - high
     - All 16 codes of each trim, the other at mid-scale, all 15 adjacent pairs of each,
       and both trims checked monotonic. Each trim also moves the other error (the gain tap
       turns Q by about -0.17 degrees a code), so a step is judged as a pair of changes and
       the two halves are added with the worse sign.
     - trimstep: as for case 6 (TS2-typ); tests of a swapped pair and of the worse sign in tests/test_trim.py.

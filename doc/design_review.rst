Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, in four rounds:
ordinary operation, limits and mode changes, and budgets first, then the benches' methods, the
cost-driven change to open-drain tap drivers and a binary phase bank, and the measurement
methods again. A fifth round read the first whole converter's netlists, runs and sign-off
figures, and the changed LO network, and a later run added the power-up case. Every case below was worked through the plan by hand or with ideal-element runs.
The table keeps the result in our own terms: the failing case, its severity, what the design does
about it, and the run or test that covers it now. Run names are those of doc/runs.md. A case whose
figure still misses stands in signoff/pending with the figure.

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
     - A PTAT bleed of 40% of each RF device's current into its quad emitter leaves 0.45 mA
       in each quad, with 750 ohm loads. vqb follows a replica of the load drop.
     - Row review_quad_vce (vce bench, smallest quad VCE at least 0.4 V): 0.49 V at slow, 85 C (CI-6876c51).
       Rows review_gain_code15_fast and review_p1db_code15_fast: gain 4.35 dB, input P1dB -4.9 dBm at fast (CI-6876c51).
   * - 2
     - DC-coupled LO output followers stacked two VBE, 1.8 to 2.0 V of VCE before swing.
     - high
     - Every LO follower stage is AC-coupled into the next and biased from its own line.
     - Row vce, every HBT of every leaf cell probed through a release, full signals and a
       power-down, at both supplies and temperatures: 1.27 to 1.37 V in all twelve runs (CI-6876c51).
   * - 3
     - A delta-VBE core with a PMOS mirror put up to 1.86 V across a core HBT.
     - high
     - The core collectors are cascoded; in power-down the mirror gate goes to vcc and no
       collector is clamped.
     - Row vce (qm_bias HBTs included): as for case 2. Row startup: 14.1, 22.2 and 7.9 ns at typical, slow and fast (CI-6876c51).
   * - 4
     - LO input followers with 0.78 mA at -40 C against 1.0 to 1.2 mA of RC-CR peak current
       cut off in part of each cycle.
     - high
     - 200 ohm LO termination, 500 ohm RC-CR, 1.5 mA per input follower.
     - Row review_lo_input_slow (least emitter current over its mean, at least 0.2, at slow):
       1.5%, missed, listed in signoff/pending (CI-6876c51).
   * - 5
     - With 0.18 to 0.24 V of LO at the quad bases the quads do not limit, so the RC-CR
       amplitude ratio over corners moves I/Q gain by 2%.
     - medium
     - AC-coupled 0.7 mA output followers and the 200 ohm termination.
     - Row review_lo_amplitude_fast (quad-base LO at least 0.32 V at fast): 0.308 V, missed, listed in signoff/pending (CI-6876c51).
       Row function at fast with typical codes: 43.4 dB (CI-6876c51).
   * - 6
     - Half a trim step failed 45 dB (1.67% and 0.93 degrees), and mid-scale 8 of 16 gives
       -8/+7 steps.
     - high
     - 10 ohm taps on 750 ohm and a binary bank of 3.6 fF units, judged on the worst
       adjacent pair.
     - Row trim_half_step: 47.2 dB, worst steps 1.18% and 0.55 degrees, both trims monotonic
       (CI-6876c51). Row trim_range over 5 seeds: at least 5 codes (CI-6876c51).
   * - 7
     - The runs that the rows imply did not fit the CPU budget.
     - high
     - One IRR run holds the image and the wanted tone, P1dB steps its amplitude in one run,
       and the decoder runs as gate-level Verilog in d_cosim.
     - doc/cpu_time.md: 406 CPU-minutes for the whole sign-off (CI-6876c51), over the 180 that a 2-core machine needs.
   * - 8
     - The gain budget used the wrong factor and left out the internal emitter resistance.
     - medium
     - 750 ohm loads with the bleed, Nx = 2 RF devices and IF followers.
     - Row gain at every corner: 3.60, 3.05 and 4.02 dB at typical, slow and fast (CI-6876c51). The extracted core is not drawn yet.
   * - 9
     - LO output-follower sinks had 0.18 to 0.32 V at slow while the offset bought no VCE.
     - medium
     - vlo = vcc_sw; the output followers are biased through their couplings.
     - The LO followers now sink into rppd, so no sink VDS is left to hold (case 20). Row
       review_lo_sink_slow was retired with the MOS sinks. It read 0.62 V at slow on the old
       core (CI-6876c51).
   * - 10
     - Thin-oxide IF follower sinks sat at 1.29 V at fast.
     - medium
     - Every sink that can see more than 1.2 V is sg13_hv_nmos.
     - The mix bench prints the largest IF sink VDS: 1.44 V at fast, on sg13_hv_nmos (CI-6876c51).
   * - 11
     - npn13G2 mismatch is 10% sigma in area, larger than the plan assumed.
     - medium
     - The image budget takes a 1% I/Q split sigma; the trim range is -8/+7 codes.
     - Row irr_untrimmed over 5 seeds: 37.5 dB (CI-6876c51). Row trim_range: at least 5 codes (CI-6876c51).
   * - 12
     - An IRR run read after about one time constant of the polyphase filter lets the slow
       mode move the image reading by several dB either way.
     - high
     - Every 30 MHz reading is low-passed over one LO period and extrapolated over three
       IF periods, and two successive readings must agree (0.5 dB on an IRR, 0.05 dB on a
       gain, 0.05 degrees on a phase) or the measurement fails. The image plays for 200 ns
       from the operating point, then the wanted tone for 200 ns.
     - if_readings and agreed in quadmix/measure.py with their tests; every mix, trim and
       trim-step run; the settling record (doc/settling.md).
   * - 13
     - Wake-up judged against the last IF period of its own run passes a slow tail.
     - high
     - The final amplitude comes from a separate, settled always-on run at the same corner,
       codes and input level.
     - Row wake: 81.5, 97.5 and 73.5 ns at typical, slow and fast (CI-6876c51). test_wake_time_failures holds a 200 ns tail that must fail.
   * - 14
     - A trim-step bench of 12 codes misses a slip between two untested codes.
     - high
     - All 16 codes with both trims stepped together, and one code of each trim alone at
       mid-scale. Each joint step is split into the two trims' shares, all 15 pairs count,
       the longer diagonal of each step cell sets the figure, and both trims must be
       monotonic.
     - Row trim_half_step (CI-6876c51); test_joint_half_step_swapped_gain_taps holds taps 10 and
       11 exchanged, which must double the step and break monotonicity.
   * - 15
     - The phase bank on the LO output-follower emitters draws more on the falling edge at
       code 15 than the follower's bias at -40 C, so the codes chosen at typical would not
       hold at slow.
     - high
     - A binary bank of 3.6 fF units and 0.7 mA output followers.
     - Row review_lo_output_slow (least output-follower current over its mean at phase codes
       0, 8 and 15, at least 0.2, at slow): 34%, 12% and 2.6%, missed at codes 8 and 15, listed in signoff/pending (CI-6876c51). The trim-step bench prints the least
       current at every phase code at typical: 0.35 mA at code 0 to 0.18 mA at code 15
       (TS-typ).
   * - 16
     - The LO and the sum product leak into a one-period 30 MHz bin and repeat every three
       periods, so the extrapolation magnifies them and the agreement check rejects good
       circuits.
     - high
     - The record is low-passed by a moving average over exactly one LO period on a uniform
       resample before the bins, and the average's own response is divided out.
     - test_extrapolation_removes_decay_and_residues (a decaying image tone with 5.17 and
       10.31 GHz residues) and the other low-pass tests in tests/test_measure.py.
   * - 17
     - The 30 MHz reading rule cannot read a two-tone record, whose 25, 30, 35 and 40 MHz
       tones leak into one-period bins.
     - medium
     - iip3 reads 200 ns windows from 400 ns in an 800 ns run, two successive windows
       agreeing within 0.5 dB.
     - Row iip3: +3.1 dBm (CI-6876c51). test_iip3_windows_known_products and the decaying-term test.
   * - 18
     - The CPU table under-counted the MOS cost and left out the coverage runs.
     - medium
     - One 150 ns equivalent was timed on the real netlist first, then every bench.
     - doc/cpu_time.md: 139.6 CPU s for one equivalent (T150); 406 CPU-minutes for the whole sign-off (CI-6876c51), over the 180 that a 2-core machine needs.
   * - 19
     - The single RC-CR's Q/I ratio is ωRC, 1.44 at slow, and the quads turned it into I/Q
       phase: -1.13 degrees at slow against +0.05 at typical (runs Q-typ, Q-slow), where the
       trim, which chooses its codes at typical, cannot see it.
     - high
     - A second, quadrature-input polyphase stage follows the RC-CR at twice its impedance,
       staggered (ωRC 1.13 and 0.89 at typical). The mix bench prints the quad-base Q/I ratio
       and the quad-output I/Q phase at every corner.
     - Q/I 1.008, 0.993 and 0.987 and phase -0.45, -0.63 and -0.33 degrees at typical, slow
       and fast at mid codes (LOC-typ, LOC-slow, LOC-fast). Row irr_trimmed: 43.5 to 54.9 dB over 5 seeds at slow with codes chosen at typical (TRD-slow).
   * - 20
     - With resistor sinks a follower carries its own signal current, and a 1.1 k input sink
       kept 14% of its bias at slow.
     - high
     - Input sinks of 1.0 k (1.66 mA at typical) and output sinks of 2.0 k (0.69 mA), the
       200 ohm termination kept, couplings of 300 fF into the output followers.
     - Row review_lo_input_slow: 0.219 at slow (LOC-slow). Row icc: 11.54 mA (LOC-typ). Row
       review_lo_amplitude_fast: 0.243 V at fast (LOC-fast), missed and listed in
       signoff/pending after three attempts (doc/design_notes.md).
   * - 21
     - The phase step came from the output follower's output impedance, which grows as the
       follower starves, so the Q followers kept 2.6% of their bias at code 15 at slow.
     - high
     - The bank and its I copy sit behind 50 ohm of rppd, with 2.4 fF units and 100 k rhigh
       leaks on the switch drains. The I copy has 11 units, which moves the mid-code phase
       from +0.7 to -0.45 degrees.
     - Row review_lo_output_slow: 0.454, 0.453 and 0.419 at phase codes 0, 8 and 15 at slow
       (FOL-slow, LOC-slow). The bank's bits are not binary: each leak's own capacitance
       takes about half a unit from every bit, so bit 0 gives 0.145 degrees and the bank
       3.69 degrees over 15 codes (TSB-typ). Row trim_typed_steps misses for that reason.
   * - 22
     - The trim measures at the quad outputs and cannot see the IF filter's own mismatch.
     - high
     - The filter is checked alone, with exact four-phase drive, 5 seeds.
     - Row review_ppf_matching: 58.9 dB on the worst seed at typical (PPF-typ). The mismatch
       alone gives 68 to 85 dB, so the filter's sizes stay. Its nominal residue, 60.4 dB at
       typical and 54.5 dB at slow (PPF-nom), is what limits the trimmed figure near 55 dB.
       The agreement of the predicted and confirmed IRR at typical has not been shown yet,
       because no trim run at typical was made on this core outside the sign-off.
   * - 23
     - Typed trim steps are not tied to the circuit.
     - medium
     - The trim-step bench prints how many codes the typed steps misplace over the whole
       range, and row trim_typed_steps holds it under half a code.
     - typed_step_code_error and its tests in tests/test_trim.py. Row trim_typed_steps:
       1.13 codes (CI-64fd666), missed and listed in signoff/pending.
   * - 24
     - Two phase bits swapped passed the half-step row.
     - high
     - Rows gain_monotonic and phase_monotonic count reversals of each trim's steps; the
       taporder bench steps every code through the decoder and tap drivers and reads each
       switch's gate.
     - Rows gain_monotonic and phase_monotonic: 0 and 0 (TSC-typ). Row review_code_order: 0
       failures (TO-typ); the planted fault taporder_label_swap gives 32 (TO-fault). A fault
       that swaps two bank capacitors' switches is not planted: only the trim-step bench
       could catch it, at about 45 CPU-minutes a run, over the 10 that a planted case may
       cost.
   * - 25
     - A true 34 dB image read as 36.0 and then 35.6 dB agreed under a 0.5 dB rule.
     - high
     - The verdict takes the worse of the two readings and must also hold with the last
       change carried on for three more IF periods.
     - test_irr_agreed_creeping_towards_the_limit and test_irr_agreed_reports_the_worse_reading
       in tests/test_measure.py.
   * - 26
     - The sign-off took 406 CPU-minutes, and the plan's records alone need about 330.
     - medium
     - Levers are timed against a converged reference, and each bench's CPU time recorded.
     - doc/cpu_time.md. No lever that holds the accuracy saves CPU: the 2.5 ps trap settings
       cost about what the old ones did, and the MOS sinks' removal takes 6 of 107 MOS.
       The goal of 300 CPU-minutes is not met.
   * - 27
     - The old settings read the image 3.5 dB high at typical and 4.1 dB low at slow.
     - high
     - Trap with a 2.5 ps maximum step for every run that reads a 30 MHz phasor, gear at 5 ps
       for the others.
     - Runs ACC-* in doc/cpu_time.md: within 0.04 dB of the 2.5 ps gear run at typical and
       0.19 dB of the 1.25 ps trap run at slow.
   * - 28
     - In a supply ramp with pd low the RF pair's VCE follows vcc until the PTAT core starts.
     - medium
     - The pin table requires pd high from power-up until vcc is within its range.
     - doc/crossings.md: 1.60 V at typical and 1.83 V at slow, 2.625 V, -40 C in a 1 us ramp
       with pd low, 0.19 and 0.21 V with pd held high (RA-typ, RA-slow).

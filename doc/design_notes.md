# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix that is now in the design.

## Mixer core and filter

- **The filter passed the image.** The first polyphase filter took each output's capacitor from the phase 90 degrees behind, which passes the sequence with Q leading I, and the wanted tone has Q lagging. The wanted tone came out 20 dB below the image. We now take the capacitor from the phase ahead.
- **Image rejection stuck near 22 dB with nominal devices.** The quad collectors carry LO and RF leakage at 5 GHz. The filter capacitors are shorts there, so that leakage reached the IF followers, which mixed it down to 30 MHz and bypassed the filter's null. A 1 pF capacitor on each collector (30 ohm at 5 GHz, a pole near 210 MHz on 750 ohm) brought the rejection to 58 dB at typical, at a cost of 0.8 dB of gain.
- **Too little LO at the quad bases.** With the 200 ohm termination the LO pins see 0.60 V peak differential, and the chain loses half of it before the quads. The output-follower bases and the wiring put about 15 fF on each RC-CR node, so the loaded network passes 0.63 of its input instead of 0.71, and at fast the RC product is 0.81 of typical, which left the Q side at 0.276 V in a development deck. The RC-CR capacitors are now 74 fF, so that the loaded network gives equal I and Q at fast, where the quads have the least drive. The input-follower sink isolation went from 500 to 650 ohm and the output-follower one from 270 ohm to 1 k, the output-follower and quad-base bias resistors from 5 k and 3 k to 20 k and 10 k, the LO couplings from 2 to 3 pF, and the input followers from Nx=2 to Nx=4. The quad bases now see 0.308 V at fast, still under the 0.32 V that the LO-amplitude budget asks for, so the case stays open in signoff/pending.
- **Larger LO couplings broke the VCE limit on wake-up.** With 1 pF couplings behind the 20 k and 10 k bias resistors, the follower and quad bases lagged the vcc_sw ramp by time constants of 20 and 10 ns. The Q-side output followers reached 1.84 V of VCE and the I quads 1.66 V at tt, -40 C, 2.625 V in a development deck, although the same couplings gave 0.321 V of LO at fast. The RC-CR now returns to vlo instead of vss, so the Q-side couplings follow the ramp, and the couplings are 0.15 pF into the follower bases (3 ns) and 0.5 pF into the quad bases (5 ns). The largest VCE over that wake-up is now 1.40 V, in the I quads. vlo is a virtual ground for the differential LO, so the return does not move the 90 degrees.
- **The LO followers still cut off at slow.** The PTAT currents at slow are 0.69 of typical, not the 0.78 of temperature alone, because the PTAT resistor is 10% high at the wcs corner. Each input follower has 1.03 mA there, and the RC-CR draws about 0.75 mA peak while the sink branch draws another 0.26 mA, since the sink's drain capacitance makes R19 an AC path to ground. Its least emitter current is 0.013 mA. The Q-side output followers have 0.48 mA and reach 0.012 mA at phase code 15, 0.059 mA at code 8 and 0.168 mA at code 0, all in a development deck. Larger sink isolation is limited by the sink VDS at fast, and more follower current does not fit the 12 mA supply limit, so both cases stay open in signoff/pending.
- **The phase step came out smaller than the 3 fF unit promised.** Each LO output follower has about 75 ohm of output impedance, so the bank turns the Q drive by about 0.14 degree per fF, and 3 fF units would give about 0.42 degree a code. The units are 3.6 fF, which gives 0.48 to 0.57 degree a code at typical.
- **The quads turn the LO amplitude ratio into phase at slow.** The single RC-CR gave the Q quads 1.22, 1.44 and 1.00 times the I quads' LO at typical, slow and fast, and the quads turned that into +0.05, -1.13 and +0.26 degrees of I/Q phase at their outputs (runs Q-typ, Q-slow, Q-fast). Earlier notes quoted -3.4 degrees at slow, from a development copy with other changes (run LO-dev1), and the model bench read -1.46 degrees with the old simulator settings (run MD2-slow). The runs Q-typ to Q-fast, which read the quad outputs of the committed core, hold. The shift of -1.2 degrees from typical to slow is what the trim, which chooses its codes at typical, cannot see: seeds trimmed to 42 to 55 dB at typical read 33.7 to 36.1 dB at slow (runs TR2-typ, TR-slow). A second polyphase stage with quadrature inputs now follows the RC-CR. It has twice the first stage's impedance (1.0 k and 27 fF against 500 ohm and 69 fF) and is staggered against it, with ωRC of 0.89 against 1.13 at typical, so its I/Q amplitude error is the product of both stages' errors. The quad-base Q/I ratio is now 1.004, 0.986 and 0.986, and the quad outputs read +0.69, +0.78 and +0.60 degrees at mid codes (runs LOB-typ, LOB-slow, LOB-fast), so the corner shift is down to 0.1 degree. With codes chosen at typical, five seeds read 43.5 to 54.9 dB at slow (run TRD-slow). With the present simulator settings the same mix runs read -0.45, -0.63 and -0.33 degrees with the I copy of 11 units (runs LOC-typ to LOC-fast).
- **The second stage costs more LO than the plan allowed.** The quad bases see 0.236 to 0.242 V peak differential at every corner (runs LOB-typ to LOB-fast), against 0.276 V at typical and 0.308 V at fast with the single RC-CR (runs Q-typ, Q-fast) and the 0.32 V at fast that review_lo_amplitude_fast asks for. An ideal two-stage network loses almost nothing at its centre frequency, because ωR1C1·ωR2C2 is close to 1. The loss comes from the output-follower bases, about 14 fF behind their couplings, which the 1 k stage drives. A nodal solution of the network with these loads puts the best amplitude near 1 k: 0.75 k and 2 k both give less, and a lower first stage would starve the input followers at slow. Couplings of 300 fF instead of 150 fF into the follower bases won 0.2 dB (runs LO1-fast, LO2-fast). The row stays in signoff/pending after three attempts: the 270 ohm termination of run LO-dev1 reached 0.329 V but departs from the reviewed 200 ohm, larger quad couplings broke the VCE limit on wake-up, and the larger follower couplings gave 0.242 V. Gain holds at 3.0 dB or more at every corner with this drive.
- **The phase bank's bits are not binary.** The bank now sits behind 50 ohm with 2.4 fF units, and 100 k rhigh leaks hold the off drains at ground so that a wake cannot leave them floating near 1.4 V over thin oxide. Each leak brings about 3 fF of its own to its drain, the same for every bit, and an off bit keeps a share of its capacitance that is largest for bit 0. The steps of the joint sweep give bit weights of 1, 2.9, 6.9 and 15.3 times bit 0 (run TSB-typ), so bit 0 moves the phase by 0.145 degrees while the whole range is 3.69 degrees in 15 codes. A trim that took the mid-scale step of 0.145 degrees chose phase code 15 for a seed that needed 0.8 degrees. The typed phase step is now the mean over the range, and row trim_typed_steps stands in signoff/pending. The fix for the next pass is a leak whose capacitance is small against a unit, or the same off share for every bit. The I copy has 11 units, which moves the mid-code phase from +0.69 to -0.45 degrees (runs LOB-typ, LOC-typ). 10 units would centre it better, and were not run.
- **Trimmed image rejection missed at slow.** With seed 3 the trim chose codes 8 and 12 and the confirming run at slow read 34.6 dB, while the same codes gave 41.3 dB at typical (run CI-7bd4f97). The trim predicted 55.9 dB for that seed. The code choice stepped both trims together from code 8 to 12 and read the whole change of phase as the phase trim's. The gain tap also moves the load pole, so each gain code turns Q by -0.17 degrees, while the phase trim alone gives 0.63 degrees a code, not the 0.45 degrees that the joint step showed (runs TX-typ). The code choice now steps each trim alone in its own run and predicts every pair of codes from both steps, and the trim-step bench sweeps each trim over its 16 codes with the other at mid-scale.
- **The trim still leaves about 10 dB that it does not see.** With each trim stepped alone, the confirming runs read 42.7 to 49.0 dB at typical and 38.2 to 42.0 dB at slow, against 51.5 to 59.3 dB predicted from the quad outputs (runs CI-11d3a6e, TR2-slow). A seed whose codes stay at 8 and 8 shows it plainly, with 59.3 dB predicted and 47.6 dB read at typical. The error lies after the quad collectors, where the trim does not measure, and the polyphase filter's own mismatch is the first suspect, which larger filter resistors would cut. That is not run yet. At slow the corner adds its own I/Q error, since the nominal devices read 44.4 dB there with codes 8 and 8. The row is met with 3.2 dB to spare at slow.
- **The filter's own mismatch is not the missing 10 dB.** Driven alone with an exact four-phase source through 750 ohm and loaded by qm_ifbuf and the next stage, the filter reads 58.9 to 64.7 dB of image-sequence rejection over 5 seeds at typical (run PPF-typ), and 68 to 85 dB from its mismatch alone. Four times the resistor area moved the worst seed by 1 dB and cost 0.21 dB of gain, so the sizes stay. What sets the figure is the filter's nominal residue at 30 MHz, 60.4, 54.5 and 55.9 dB at typical, slow and fast (run PPF-nom). The trim predicts from the quad outputs as if the filter were ideal, so that residue can take about 6 dB off a 59 dB prediction at typical, and more at slow. The ppf bench takes a Newton operating point for its AC sweeps and checks it against the transient one, because an AC run after the transient operating point misreads the IF followers by 0.25 dB.
- **The operating point failed at random.** Some runs stopped before their first time point with the timestep too small at the PTAT core's Q2[7]: the confirming trim runs at slow with seeds 1, 2 and 5, and the VCE run at slow, -40 C, 2.375 V (run CI-7bd4f97). Adding one small device in qm_bias moved the failure to the code-choice runs at typical of all five seeds. After the failed Newton start the node list held NaN across the circuit, the core HBTs' thermal nodes included. ngspice's transient operating point, its last fallback, failed from that state, but the same decks converged when it ran alone from zero with the sources on (runs OP-dev). Every simulation now finds its operating point that way, with a 1 us transient at up to 1 ns steps, which costs 12 to 26 CPU seconds a run and gave the same powered-up operating point as a 3 us one to ten digits. pass_source also floated on leakage in power-down, held only by the off M40 and M41, and M50 now holds it at vss there.

## Bias

- **vrf drifted with temperature.** VBE plus a PTAT drop on rppd rises 0.5 mV/K at 1.25 V in this process. The VBE is now scaled by 1.25 with a divider and a smaller PTAT drop is added, which holds vrf within 13 mV from -40 to 85 C.
- **nbias and pbias settled in 60 ns.** The users' gates add up to 2.5 pF. Both references now carry 100 uA, and nbias is fed from the core in parallel with pbias rather than behind it.
- **The core current crept 6% after a wake.** A short mirror output sat in triode while vcc_sw was low and coupled into the mirror gate. The mirror devices are now 1 um long.
- **nbias came up short at ss, 85 C.** Body effect starved the narrow device that fed it. That device has since gone, and M29 now feeds the nbias diode directly.
- **A 1 pF capacitor on vrf held start-up back by 40 ns.** It was removed.
- **The header dropped 25 mV at ss, 85 C, 2.375 V.** The header is now 4.8 mm wide.

- **vrf lagged pbias after a wake.** The old vrf line was a resistor chain with no drive for the 6 pF of RF coupling. vrf now comes from a PMOS pass device (M41, its peak current held to 0.6 to 0.9 mA by M40) in a local loop around Q5, which compares vrf with the reference chain. It settles within 2% about 30 ns after release. The header is held off until nbias is up (M44), so pbias cannot lead vrf. The stability bench reads 106 to 139 degrees of phase margin and 21 to 23 dB of gain margin over the three corners.
- **The LO bias lines lagged the supply ramp.** vlo charged the two 2 pF LO coupling capacitors through about 1 kohm, and vlo2 and vqb charged the follower and quad-base couplings through their dividers. While vcc_sw ramped, each line fell 0.3 to 0.4 V behind, so the LO output followers saw 1.61 V and the quads 1.56 V of VCE at typical, -40 C, 2.625 V (run VF-typ). vlo is now fed through 100 ohm, and vqb and vlo2 have 5.4 pF and 10.8 pF to vcc_sw. The same corner now reads 1.41 V (run V2-typ).

- **The RF pair saw 2.2 V after a wake.** With the vrf pass device fed from vcc_sw, vrf could only rise with the rail, and the RF bases lagged it behind their 2 kohm feeds while pbias already had the bleed on. The RF collectors followed vcc_sw with the pair off (2.20 V at typical in the bias block deck). M41 is again fed from vcc through M40, whose gate is on the mirror, so vrf comes up with the core before the header opens. The same deck now reads 1.30 V.
- **Q5 held all of vcc in power-down.** A pass_gate load tied to vcc kept its collector at vcc while vrf sat at 0 V. R14 now runs from pass_source, which M50 holds at vss, so the whole driver rests at 0 V.

- **The RF pair saw 1.55 V at power-down entry.** At 2.625 V and -40 C the vrf driver let go at once on pd, while the header took 20 ns to turn off, so the RF emitters fell while the quad emitters rose (run V1-typ). The NMOS that tied pbias to vcc_sw on pd had no gate drive while vcc_sw was still high, so the bleed stayed on too. M28 is now a PMOS on pd_hv_b, which cuts the bleed at the edge, and M10 is four times wider, so the header gate is charged in about 5 ns. The same point now reads 1.37 V (run V2-typ).

## Logic and level shifters

- **Yosys write_spice wired every cell wrongly.** It takes the pin order from the Liberty view, with the output last, while the kit's subcircuits put it first. Yosys now writes JSON, and rtl/spice_netlist.py orders pins by name from the kit's subcircuit lines.
- **insbuf buffered every output.** Port aliases left after abc made each output look like a wire between ports. opt_clean -purge now runs before insbuf.
- **The first shifter powered up with out low.** With vddd absent, vcc coupling lifted the floating input inverters by 0.2 to 0.5 V. The second input device now takes its gate from vddd and its source from the inverted input, and two 3 fF capacitors tilt the latch towards out = vcc.
- **Width tilt reversed itself.** A cross-coupled device's gate capacitance sits on the other node. The latch devices are now symmetric and the capacitors alone set the tilt.
- **Thick-oxide input inverters cost 1.3 ns at slow.** They are now thin-oxide from vddd.
- **The shifter rested enabled with vddd absent.** With both input devices off, only leakage held the latch, and the wide MNB leaked more than the small MPA. out sat at 0.23 to 0.29 V and out_b at vcc on the lshift bench at all three corners. An always-on PMOS of about 2 uA (MPW) on out now leaves out = vcc as the only state with vddd absent. It costs 2.4 uA while enabled and nothing in power-down. The shifter has no input inverters and no tilt capacitors any more, since MNB takes its source from in itself.

## Benches

- **Decoder and shifters cost three quarters of a run.** A 40 ns whole-circuit run took 158 s with the transistor logic and 34 s with the logic replaced. Every bench now runs the decoder as its gate-level netlist (the kit's cell models in Icarus) through d_cosim, in benches/cosim.inc, with each output behind the output resistance of the cell that drives it.
- **d_cosim hung with a 33-bit output.** Icarus ports cross ivlng as 32-bit words. The wrapper has a 9-bit input and a 20-bit output.
- **d_cosim forgets its outputs across a reset.** After alterparam and reset, every line stayed at 0. The mix bench therefore plays the wanted tone and then the image tone in one run, and the trim commands start one ngspice run for each code.
- **The operating point came up powered down.** ngspice solves the operating point with every d_cosim output at 0. The wrapper and the output bridges both invert, so that state reads as every gain tap closed and every phase bit on, which only moves the Q collectors' common mode until Icarus first reports. A variant with every tap open stopped ngspice at 2 ps (timestep too small in the RF pair).
- **d_cosim could not follow a pd edge.** The decoder's d_cosim delay was 1 ps. An output that Icarus reports more than one delay before the end of an accepted step makes d_cosim pull the step back to a third of the delay after the event, and near a pd edge ngspice rejected that short step too and fell behind Icarus ("XSPICE time is behind vtime"). In the whole-circuit runs it fell back by more than one Icarus tick, Icarus refused to go back ("time reversal in Icarus Shim VPI"), and the run stopped. The delay is now 100 ps, longer than any maximum step, so every output is scheduled forward and no step is pulled back. On a stiff test deck (the decoder driving 16 sg13_hv_nmos tap drivers with 100 kohm rhigh pull-ups to a switched 2.5 V rail, 8 phase switches on 5.17 GHz followers, the pd level shifter, pd toggled 5 times with 100 ps edges) the 1 ps delay gave one or two lag messages in each of 7 runs, though none reached a time reversal, and the 100 ps delay gave none in 11 runs at maximum steps of 2, 5, 10, 20 and 200 ps and three edge offsets. All 18 runs reached the end with the right lines. The edge from pd to a selected line is now 154 ps instead of 56 ps.
- **A missing compiled decoder did not stop the run.** d_cosim went on with every output at 0 and printed only warnings, and in about half the runs ivlng's two threads then waited on each other and ngspice never returned. benches/cosim.inc now includes the drive-resistance file that the Makefile writes after the compiled decoder, so a deck with a wrong root or an unbuilt decoder stops at once with an ngspice error. signoff itself refuses a deck whose sim_args file is missing and voids a run that prints the mismatched-count warning.
- **XSPICE vectors refused the decoder's pin names.** A node such as gtrim[3] inside an XSPICE vector reads as a nested array. Each code pin reaches its bridge through 1 ohm, and each output leaves through its drive resistor.
- **The logic testbench failed every vector after the first unknown.** Icarus kept $isunknown of a concatenation true once it had seen an x. The testbench checks gsel and pth separately.
- **The RF pair stayed off after a wake, with 2.6 V across it.** vrf charges two 3 pF RF coupling capacitors through the 2 kohm base feeds, and it took more than 150 ns to come up. The bleed sources were on from the start, and with no RF current they pulled the RF collectors to vcc_sw. vrf now has its own driver (see Bias), and the largest RF-pair VCE on the start-up bench is 1.13 to 1.40 V (runs S2-typ, S2-slow, S2-fast).
- **ngspice could not name the LO output followers.** The instances XQ15[3:0] netlisted as XQ15[3] to XQ15[0], and an @ vector takes no brackets, so no bench could read their currents. They are now four instances, XQ15 to XQ18 for the ip, in, qp and qn branches. The gain-tap lines had the same trouble in v() of a .control line, so qm_analog names them gsel_b_0 to gsel_b_15.
- **The slow wake run timed out.** At slow the wake deck, with the transistor decoder and shifters, had used 33 CPU minutes and was not done when its 40-minute limit ran out (run W2-slow), while typical took 23 and fast 19. The P1dB run at slow then ran past its 60-minute limit in run CI-44e61e9, with other simulations beside it. The cause of the slower stepping at slow has not been found. The LO input followers, which nearly cut off on every cycle there (see Mixer core and filter), are the first suspect. The bench limits are now 120 minutes for wake, P1dB and the trim steps, and 60 to 90 minutes for the others.

- **An operating point found powered down failed at 85 C.** ngspice solves the operating point with the d_cosim outputs at their starting state, and once the decoder first reports it solves again from that solution. Powered down at 85 C, that second solve put NaN into the PTAT core's self-heating nodes and the run stopped (run V0-typ). Every bench that needs a power-down now finds its operating point powered up and asserts pd at 1 ns. The wake bench releases pd at 80 ns, which reads 80.5 ns of wake-up at typical against 84.5 ns from an operating point found powered down (runs W-typ, W0-typ). The 4 ns are charge that has not yet drained in 79 ns of power-down, and the margin to 300 ns is large, so the shorter power-down stands. The pd bench, with the decoder as transistors and no d_cosim, still starts powered down.
- **Every run starts with the gain-tap lines settling.** Until Icarus first reports, the decoder's outputs read as every tap and phase bit asserted, so all sixteen tap lines start low and rise through their 100 kohm pull-ups with a 17 ns time constant. The Q load reaches its value about 35 ns into each run (run M-typ). With readings over the four IF periods before 135 ns, the first period held that start, and 4 of 5 code-choice runs failed the 0.05 degree agreement (run TR0-typ). The code-choice runs and the trim-step runs now end at 201.7 ns, one guard time for every quad-output reading, so their four periods start at 68 ns.
- **Image readings at 200 ns disagreed near 50 dB.** With a seed that the trim brings to about 50 dB, the image output was still decaying at 200 ns, and the two extrapolated readings differed by 0.55 dB (run TR1-typ). The image now plays for 250 ns before the wanted tone. At 250 ns three of five seeds still failed, with readings of 53.8 and 55.2 dB, 49.9 and 50.4 dB, and 56.0 and 54.6 dB (run TR2-typ): at -55 dB the image had moved by 4 uV of a 22 mV output, below the residues of the record. Two readings now also agree when the image, taken against the wanted output, moves by less than 0.5 dB would move an image at the 35 dB limit. Near the limit that is the plain 0.5 dB rule, so a true 33 dB image still decaying from 41 dB fails as before (tests in tests/test_measure.py). The same records then give 55.1, 42.5, 50.4, 48.7 and 54.6 dB. Two readings that agree can still both be wrong near the limit, as a true 34 dB image read as 36.0 and then 35.6 dB shows. The verdict now takes the worse of the two readings, and it must also hold with the image's last change, as a share of the wanted output, carried on for three more IF periods.
- **The simulator settings read the image up to 4 dB off.** The d_cosim and bridge devices make ngspice force trtol to 1, and gear at a 5 ps maximum step then read the mix bench's image rejection at 49.1 dB at typical and 39.2 dB at slow, where runs at a 1.25 ps and 2.5 ps maximum step with trap, and at 2.5 ps with gear, read 45.6 dB at typical and 42.6 to 43.3 dB at slow (runs ACC-*, doc/cpu_time.md). `set xtrtol=14` with gear and trap at 5 ps came within 0.3 dB at typical but read 1.9 and 1.3 dB low at slow, and gear stayed 0.8 dB low at slow even at 2.5 ps. Every run that reads a 30 MHz phasor now uses trap with a 2.5 ps maximum step, which reads within 0.2 dB of the 1.25 ps run at slow and costs about what the old settings did. Trap is set in those runs' control blocks only: with trap for every bench, the transient operating point of the AC benches went wrong, and the vrf loop read no unity gain at fast while the filter bench found 3.77 mA of supply current against 2.53 mA from Newton (run CI-64fd666). The other benches keep gear at 5 ps.

## Model

- **OpenVAF crashed on the model.** It stopped with an internal error ("invalid real operation ifcast") on laplace_nd coefficient lists written as integers, such as {1} and {0, tau}. Every coefficient is now a real literal (1.0, 0.0).
- **The Q path of the model was silent.** laplace_nd with a numerator that starts with 0.0, the high-pass s tau / (1 + s tau), compiled but returned zero at every time point, so Q and the filter's cross terms were lost. Each high-pass is now written as its input less the matching low-pass.
- **The model bench could not import its own parameter code.** Python took benches/model.py, the script itself, for the package model, because a folder without __init__.py yields to any module of that name on the path. model/ now has an empty __init__.py.
- **The model's I/Q gain ratio came out 0.6% off its parameter.** The model makes its quadrature LO with an RC-CR at 5.17 GHz, and gear integration at a 5 ps step misplaces that pole enough to unbalance I and Q. A model reading of g = 1.0087 gave back 1.0146 at typical. The model runs now take a 1 ps step, which gives back 1.0089 and still costs only seconds.
- **The filter gain read 0.24 dB low in an AC analysis.** Sign-off finds every operating point by a transient (the init line of signoff/quadmix.toml), and an AC sweep after it gave the IF filter, loaded by qm_ifbuf, -1.96 dB of wanted-sequence gain at typical and -2.60 dB at slow, against -1.72 dB from the same deck with ngspice's own operating point. The node voltages of the two operating points agreed to 0.1 mV. A 300 ns transient of the same deck at 30 MHz reads -1.72 dB, and the model with the AC figure missed the transistors by 0.31 dB at typical and 1.01 dB at slow. The model bench now takes the filter and follower gains from that transient, and only the image nulls from an AC sweep, since they depend on the RC products alone. The cause inside ngspice is not known, and other AC benches run under the same init line.
- **The model bench failed at fast on its own P1dB.** The fitted law at fast (rf_sat = 0.47 V) compresses by only 0.91 dB at -3 dBm, the top step of the p1db bench's envelope, so the P1dB reading refused the sweep and the whole bench exited. The model's sweep now goes on to +6 dBm, which costs the model nothing, and reads -2.7 dBm at fast.

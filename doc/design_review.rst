Design review
=============

The design was broken by working concrete cases through it before any circuit existed. Each row below gives the failing case, its severity, the change made to the design (or the reason for none) and the test or run that covers it. The last column says what that run showed and names the commit whose runs made it, and says so plainly where the run has not been made yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 22 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - S1 opened on the fall of VIN_LAST, one driver_last delay before the switch conducts, while the drain still stands at 12 to 50% of VDD, so the trim lands 1 to 7 LSB low, worse at ss.
     - blocker
     - timing_replica makes SAMPLE, the complement of GATE, falling within 5 ps of GATE crossing the switch threshold, and S1 opens on it.
     - benches/replica.sp at tt, ss, ff and both temperature ends; sampler_timing bench (skew and 4 x HOLDP against the drain at turn-on).
     - The replica was retuned to the extracted driver_last with the buffered sampler's 15.6 um S1, and the replica_skew rows were tightened to 2 ps. The skew spans -1.61 to 3.18 ps over the six corner and temperature points, so tt and ff miss at 85 C (replica bench, extracted driver_last). The held difference referred to the drain is 2.2%, 23.6% and 7.0% of VDD off at tt, ss and ff (sampler bench, schematic sense). Listed as replica_skew and sampler_hold. (commit b0044c0) With the sense on its beta-multiplier bias and the replica bench's cascode on cascode_bias, the skew spans -1.98 to 3.10 ps and the held difference is 0.48, 18.3 and 0.36% of VDD off at tt, ss and ff (replica and sampler benches, sign-off run of commit 282fac5).
   * - 2
     - S2 opened a gate delay after S1 closed, so HOLD saw DIV rising at about 26 mV/ps in half the strobe phases.
     - major
     - S2's gate was first NOR(PHB, SAMPLE, STROBE). It is now NOR(VIN_LAST, SAMPLE, delayed STROBE), so S2 turns off on VIN_LAST's rise, ahead of S1 closing, and on after SAMPLE's fall (row 26 below).
     - strobe_phase bench: the strobe stepped eight times across one carrier period; FLAG must not change. The sampler bench prints the gap between S2 turning off and S1 tracking.
     - At code 1, the code that the procedure returns at tt, FLAG reads low at all eight strobe phases (strobe_phase bench, tt, on the unbuffered sampler, not rerun). The gap between S2 turning off and S1 tracking is 33, 48 and 25 ps at tt, ss and ff on the buffered sampler (sampler bench). (commit b0044c0)
   * - 3
     - Charge injection of S1 (40 to 150 mV) and comparator kickback exceed the 30 mV reference, and a 1 pF HOLD fed by 30 fF copies was 60 to 125 mV off after 24 ns, so FLAG read high at codes 0 and 15.
     - blocker
     - Pseudo-differential sampler with an identical REF path and half-size dummies; C2 about equal to C1.
     - sampler_timing bench (HOLDP against DIV at each strobe after 15 ns); threshold bench (a slow drain ramp with the driver and strobe running).
     - The threshold bench now steps the turn-on level of a class-E drain from strobe to strobe and reads FLAG 1.2 ns after each strobe. On the buffered sense FLAG turns high at 12.2% of VDD at tt and 18.2% at ff, and at ss it is already high at 3.6% (threshold bench, schematic sense). The 30-sample mean and sigma were not run on it. threshold, threshold_mean, threshold_sigma, sampler_hold and divider_ratio are listed as pending. (commit b0044c0)
   * - 4
     - With Q = 15 on every element, a series tank at loaded Q 2.5 burns a third of its input, and the first budget's 8 ohm stack gave 9.5 dBm at 28% PAE at tt.
     - blocker
     - Tank at loaded Q near 1, one L-section match, about 6 ohm in the stack, 6 mW for the driver; every reactance carries X/15, also at DC.
     - network bench (AC loss of each element at 2.5 GHz); trim bench rows pout_tt, pout and pae.
     - The network changed with the stage search's point (25 ohm, 160 ohm of excess reactance, tank at loaded Q 1.2, 4 nH feed). From a 25 ohm source the network bench loses 41.5% in the feed, 23.1% in the tank and 2.2% in the match, and 33% reaches the load, because the large excess reactance circulates current through every lossy element. pout_tt, pout and pae are out of reach (row 16 below). (commit fae0300)
   * - 5
     - At 115 ohm the shunt is 0.38 to 0.46 pF, but the cascode brings about 0.33 pF and 0.4 to 0.6 pC of channel charge, so FLAG is high at every code.
     - blocker
     - Size from the shunt first on the stack's Q(V); sizing.py stops if code 0 exceeds the ZVS need at any corner; divider under 40 fF.
     - stack_qv bench; make sizing; bracket bench at tt, ss and ff; von_untrimmed printed.
     - The case holds on every stack that the stage search tried. The chosen stack with its 0.22 pF fixed shunt holds 1.71 pC under the 1 V knee and 3.69 pC at 4.5 V (stack_qv bench, tt). make sizing still stops, because its linear design space misses by a factor of 2 to 3 here, and every size now comes from the stage search. The bracket bench reads FLAG low at code 0 and high at code 15 at tt and ff, and high at both ends at ss (sign-off run in CI). (commit 59b3b80)
   * - 6
     - Supply current falls with code, so the tie-break returns the code just under the flag edge, while PAE can keep rising past ZVS; the best-PAE code may sit 0 to 5 LSB above.
     - major
     - sizing.py runs the model's code sweep and stops unless the best-PAE code lies within one LSB of the highest code under 10% VDD.
     - make sweep (PAE against code with the flag edge at each corner); code row on the trim bench.
     - The stage search's full code sweeps put the best-PAE code at 14 to 15 at every corner, against procedure codes of 2 to 5 at tt and 10 to 12 at ff, because PAE keeps rising with the shunt past the window. The model and the extracted code sweep agree that the best-PAE code is 15 at every corner, so the code row misses by 15 LSB at tt and 14 at ff and stays pending (Datasheet, Model). (commit 94402e8)
   * - 7
     - Four probes cannot tell 17 flag-edge outcomes apart, the edge at code 1 was ambiguous, and every read was trusted.
     - major
     - Replaced by the window search of row 19 below.
     - tests/test_trim.py with scripted measure() callables: every window of 1 to 5 codes at every position, monotonic flags with the edge at every code, all 65,536 flag patterns for the call limit, NaN, missing, garbled and out-of-range readings.
     - 288 trim tests pass. The 14 windows of one or two codes that hold no probe are missed by design, and the tests check that the procedure reports no code after 6 calls. (commit fae0300)
   * - 8
     - A PMOS-input StrongARM resets both outputs low, which a NAND latch takes as set and reset at once, so FLAG went high on every reset.
     - major
     - The first cut used inverters before a NAND latch. The double-tail comparator now drives FLAG through inverters into a NOR latch, which holds through reset.
     - benches/strongarm_hold.sp at tt, ss and ff.
     - FLAG holds both decisions through 10 ns of parked strobe and powers up low after a 0.5 ns supply ramp from zero at tt, ss and ff. The decision for 1 mV takes 536 and 644 ps at tt, 770 and 919 ps at ss and 386 and 463 ps at ff (strongarm_hold bench), so the decision rows hold. (commit fae0300)
   * - 9
     - The switch node rises above its static level at the drain peak to 1.33 to 1.39 V at ff, 85 C, 3.47 V, and the cascode sees about 3.45 V at ss, -20 C, 3.14 V; neither point was a row.
     - major
     - Replica at the off cascode's density and length, CASG decoupled; the stress rows run at 1.26 V at both temperature ends at every corner.
     - vds_switch, vds_cascode and vds_trim on the trim bench.
     - With CASG at 1.29 V at tt the switch node peaks at 1.28 V at worst (trim bench, ff, 1.26 V, -20 C), the cascode at 2.99 V and the worst off trim switch at 2.57 V at the same point. vds_switch, vds_cascode and vds_trim are met at every corner and both temperature ends (sign-off run in CI). (commit 59b3b80)
   * - 10
     - With three inversions CLK parked low holds the switch on, building 85 to 105 mA in the feed, and the first edge drives the drain toward 9 to 14 V.
     - major
     - An even number of inversions, so GATE follows CLK and a stopped clock parks the switch off; peak VDS from rest.
     - parked bench: CLK held low 5 ns from rest, GATE and feed current while parked, peak VDS from t = 0.
     - GATE stays within 23 uV while CLK is parked, and the feed carries 24 uA, the DC current of the ZVS divider (parked bench, tt). The gate_parked row holds at every corner. From rest the cascode peaks at 2.40 V, the worst trim switch at 2.04 V and the switch node at 1.01 V. (commit fae0300)
   * - 11
     - A BPSK phase reversal can stretch an on phase to a full period, building feed current as a stopped clock does.
     - major
     - Reversals happen with CLK low.
     - The whole-circuit deck reverses the phase at 11.9 ns with CLK held low for one extra half period, and the peak VDS figures take the whole run.
     - Included in every trim-bench run. (commit 0f3d486)
   * - 12
     - A whole-circuit transient was estimated at 1 to 2 minutes, so a trim point costs 8 to 16 minutes.
     - minor
     - At most 8 transients a trim point, 24 ns each, saving only the measured nodes.
     - CI's wall time, printed at the end of .ci/run.
     - One whole-circuit transient takes about 45 s on one thread; a trim point took 6 to 8 transients at tt. (commit fae0300)
   * - 13
     - A phase reversal made with CLK low, as the first port rule allowed, can double the on phase: inverting the clock 10 ps after its fall leaves the switch on for almost 400 ps, and the next drain peak pushes the cascode past 3.6 V.
     - major
     - The rule is stated as pulse widths: a reversal holds CLK low for one extra half period, no high phase exceeds half a period, and no low phase is shorter than half a period. The datasheet will carry the rule.
     - The whole-circuit deck makes the reversal by that rule.
     - Included in every trim-bench run; a bench with the forbidden reversal is not built. (commit 0f3d486)
   * - 14
     - A divider inside its 2% ratio window can still move the threshold by about 4% of VDD, because the drain's DC average passes through the resistors and the waveform through the capacitors (0.245 at DC against 0.255 at the carrier gives 13.7% of VDD).
     - major
     - The DC and carrier ratios, with C1 switching, must match within 0.5%, and that mismatch is part of the threshold budget.
     - benches/divider.sp prints the DC-to-carrier mismatch; threshold bench.
     - With S1 tracking the carrier ratio sits 30 to 33% under the DC ratio (divider bench), far outside 0.5%, because C1 is now 75 fF at DIV (row 22 below). Listed as divider_ratio in signoff/pending. (commit fae0300)
   * - 15
     - Extraction with capacitance only leaves the metal, contact and via resistance of the stack out of the extracted power and PAE rows: one ohm at ss costs about 0.7 mW, enough to take PAE from 32% to 29% while the row still reads 32%.
     - major
     - Extract pa_stage, trim_bank and driver_last with resistance, or add series resistances computed from the drawn metal to the netlists of the extracted rows.
     - The layout's analog configurations, whose rows run on the extraction with resistance; the macro's rows on the drawn core.
     - trim_bank and driver_last run in the macro from their extraction with resistance. pa_stage runs from its capacitance-only extraction, with its 0.62 ohm of strap resistance and 2 ohm of gate wiring lumped in the top level from a DC point and an AC point of its resistive extraction (Recorded runs, Drawn core). Magic extracts the wiring resistance at typical only, so the ss rows see typical wiring. (commit 673111d)

Review of the first whole circuit
---------------------------------

The first whole circuit was read netlist by netlist, with its benches rerun and the stage searched on its own. Each row gives the failing case found then, the change made to the design, and the test or run that covers it, with the commit whose runs made its result.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 22 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 16
     - No trim code reaches ZVS: the drain stalls at 60 to 84% of VDD at turn-on, because below the knee that the cascode gate sets the drain, the switch node and the cascode channel join.
     - blocker
     - The stage is set by a committed search on transistors, stress rows first, then a FLAG-low window inside the bank, then PAE and power. What stays unmet is recorded with its analysis and best figure.
     - make search, recorded under Recorded runs, Stage search; the trim bench at tt.
     - The search ran 144 points and 1015 transients. Its chosen point has a window at tt and ff and none at ss, and delivers -0.76 dBm at 5.2% PAE at tt (trim bench, reset code). The best hard-switched point within the stress rows gives 5.63 dBm at 17.8% PAE. pout_tt, pout, pae, von, function_tt and function are pending as the third of three attempts, with the analysis in doc/failures.rst. (commit fae0300)
   * - 17
     - The first cut added a 0.46 pF fixed shunt on top of the stack, counting the stack's own charge twice.
     - major
     - No fixed shunt unless the search asks for one.
     - The search lists the fixed shunt as a variable (none, 0.15 or 0.3 pF, then 0 to 0.5 pF in the shunt scans).
     - The search's shunt scan puts code 0 at 0.28 pF. Less the divider's 39 fF and 20 fF to centre the window that the sense reads, pa_stage carries 0.22 pF. (commit fae0300)
   * - 18
     - The switch node peaked at 1.56 to 1.95 V at 1.26 V, against 1.32 V, because CASG sat at 1.87 V for on-resistance.
     - blocker
     - Stress rows come first in the choice of the operating point, and CASG from the replica is set so that the peak holds at every corner and both temperature ends.
     - vds_switch on the trim bench at 1.26 V, -20 and 85 C, every corner; the search's bias step.
     - CASG is 1.29 V at tt (startup bench). The switch node peaks at 1.12 V on the trim bench at tt, 1.26 V and -20 C, and at 1.28 V at worst (trim bench, ff, 1.26 V, -20 C). (commit 59b3b80)
   * - 19
     - The drain at turn-on is V-shaped in the shunt, so FLAG is high on both sides of a narrow window and the binary edge search with its monotonic check raises or returns a wrong code.
     - blocker
     - Window search: probes 8, 5, 11, 2, 14 and 0, then the neighbours of the first low code, and the least supply current among low codes whose upper neighbour is also low, in at most 8 transients. The bank's unit gives at least three codes inside the window.
     - tests/test_trim.py with V-shaped and monotonic scripted flags at every position, no window and two windows; the trim bench at every corner.
     - 288 trim tests pass, and no flag pattern takes more than 8 calls. At tt the whole circuit reads FLAG low at codes 0 to 2, and the procedure returns code 1 with the drain at 6.3% of VDD at turn-on after 7 transients (trim bench, tt). At ff it returns code 6 at 3.7% of VDD. At ss, and at 85 C and 1.26 V at every corner, no low code has a low code above it, and the procedure reports that no code qualifies (trim bench, sign-off run in CI). (commit 59b3b80)
   * - 20
     - At ss FLAG never rose: S2's gate used PHB, which tracks CLK, while GATE lags CLK by more than half a period at ss, so S2 never conducted. The block benches drove PHB from an ideal source.
     - blocker
     - S2's control comes from VIN_LAST and SAMPLE, which track GATE.
     - The sampler bench on the real driver chain, driver_last and replica at tt, ss and ff; the threshold bench at every corner.
     - S2's gate still comes from VIN_LAST, SAMPLE and the delayed strobe. Behind the buffered sampler's followers S2's source sits near 0.25 V, and the 4 um NOR stack left S2 nearly off at ss, so its PMOS stack is now 12 um. HOLDP then settles within 0.02 mV after 15 ns at every corner (sampler_settle row). FLAG decides at every corner, but the threshold misses (row 3). (commit b0044c0)
   * - 21
     - The comparator's offset was about 9 mV sigma with every device's mismatch on, and 4 of 30 samples fell outside the offset bench's ramp.
     - blocker
     - Double-tail comparator with an integrating pre-stage and a limited tail, larger latch devices, and a ramp of about 30 mV either side.
     - The offset row over 30 samples; the 1 ns decision at ss on the strongarm bench.
     - 1.68 mV sigma over 30 samples at tt, every sample toggling (offset bench). The decision for 1 mV takes 770 and 919 ps at ss (strongarm_hold bench). (commit fae0300)
   * - 22
     - The divider's carrier ratio was 0.215 against 0.250 at DC because S1 loads DIV, and retuning the top capacitor on the AC ratio moved the turn-on error from +26 to -26 mV.
     - major
     - S1 and C1 as small as settling allows, and the compensation set on the sampled turn-on error at every corner.
     - The divider bench printing the sampled turn-on error at tt, ss and ff; the threshold rows.
     - Not mended. DIV and REF now each drive only an NMOS follower, and the divider's top is 33 fF, so it adds 29.3, 31.7 and 26.9 fF at the drain at tt, ss and ff (divider_load row, met). The follower's gate is not a fixed load over the hump, so the ratio into it is 0.274, 0.282 and 0.266 at the carrier against 0.25 at DC, and with bench clocks the held difference is 11.7%, 2.0% and 14.0% of VDD off at tt, ss and ff (divider bench, schematic). Listed as divider_ratio and divider_sampled. (commit b0044c0)
   * - 23
     - SAMPLE rose over about 140 ps and peaked at 0.93 V of 1.14 V at ss, because the replica's 1.8 um output PMOS drove about 55 fF of S1 gates.
     - major
     - The replica's output stage is sized for its load.
     - The replica bench at every corner and temperature end, with the real sampler as load.
     - With the 15.6 um S1 of the buffered sampler the 5 um output PMOS gave only 81% of VDD at ss. A 14 um PMOS and 15 um NMOS output stage brings SAMPLE to at least 106% of VDD at every corner and temperature end (replica bench, extracted driver_last). (commit b0044c0)
   * - 24
     - At ss the comparator's operating point left its latch metastable and FLAG started at 0.89 V, so FLAG's power-up state depended on node hints.
     - major
     - FLAG powers up in a defined state, and idle and decision figures come from a transient.
     - The strongarm_hold bench ramps the supply from zero and measures both decisions at tt, ss and ff.
     - FLAG powers up low after the bench's 0.5 ns supply ramp at every corner (flag_powerup row), and both decisions are timed from the transient. With the hold nodes at the 0.3 V common mode of the buffered sampler and the 6 um tail, the decision for 1 mV takes 757 and 908 ps at ss (strongarm_hold bench, schematic). (commit b0044c0)
   * - 25
     - On a fresh machine make test failed, because pytest and scipy were installed only by the CI script.
     - minor
     - The Makefile makes its own Python environment in build/venv with the packages that the project imports, and puts it first on PATH for the benches.
     - .ci/run calling make test in a clean clone with an empty HOME; make trim the same way.
     - .ci/run passes on a clean clone with an empty HOME, and make trim runs through the same environment. The sign-off run ends open, with every failing row in signoff/pending. (commit 59b3b80)
   * - 26
     - With a V-shaped flag inside the bank FLAG reads high at code 0 and code 15, so the function row reads 0 at every corner.
     - blocker
     - The operating point prefers a monotonic flag, and a V-shaped window must start at the bottom of the bank.
     - The bracket bench at tt, ss and ff printing FLAG at codes 0 and 15 and at the trimmed code.
     - The chosen point's window starts at code 0 at tt and ff. On the whole circuit at tt FLAG reads low at code 0 and high at code 15, and low at the trimmed code 1 (bracket bench). At ss there is no window, so the function row is out of reach there. (commit fae0300)
   * - 27
     - The operating-point rule never compared the procedure's code with the best-PAE code, and PAE still rose at code 15 while the drain climbed.
     - major
     - The procedure's code must lie within one LSB of the best-PAE code of the point's sweep at every corner.
     - The search's finalist tables at tt, ss and ff; the code row on the trim bench at every corner.
     - No point of the search meets it: PAE keeps rising with the shunt past the window, so the best-PAE code sits at 14 to 15 on the chosen point. The search ranks this after the window, and the code row stays pending. (commit fae0300)
   * - 28
     - The least supply current picks the top low code, which can read up to the trip, so von fails on a die whose comparator trips high.
     - major
     - Return, among the low codes whose upper neighbour also reads low, the one that draws the least current, and size the window at a 7% trip.
     - Unit tests with scripted windows and monotonic flags at every position; von on the trim bench at every corner.
     - The tests check that the top low code is never returned. The search fits the bank at the 7% trip. (commit fae0300)
   * - 29
     - S2 turned off by a NOR of SAMPLE and STROBE opened 10 to 15 ps after S1 started tracking, so C2 followed the hump by about 60 mV.
     - major
     - S2 turns off on VIN_LAST's rise, one driver_last delay ahead of S1 closing, and the gap is printed at every corner.
     - The sampler bench on the real driver and replica at tt, ss and ff.
     - S2 turns off 33, 48 and 25 ps ahead of S1 tracking at tt, ss and ff on the buffered sampler (sampler_s2_gap row). The held difference still misses 2% of VDD at every corner (2.2, 23.6 and 7.0%), and sampler_hold is pending. (commit b0044c0)
   * - 30
     - A C1 of a few fF copied only 15 to 23% of its error onto HOLDP per strobe period, so HOLDP needed 17 to 37 ns to settle within 1 mV.
     - major
     - C1 at least C2 plus the comparator's input and the wiring; S1 no wider than the hump needs; the divider's compensation absorbs S1's switched load.
     - The sampler bench printing HOLDP against its final value after 15 ns; the divider bench.
     - C1 is now 18 fF behind a buffer, and a PMOS then an NMOS follower copy it onto C2, so C1 need not exceed C2 and the comparator's kick stops at C2. HOLDP comes within 0.00, 0.02 and 0.00 mV of its final value at tt, ss and ff (sampler bench), and the held difference printed before each strobe stops moving after the second strobe. The whole bench has not been changed to print it. (commit b0044c0)


Review of the drawn core, the model and the sense
-------------------------------------------------

The landed design was read again with its benches rerun: the stage's case for the rows out of reach was checked by hand and on the kit's models, the sense chain on its own benches at tt and ss, and ``make trim`` on a fresh clone. Each row gives the failing case found then, the change made to the design, and the test or run that covers it. Results marked "this commit" come from the sign-off run of commit 282fac5 (Datasheet, Sign-off figures), which later commits change only in documents, comments and signoff/pending, or from the runs named in the cell.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 22 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 31
     - The kit's standard sg13_hv_nmos card puts a fixed 35 ohm of gate resistance on each instance whatever its finger count, so the cascode written as one ng=144 instance showed 0.87 pF of gate capacitance at 2.5 GHz against 1.74 pF at 100 MHz, and about half the stack's channel charge. Every earlier schematic run and stage search saw that half.
     - blocker
     - The cascode is written as 144 one-finger instances with the drawn shared-diffusion junctions, as the extraction lists it. The lv switch stays one ng=48 instance, which matches its extraction within 1%, because the lv card has no gate resistance term and its fringe term makes one-finger copies read 23% high.
     - The stack_match row of the pa_stage configuration (gate and drain capacitance at 2.5 GHz, schematic against extraction, at most 10%); the stack_qv review bench; Design failures, Kit's hv card gives every instance 35 ohm of gate resistance.
     - The schematic stack is within 8.1 to 8.9% of the extraction at tt, ss and ff, worst on the cascode gate, and its charge to 1 V is within 2.2% (stack_match row and stack_qv bench, this commit).
   * - 32
     - What the records read as DIBL, the switch node climbing to about 0.1 V under CASG, was gate bounce through that resistor. On the per-finger netlist at ff, 1.26 V and -20 C the cascode row, not the switch-node row, sets CASG.
     - major
     - CASG is chosen against the cascode row at ff and the switch node is aimed near 1.1 V, between the drain's peak less 3.6 V and 1.32 V, so that the two devices share the stress.
     - The stage search's stress columns at every corner and both temperature ends; vds_cascode and vds_switch on the trim bench.
     - At CASG 1.49 V (tt) the switch node peaks at 1.09 to 1.13 V and the cascode at 2.01 V at worst over every corner and temperature end (stage search, schematic). The stress rows on the extracted core are in the sign-off run (this commit).
   * - 33
     - Charge budget: a class-E network moves about 0.9 to 1.4 pC in its off phase at 10 dBm, while the stack holds 1.2 to 1.7 pC below the knee plus about 1 pC above it, so ZVS at 10 dBm misses by about a factor of 2 whatever CASG.
     - blocker
     - Output power, PAE and the whole circuit's power at the reset code are out of reach for this stack and stay printed as unmet with their best figures. ZVS itself is searched again on the per-finger schematic.
     - make search on the per-finger schematic, recorded as the fourth attempt (Design failures, Fourth stage search on the per-finger cascode).
     - No point within the stress rows reaches ZVS. The nearest leaves the drain at 24.4% of VDD at turn-on at 3.70 dBm and 18.0% PAE. The chosen hard-switched point gives 8.55 dBm at 36.8% PAE at tt (stage search, schematic) and 8.44 dBm at 36.3% on the extracted core (whole bench, tt).
   * - 34
     - The divider drove S1's switched, nonlinear load, so its carrier ratio moved between 0.17 and 0.29 while its resistors held the mean of DIV at a quarter of the drain's mean. On a class-E drain the held error was 25% of VDD, and on a flat drain 0%.
     - blocker
     - DIV and REF each drive only the gate of an lv follower (zvs_buffer), biased from SENSE_EN, and the divider is compensated into that gate.
     - The divider bench printing the ratio and the sampled turn-on error on a class-E drain at tt, ss and ff; the threshold rows.
     - Not mended. The follower's gate is not a fixed load over the 1.1 V hump, so the ratio into it is 0.274, 0.282 and 0.266 at the carrier against 0.25 at DC, and the held difference is 11.7, 2.0 and 14.0% of VDD off at tt, ss and ff (divider bench, schematic sense, commit b0044c0). Listed as divider_ratio and divider_sampled.
   * - 35
     - S1 and C1 lagged the end of the hump, worth 11.5% of VDD at tt and 31.7% at ss with the 7.8 um S1 and 75 fF C1; 5 ps of SAMPLE skew alone is worth 1.5% of VDD.
     - blocker
     - S1 of 15.6 um and C1 of 18 fF behind the buffer; SAMPLE within 2 ps of GATE crossing the switch threshold, with the replica retuned to the extracted driver_last.
     - The sampler bench with the real driver and replica at tt, ss and ff; the replica_skew rows at 2 ps.
     - The held difference referred to the drain is 2.2, 23.6 and 7.0% of VDD off at tt, ss and ff (sampler bench), and the skew spans -1.61 to 3.18 ps over the six corner and temperature points, so tt and ff miss 2 ps at 85 C (replica bench, extracted driver_last, commit b0044c0). On the beta-multiplier bias the held difference is 0.48, 18.3 and 0.36% of VDD off, and the skew spans -1.98 to 3.10 ps (sign-off run of commit 282fac5). Listed as sampler_hold and replica_skew.
   * - 36
     - REF was not a replica of the DIV path: S1's gate charge kicked the 9.2 kohm REF node, so HOLDN stood 12.9 mV high at tt and 12.3 mV low at ss.
     - blocker
     - REF comes from a divider of the same units fed at its top from a decoupled VDD/10 tap, through the same buffer and sampler as DIV.
     - The sampler bench printing HOLDN against VDD/40 at tt, ss and ff.
     - The REF path is a copy of the DIV path behind its own buffer, so S1 no longer kicks the divider. Its held level is printed by the sampler bench in the sign-off run (this commit).
   * - 37
     - The benches did not measure what their rows say: the threshold bench's slow ramp has its mean at the turn-on level, so rows 34 and 35 vanish there, holds were read during a copy, and FLAG was read at the end of the run, 0.6 ns after the last strobe, while a decision takes up to 0.9 ns.
     - blocker
     - The threshold is measured on a class-E drain whose turn-on level steps from strobe to strobe, chosen by successive approximation within one transient; holds are read after S2 opens; FLAG is read by one reader, at a fixed delay of 1.2 ns after each strobe, in every bench.
     - The threshold rows at tt, ss and ff and over 30 samples; tests/test_flag_reader.py with early and late edges, a missing strobe and an undecided FLAG.
     - The reader's tests pass. On the class-E drain FLAG turns high at 12.2% of VDD at tt and 18.2% at ff, and at ss it is high from 3.6% up (threshold bench, schematic sense, commit b0044c0). The successive-approximation bench reads 12.39% at tt and 18.41% at ff, within the old bench's 0.4% step, and fails the same way at ss (threshold bench, commit 0ec82c2). Listed as threshold, threshold_mean and threshold_sigma.
   * - 38
     - The divider added 42.7 fF at the drain at ss against 40 fF.
     - minor
     - Top capacitance of about 32 fF.
     - divider_load at every corner.
     - 29.3, 31.7 and 26.9 fF at tt, ss and ff (divider_load row, met, commit b0044c0).
   * - 39
     - The hold nodes did not hold: their common mode rose about 0.5 V at each strobe, and the held difference still drifted at 24 ns.
     - major
     - A follower copies C1 onto C2, so the comparator's kick stops at C2, and the hold starts from a defined level.
     - The whole and trim benches printing the held difference before each strobe and its drift over the last four; the sampler_settle row.
     - HOLDP settles within 0.02 mV of its final value after 15 ns at every corner (sampler_settle row, commit b0044c0). The whole bench's drift figure on the extracted core is in the sign-off run (this commit).
   * - 40
     - make trim failed on a fresh clone (no layout built), ran about 28 minutes with no progress, ran three points where the README said typical, and exited non-zero because rows miss.
     - major
     - make trim builds the layout that it needs, follows the bench's own log while it runs, and the README gives its run time, its points, where its results are and why it exits non-zero.
     - make trim on a fresh clone with an empty HOME.
     - See the README, Commands (this commit).
   * - 41
     - The trimmed code depended on temperature (code 0 at 27 C, 6 at -20 C, none at 85 C), while a part is trimmed once, at test.
     - major
     - The procedure runs at 27 C in trim mode, and the stored code is held in transmission at 1.26 V at -20 and 85 C at each corner, with a retrim rule in the datasheet.
     - The trim bench at the stress points printing the drain at turn-on at the stored code (von_held row) and the stress peaks.
     - FLAG reads high at every probe at 27 C on this stage, so no code is stored and the part keeps code 8. The held figures are in the sign-off run (this commit); the retrim rule is in the Datasheet, Trim procedure.
   * - 42
     - On the macro's own drain FLAG trips below a tenth of VDD at tt (9.23% on the threshold bench's resistive feed); after a 1 ms VDD ramp FLAG can come up high.
     - major
     - Documents corrected.
     - threshold rows
     - Unmet; listed.

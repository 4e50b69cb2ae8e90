Design review
=============

The plan was broken by working concrete cases through it before any circuit existed. Each row below gives the failing case, its severity, the change made to the plan (or the reason for none) and the test or run that covers it. The last column says what that run showed on this commit's schematics, and says so plainly where the run has not been made yet.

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
     - The replica_skew row holds at every corner and temperature end (at most 2.9 ps). In the whole circuit at the reset code S1 opens 3.8 ps after turn-on on average, 4.3 ps at worst. The ZVS code plus and minus one could not be run, because no code reaches ZVS yet.
   * - 2
     - S2 opened a gate delay after S1 closed, so HOLD saw DIV rising at about 26 mV/ps in half the strobe phases.
     - major
     - S2's gate is NOR(PHB, SAMPLE, STROBE): it closes after S1 opens and opens when PHB rises, ahead of S1 closing.
     - strobe_phase bench: the strobe stepped eight times across one carrier period at the reset code; FLAG must not change.
     - Not run yet at the ZVS code, since there is none on this cut.
   * - 3
     - Charge injection of S1 (40 to 150 mV) and comparator kickback exceed the 30 mV reference, and a 1 pF HOLD fed by 30 fF copies was 60 to 125 mV off after 24 ns, so FLAG read high at codes 0 and 15.
     - blocker
     - Pseudo-differential sampler with an identical REF path and half-size dummies; C2 about equal to C1.
     - sampler_timing bench (HOLDP against DIV at each strobe after 15 ns); threshold bench (a slow drain ramp with the driver and strobe running).
     - The threshold reads 11.4% of VDD at tt and 10.2% at ff, but FLAG never turns high at ss, and over 30 samples the spread is 2.3% of VDD. HOLDP differs from DIV by up to 43 mV at the high turn-on levels of this cut. Listed in signoff/pending.
   * - 4
     - With Q = 15 on every element, a series tank at loaded Q 2.5 burns a third of its input, and the plan's 8 ohm stack gave 9.5 dBm at 28% PAE at tt.
     - blocker
     - Tank at loaded Q near 1, one L-section match, about 6 ohm in the stack, 6 mW for the driver; every reactance carries X/15, also at DC.
     - network bench (AC loss of each element at 2.5 GHz); trim bench rows pout_tt, pout and pae.
     - network: about 9% feed, 8% tank and 8% match loss, 75% through at the carrier. The trim bench still misses pout_tt and pae, for the reason in row 5.
   * - 5
     - At 115 ohm the shunt is 0.38 to 0.46 pF, but the cascode brings about 0.33 pF and 0.4 to 0.6 pC of channel charge, so FLAG is high at every code.
     - blocker
     - Size from the shunt first on the stack's Q(V); sizing.py stops if code 0 exceeds the ZVS need at any corner; divider under 40 fF.
     - stack_qv bench; make sizing; bracket bench at tt, ss and ff; von_untrimmed printed.
     - The case holds and is worse than estimated: the stack holds about 1.8 pC under the 1 V knee (2.2 pC with the fixed shunt), make sizing stops, and the bracket bench reads FLAG high at both ends. Listed in signoff/pending.
   * - 6
     - Supply current falls with code, so the tie-break returns the code just under the flag edge, while PAE can keep rising past ZVS; the best-PAE code may sit 0 to 5 LSB above.
     - major
     - sizing.py runs the model's code sweep and stops unless the best-PAE code lies within one LSB of the highest code under 10% VDD.
     - make sweep (PAE against code with the flag edge at each corner); code row on the trim bench.
     - The tt sweep was run on the schematic; the model is not built yet, so the code row stays pending.
   * - 7
     - Four probes cannot tell 17 flag-edge outcomes apart, the edge at code 1 was ambiguous, and every read was trusted.
     - major
     - Fifth probe where the others agree, candidates kept inside 0 to 15, FLAG low required at both current reads, errors on a non-monotonic flag and on missing or NaN readings.
     - tests/test_trim.py with scripted measure() callables for every edge, an alternating flag, NaN, missing and garbled readings.
     - Passes.
   * - 8
     - A PMOS-input StrongARM resets both outputs low, which a NAND latch takes as set and reset at once, so FLAG went high on every reset.
     - major
     - NOR SR latch, so FLAG holds through reset.
     - benches/strongarm_hold.sp at tt, ss and ff.
     - The comparator uses inverters before a NAND latch, which the fix allows. FLAG holds both decisions through 10 ns of parked strobe at tt, ss and ff. The decision takes 0.73 ns (high) and 0.69 ns (low) for 1 mV at tt. At ss and ff the bench's decision-time measure finds no rising edge of FLAG after 2 ns, so the 1 ns decision time at ss is not shown yet.
   * - 9
     - The switch node rises above its static level at the drain peak to 1.33 to 1.39 V at ff, 85 C, 3.47 V, and the cascode sees about 3.45 V at ss, -20 C, 3.14 V; neither point was a row.
     - major
     - Replica at the off cascode's density and length, CASG decoupled; the stress rows run at 1.26 V at both temperature ends at every corner.
     - vds_switch, vds_cascode and vds_trim on the trim bench.
     - The case holds: the switch node peaks near 1.56 to 1.63 V at tt because CASG sits at 1.87 V for on-resistance. vds_switch is pending.
   * - 10
     - With three inversions CLK parked low holds the switch on, building 85 to 105 mA in the feed, and the first edge drives the drain toward 9 to 14 V.
     - major
     - An even number of inversions, so GATE follows CLK and a stopped clock parks the switch off; peak VDS from rest.
     - parked bench: CLK held low 5 ns from rest, GATE and feed current while parked, peak VDS from t = 0.
     - GATE stays within 0.3 uV and the feed under 25 uA while parked, and the gate_parked row holds at every corner. Peaks from rest stay within the steady ones.
   * - 11
     - A BPSK phase reversal can stretch an on phase to a full period, building feed current as a stopped clock does.
     - major
     - Reversals happen with CLK low.
     - The whole-circuit deck reverses the phase at 11.9 ns with CLK held low for one extra half period, and the peak VDS figures take the whole run.
     - Included in every trim-bench run.
   * - 12
     - A whole-circuit transient was estimated at 1 to 2 minutes, so a trim point costs 8 to 16 minutes.
     - minor
     - At most 7 transients a trim point, 24 ns each, saving only the measured nodes.
     - CI's wall time, printed at the end of .ci/run.
     - One whole-circuit transient takes 60 to 90 s on one thread; a trim point took 5 transients.
   * - 13
     - A phase reversal made with CLK low, as the first port rule allowed, can double the on phase: inverting the clock 10 ps after its fall leaves the switch on for almost 400 ps, and the next drain peak pushes the cascode past 3.6 V.
     - major
     - The rule is stated as pulse widths: a reversal holds CLK low for one extra half period, no high phase exceeds half a period, and no low phase is shorter than half a period. The datasheet will carry the rule.
     - The whole-circuit deck makes the reversal by that rule.
     - Included in every trim-bench run; a bench with the forbidden reversal is not built.
   * - 14
     - A divider inside its 2% ratio window can still move the threshold by about 4% of VDD, because the drain's DC average passes through the resistors and the waveform through the capacitors (0.245 at DC against 0.255 at the carrier gives 13.7% of VDD).
     - major
     - The DC and carrier ratios, with C1 switching, must match within 0.5%, and that mismatch is part of the threshold budget.
     - benches/divider.sp prints the DC-to-carrier mismatch; threshold bench.
     - The mismatch is 5% on this cut (divider bench, tt). Listed as divider_ratio in signoff/pending.
   * - 15
     - Extraction with capacitance only leaves the metal, contact and via resistance of the stack out of the extracted power and PAE rows: one ohm at ss costs about 0.7 mW, enough to take PAE from 32% to 29% while the row still reads 32%.
     - major
     - Extract pa_stage, trim_bank and driver_last with resistance, or add series resistances computed from the drawn metal to the netlists of the extracted rows.
     - The layout's analog configurations.
     - Not built yet: the layout is pending, and its entries carry this rule.

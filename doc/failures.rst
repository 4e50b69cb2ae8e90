Design failures
===============

Each entry gives what failed, its cause and the fix, or says that the fix is still open. Figures are from the schematic unless an entry says otherwise.

Stage misses ZVS at every trim code
-----------------------------------

The first cut delivers 8.8 dBm into 50 ohm at 20.5% PAE at tt after trim (trim bench, tt), and the drain stands at 56 to 63% of VDD when the switch turns on, at every code. FLAG therefore reads high at every code, and the procedure returns code 0.

Cause: below about 1 V on the drain the sg13_hv cascode's channel joins the drain node. The stack then holds about 1.8 pC (2.2 pC with the fixed shunt) under the knee, against roughly 0.25 pF above it (stack_qv bench, tt). The network cannot remove that charge before turn-on, so the drain stalls near the knee. The cascode's on-resistance and its channel charge scale together, so a narrower cascode (288 and 400 um were tried) loses what it gains in charge to conduction, and a wider one (864 um) is worse. A search over the feed inductance, shunt, excess reactance, drain load and cascode gate on the stack with an ideal gate drive and the Q 15 network found ZVS only below about 4 mW at the load, and at most about 10 mW at the load with the switch node at 1.6 V, or 8.5 mW with the switch node held to 1.3 V. make sizing stops for the same reason: code 0 already holds 1.28 pF against the 1.04 pF that ZVS needs at the chosen 32 ohm load.

Fix: open. This is the first of three recorded attempts on pout_tt, pout, pae, von, vds_switch, function_tt and function. The next attempt reworks the stack and network together, for example a longer cascode with less DIBL under a higher gate bias, a lower knee, or a larger drain load with a smaller stack.

Switch node above 1.32 V
------------------------

The switch node peaks at 1.56 to 1.63 V at tt (trim bench, tt and tt at 1.26 V and 85 C).

Cause: the cascode gate was raised from 1.60 V to 1.87 V to bring the cascode's on-resistance from about 5.2 ohm down to 4.2 ohm. During the fast drain rise after turn-off the cascode still conducts, and the switch node climbs to about 0.3 V below the gate because of DIBL at the high drain voltage. The diode replica sees no such drain voltage, so its source sits about 0.95 V below the gate, not 0.3 V.

Fix: the stage search set the replica drop for the stress rows first. With CASG at 1.29 V at tt the switch node peaks at 1.12 V at tt and 1.26 V and at 1.28 V at worst (trim bench, ff, 1.26 V, -20 C), so vds_switch is met. The lower CASG costs on-resistance, which is part of why the power rows stay out of reach.

Bias replica set too low at first
---------------------------------

With the replica source at about 1 V, the first bias gave only 1.60 V on CASG.

Cause: the hv replica's body is at VSS, so at 1 V of source-to-body bias its threshold rises to about 0.9 V.

Fix: the replica drop was cut to about 0.92 V and the feed resistor shortened, which gives 1.87 V on CASG at 20.8 uA (startup bench, tt).

Operating point fails at -20 C and 1.26 V
-----------------------------------------

The whole-circuit deck failed its operating point at code 4 at tt, -20 C, 1.26 V, after gmin and source stepping.

Cause: the level shifters and the comparator's latch are bistable, and the solver wandered between their states.

Fix: the deck sets node hints on the four trim gates (from the code) and on FLAG. The same deck then converges on the first try. At ss, -20 C and 1.26 V the hints were not enough, because the sampler's hold capacitors float between off switches and the cold leakage no longer ties them down. A 1 Tohm shunt on every node (ngspice's rshunt) fixes that deck too.

Network set from a clamped search point
---------------------------------------

The first whole-circuit runs gave 8.5 dBm where the stack search had promised 9.7 mW, with the same stack.

Cause: the search clamped the drain load to at least 51 ohm for its step-up match, while its log still printed the unclamped 32 ohm. The network was then built as a 32 ohm step-down section, which detuned the stage.

Fix: the network was rebuilt from the point that was really simulated (51 ohm, a 0.45 nH and 0.18 pF section). The whole circuit then gives 9.23 dBm and 26% PAE at the reset code (whole bench, tt).

This rebuild of the network from a search of the stack was the second of the three recorded attempts on pout_tt, pout, pae, von, function_tt and function, and it left them unmet.

Negative tank capacitor in the network search
---------------------------------------------

An early search returned output powers larger than the supply power.

Cause: the tank inductor was fixed at the loaded Q of 1, so an excess reactance larger than the inductor's reactance asked for a negative tank capacitor, which ngspice simulated as a source of energy.

Fix: the search keeps the capacitor's reactance at least 30% of the drain load, and every later result was checked for output power below supply power.

Shunt search in sizing diverged
-------------------------------

make sizing stopped with a math domain error.

Cause: the fixed-point iteration between the shunt and q overshot into q above 2, where K_C falls to zero, and the shunt went negative.

Fix: sizing scans the shunt from 0.2 to 3 pF for a change of sign in K_C(q, m) minus omega C R and bisects the first root.

Timing replica 40 ps late as an exact copy
------------------------------------------

A 1/24 copy of the predriver and last stage with a copy of the switch gate made SAMPLE fall about 40 ps after the switch turned on (replica bench, tt).

Cause: the complement inverter adds about 20 ps, and the narrow-finger copies ran about 10 ps slower than the large stages.

Fix: lighter, skewed copies (NMOS-heavy, PMOS-heavy, NMOS-heavy) and no switch-gate copy. The skew is 0.1 to 2.9 ps at every corner and temperature end, and 0.5 to 4.1 ps over 30 mismatch samples at tt (replica bench).

SAMPLE short of the rail at ss
------------------------------

Once the replica bench loaded SAMPLE with the real sampler in place of 15 fF, SAMPLE peaked at 0.95 V of 1.14 V at ss and 85 C (replica bench, ss).

Cause: the replica's 1.8 um output PMOS drives about 60 fF of S1 gates, dummy drive and NOR input.

Fix: a 5 um output PMOS and a 10 um output NMOS, with a 3 um pull-down and a 12 um pull-up in the stage before. The predriver copy's NMOS (8.6 um) sets the skew. With the driver at a 28 and 32 um predriver, a 40 and 100 um last stage and a 192 um switch, the skew is -1.4 to 3.9 ps at every corner and both temperature ends, and SAMPLE reaches at least 98.9% of VDD (replica bench, schematic).

GATE duty at ss with a skewed first inverter
--------------------------------------------

A P/N ratio of 3.85 in the first inverter gave 42.7% duty at VDD/2 at ss.

Cause: against the fixed 30 ps clock edge, that stage's delay asymmetry grew 1.57 times at ss against 1.37 times for the inner stages.

Fix: a near-balanced first stage, with the skew moved to the second inverter and the last stage's NMOS. Duty at the switch threshold is 50.8 to 53.0% at every corner and temperature end (driver bench).

Level shifter fall of 1.98 ns at ss
-----------------------------------

Cause: the weak latch PMOS charged a 3 um buffer gate.

Fix: a 1.5 um buffer PMOS, latch PMOS at 0.6 um length and 4 um pull-downs. The worst delay is 1.23 ns at ss (level_shift bench).

Driver power above its budget
-----------------------------

The driver with the replica draws 6.65 mW at tt and 7.72 mW at ff against a budget of 6 and 7 mW (driver bench).

Cause: the last stage needs about 280 um of inverter to drive the 0.61 pF switch gate with edges under 40 ps, so the driver costs about 1.8 times the gate's own CV^2f. About 6 mW needs edges near 45 ps.

Fix: open. The budget is a design target, not a row of the specification, and the PAE row carries the cost.

Sense does not decide high at ss
--------------------------------

At ss FLAG never turned high on the threshold ramp, even with the drain at 17% of VDD at turn-on (threshold bench, ss). FLAG fell at the first strobe and stayed low.

Cause: S2's gate was a NOR of PHB, SAMPLE and the delayed strobe. PHB tracks CLK, and GATE lags CLK by more than half a period at ss, so PHB and SAMPLE were never low together and S2 never copied C1 onto C2. The block benches missed it because they drove PHB from an ideal source 50 ps ahead of SAMPLE.

Fix: S2's gate is a NOR of VIN_LAST, SAMPLE and the delayed strobe. S2 turns off on VIN_LAST's rise, ahead of S1 tracking, and on after SAMPLE's fall. The sampler bench drives the sampler from the real driver chain, driver_last on a pa_stage gate and the timing replica. S2 turns off 79 ps (tt), 116 ps (ss) and 57 ps (ff) before S1 starts to track (sampler bench, schematic), and the threshold bench gives 10.7% of VDD at tt, 11.2% at ss and 10.2% at ff (schematic). The ss figure still misses the 11% bar by 0.2% of VDD.

Comparator offset and threshold spread
--------------------------------------

The first-cut StrongARM had a sigma of 5.4 mV over the 26 of 30 samples that toggled (offset bench, tt), against 3 mV.

Cause: the latch devices set most of the offset. The pair sat at a 30 mV common mode and the tail drove it into triode before the latch fired, so little gain stood ahead of the latch. The offset ramp of plus and minus 18 mV at DIV also left 4 samples without a toggle.

Fix: a double-tail comparator. A PMOS pre-stage with a limited tail integrates onto two reset nodes, which drive the NMOS inputs of a separate latch. Output inverters feed a NOR latch, which holds through reset, and small capacitors on the latch bring FLAG up low. The offset ramp now spans plus and minus 30 mV at DIV. See the two entries below for what the first double-tail cut met.

Switched pre-stage tail kicked the hold nodes
---------------------------------------------

The first double-tail cut switched its pre-stage tail with the strobe and reset it to ground. At each strobe HOLDP and HOLDN rose by about 0.55 V, and the decision for 1 mV took more than 1.4 ns at ss (strongarm_hold bench, ss).

Cause: the pair's inverted channel formed at every strobe and drew its charge through the gate capacitance from the 25 fF hold capacitors. With the well tied to the tail, the well itself added to the coupling.

Fix: the tail is always on with its gate at VSS, and the wells sit on VDD. Only the pre-stage outputs are reset. The decision for 1 mV then takes 694 and 839 ps at ss (strongarm_hold bench, ss, schematic). The always-on tail costs a static current.

Low pre-stage gain in the double tail
-------------------------------------

With a 12 um by 0.5 um pair, the double tail still gave 2.8 mV sigma over 30 samples (offset bench, tt, schematic), only just inside 3 mV.

Cause: a 20 mV shift at a latch input moved the threshold at HOLDP by 8.4 mV, and at a latch NMOS by about 4 mV. The pre-stage outputs must reach the latch inputs' threshold while the pair, with its gate at 30 mV, stays out of triode, which holds the pre-stage gain near 2.4.

Fix: a 24 um by 0.25 um pair at lower overdrive, 6 um by 0.5 um latch inputs and 0.3 um latch NMOS. The same 20 mV shift at a latch input now moves the threshold by 6.3 mV. The offset is then 1.68 mV sigma over 30 samples, from -2.3 to 4.2 mV (offset bench, tt, schematic). The flag threshold at the drain over 30 samples has a mean of 10.5% of VDD and a sigma of 0.72% (threshold bench, tt, schematic).

Sampler turn-on error at ss and ff
----------------------------------

On the sampler bench, with the real driver and a class-E drain at 10% of VDD at turn-on, the held difference 4 x (HOLDP - HOLDN) differs from the drain at turn-on less VDD/10 by 1.4% of VDD at tt, 9.7% at ss and 9.0% at ff (schematic). The single-ended 4 x HOLDP error is 4.9%, 6.0% and 8.3%. HOLDP comes within 0.4, 0.9 and 0.1 mV of its final value by the first strobe after 15 ns.

Cause: not fully found. HOLDN sits 10 mV above VDD/40 at tt, 10 mV below it at ss and level with it at ff, so the pedestals of the two paths do not cancel across corners. The DIV path carries the hump, during which S1 cuts off above about 0.6 V and C1 (75 fF) waits, and the cut-off level moves with VDD and the NMOS threshold. The threshold bench, whose drain is a slow ramp with no hump, does not show this error.

Fix: open. A transmission gate for S1 halved the spread between ss and ff on HOLDP alone but shifted the REF path as much, and was reverted. The divider's bottom capacitor is set on the held difference at tt. Listed as divider_ratio.

Divider ratio differs between DC and the carrier
------------------------------------------------

With S1 tracking, the divider's carrier ratio sits 30 to 33% under its DC ratio at tt, ss and ff (divider bench, schematic), because C1 is now 75 fF at DIV. The same bench, with ideal SAMPLE and VIN_LAST sources, puts DIV at turn-on 20%, 15% and 26% of VDD (referred to the drain) above a quarter of the drain, and the held difference 25%, 30% and 26% of VDD off, at tt, ss and ff. This disagrees with the sampler bench on the real driver, and the cause is not found. The divider adds 39.2, 42.7 and 35.7 fF at the drain at tt, ss and ff, so ss exceeds the 40 fF budget.

Fix: open, listed as divider_ratio.

Sense first-cut failures, fixed
-------------------------------

Each of these was met on the sense's block benches at tt, and the fix is in the committed cut.

- Floating StrongARM tail: left floating in reset, it drained through the input pair for nanoseconds and kept HOLD high when S2 closed, which pumped charge into DIV and REF. Fix: the tail is reset to ground.
- Slow S2 turn-off: S2's NOR turned off about 15 ps after S1 closed, so HOLD saw the start of the drain hump (+70 mV). Fix: the PHB PMOS sits next to the output, with a 2 um pull-down.
- Half-size S1 dummy: it overcompensated, because the slow SAMPLE edge sends most of S1's charge to DIV. Fix: a one-finger dummy, about a sixth of S1.
- Single top capacitor in the divider: the resistor string's own node capacitance gave DIV a memory into the next turn-on and a 1.3 to 4% ratio rise toward 12.5 GHz. Fix: each top unit is bridged by its own capacitor.
- Transmission-gate S1, tried to keep C1 on the divider: its mid-range resistance lagged the hump by 0.25 V. Fix: reverted to the NMOS with a small C1.
- NOR latch straight on the StrongARM outputs: it loaded them by its state, so decisions near the threshold turned against the one before. Fix: output inverters before a NAND set-reset latch, which holds through reset because both inverters sit high then.
- Early S2 copy after STROBE falls: it carried the comparator's kickback into the next decision. Fix: S2 waits for a delayed copy of STROBE's fall.
- Slow decision: a three-stage strobe buffer and a small latch took 0.9 ns at tt. Fix: a one-stage buffer and a wider input pair.

Stage search finds no point that meets the stage rows
-----------------------------------------------------

This is the third of three recorded attempts on pout_tt, pout, pae, von, function_tt and function. The stage was set by a committed search on transistors (``make search``, under Recorded runs, Stage search). It ran the stage alone with the real cascode bias, the trim bank, driver_last and the Q 15 network, over the switch width (192 to 576 um), the cascode width (288 to 864 um), the replica drop, the duty, the drain load (15 to 70 ohm), the excess reactance (0 to 160 ohm), the tank's loaded Q (0.5 to 1.2), the feed inductor (2.5 to 9 nH), a fixed shunt and the bank unit and code, 144 points and 1015 transients in all. The stress rows were held first, then the trim window corner by corner, then PAE.

No point has a trim that works at every corner. The chosen point (192 um switch, 864 um cascode, CASG 1.29 V at tt, 25 ohm drain load with 160 ohm of excess reactance, 4 nH feed, 0.28 pF fixed shunt, 13.1 fF unit) has a monotonic FLAG-low window of four codes at tt and twelve at ff for a trip anywhere from 7 to 11% of VDD, and none at ss at any shunt from 0 to 0.5 pF (stage search). It meets every stress row, with the switch node at 1.28 V at worst and the cascode at 2.99 V (trim bench, ff, 1.26 V, -20 C). It delivers -0.76 dBm at 5.2% PAE at tt at the reset code (trim bench, tt, schematic). The most PAE of the search, 22.1% at 5.0 dBm, and the most output power within the stress rows, 5.63 dBm at 17.8% PAE, were both hard-switched, with the drain at 109 to 123% of VDD at turn-on and no FLAG-low code at any corner. Under the order of the operating-point rule a working window ranks above PAE, so the hard-switched points lost.

On the whole circuit the window is narrower than in the stage search, because the sense trips near 7% of VDD on the real drain waveform (entry below). With the bank centred on that window, FLAG reads low at codes 0 to 2 at tt and the procedure returns code 1 with the drain at 6.3% of VDD at turn-on, at -0.85 dBm and 4.7% PAE (trim bench, tt, schematic). At ff it returns code 6 at 3.7% of VDD and 0.74 dBm. At ss no code reads low with a low code above it, and the part keeps the reset code at -3.8 dBm, 3.2% PAE and 38.6% of VDD at turn-on. The same holds at 85 C and 1.26 V at every corner (trim bench, sign-off run in CI, schematic).

Cause: three properties of the specified stack bind together.

- The cascode's channel charge times its on-resistance is close to L²/µ, about 6.7 pC·ohm for sg13_hv at 0.45 um (hand estimate with an electron mobility near 300 cm²/Vs), whatever its width or overdrive. Below about 1 V on the drain the channel joins the drain node and holds well over a picocoulomb (stack_qv bench, tt). The network can remove that charge before turn-on only at very low power.
- The cascode gate parks the switch node near CASG minus the cascode's threshold. The switch node at turn-on stays at 14 to 33% of VDD in every run of the search whose drain is under 10% of VDD at turn-on (31 to 34% on the whole circuit), so the drain-side figure hides a hard turn-on of the switch node.
- The 1.32 V switch-node row sets CASG. At the reference point of the search, the worst switch-node peak rises from 1.04 to 1.37 V as CASG at tt goes from 1.23 to 1.42 V, and at points with larger drain swings the peak at ff and -20 C runs 0.2 to 0.45 V above the tt peak. At the chosen CASG the stack with the switch fully on carries 26 mA at 0.3 V on the drain and 34 mA at 1.2 V (stage search, DC sweep). A class-E stage that delivers 10 dBm at 70% drain efficiency from 1.2 V needs a peak switch current near 34 mA, so the drain cannot be held low in the on phase, which costs power and PAE at every load.

Fix: none found. No row is eased, and no stress row was traded for power. The rows stay in signoff/pending as unmet with the figures above, and they are out of reach for the specified stack under the rule for three recorded attempts.

Fourth stage search on the per-finger cascode
---------------------------------------------

The third attempt searched a schematic whose cascode carried 35 ohm of gate resistance (entry Kit's hv card gives every instance 35 ohm of gate resistance). The search was run once more with the cascode written finger by finger (``make search COUNT=20 WORKERS=4``, ranked again with ``--reuse`` after each added step, under Recorded runs, Stage search). It kept the drawn switch (192 um), cascode (864 um), driver and bank, and moved the replica drop from 32 to 50 um (CASG 1.29 to 1.49 V at tt), the drain load (25 to 100 ohm), the excess reactance (0 to 160 ohm), the tank's loaded Q (0.8 to 2.0), the feed inductor (2.5 to 9 nH) and the fixed shunt (0 to 200 fF). Every point was first screened at code 0 at ff, 1.26 V and -20 C, where the cascode and the off trim switches peak highest. The hard-switched point with the most output power was then refined on PAE at ss in two rounds of its neighbours, which took the tank's loaded Q down to 0.4. The search ran 50 points and 201 transients on the schematic.

The landed stage read as the review said before the search. On the whole circuit at the reset code the drain rises to 0.93 V while GATE is still high, the switch node peaks at only 0.56 V and the drain at 3.28 V, with CASG at 1.24 V (whole bench, tt, extracted core, before this change). On the per-finger schematic the same point puts the cascode at 3.69 V at ff, 1.26 V and -20 C at code 0, over the 3.6 V row, with the switch node at 0.90 V (stage search, reference point). Raising CASG moves the split the right way at that network, but the drain's peak stays near 4.9 V at ff: with the same network and the tank at loaded Q 2.0, a 50 um drop (CASG 1.49 V) lifts the switch node to 1.13 V and still leaves the cascode at 3.90 V (stage search, sampled point).

No point brought the drain under 10% of VDD at turn-on at tt at any code. Within the stress rows the search found two kinds of point.

.. list-table::
   :header-rows: 1

   * - Point (stage search, schematic)
     - tt
     - ss
     - ff
     - Stress peaks, worst of six
   * - Nearest to ZVS: drop 32 um (CASG 1.29 V), 70 ohm, 160 ohm excess, tank Q 2.0, 6 nH feed, no fixed shunt
     - drain at turn-on 24.4% of VDD at best (code 0), 3.70 dBm and 18.0% PAE at its best-PAE code
     - 26.3% at best, 2.16 dBm and 15.4% PAE
     - 25.9% at best, 4.63 dBm and 19.7% PAE
     - switch node 0.970 V, cascode 3.57 V, trim 3.51 V
   * - Most output power in the sampled points, hard-switched: drop 50 um (CASG 1.49 V), 50 ohm, 40 ohm excess, tank Q 1.2, 9 nH feed, 200 fF fixed shunt, reset code 8
     - 8.08 dBm, 33.5% PAE
     - 6.59 dBm, 29.7% PAE
     - 9.15 dBm, 35.6% PAE
     - switch node 1.128 V, cascode 2.23 V, trim 2.24 V
   * - The same with the tank at loaded Q 0.4, after two rounds of refinement (chosen)
     - 8.55 dBm, 36.8% PAE, drain 109% and switch node 67% of VDD at turn-on
     - 7.00 dBm, 32.5% PAE
     - 9.64 dBm, 39.2% PAE
     - switch node 1.128 V, cascode 2.01 V, trim 2.01 V

The nearest-to-ZVS point has no FLAG-low code at any corner for any trip from 7 to 11% of VDD, so it ties with the hard-switched points on the second rule of the operating point, and PAE chooses the refined hard-switched point. The circuits are set to it: the replica drop is 50 um, the fixed shunt 11.49 um (about 0.2 pF), and the network a 9 nH feed with a tank of 3.82 nH and 3.18 pF straight into 50 ohm. Its switch node sits at 1.09 to 1.13 V at the drain's peak at every corner and temperature end, near the 1.1 V that the bias is meant to hold, and the cascode takes the rest of a drain swing of about 3.2 V with more than 1.5 V to spare.

On the whole circuit at the reset code the chosen point gives the figures below (whole bench, extracted core, ``signoff sim signoff/ravtrim.toml whole --corner tt,ss,ff``). The landed stage gave -0.41 dBm and 6.2% PAE at tt on the same bench. FLAG reads high at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output power
     - PAE
     - Total supply
     - Drain, switch node at turn-on
     - Switch node, cascode, trim peaks
     - Second harmonic
   * - tt
     - 8.44 dBm
     - 36.3%
     - 19.2 mW
     - 114%, 63% of VDD
     - 1.11, 1.70, 1.52 V
     - -20.5 dBc
   * - ss
     - 6.62 dBm
     - 31.3%
     - 14.6 mW
     - 108%, 63% of VDD
     - 1.11, 1.42, 1.28 V
     - -22.2 dBc
   * - ff
     - 9.58 dBm
     - 38.7%
     - 23.3 mW
     - 114%, 64% of VDD
     - 1.14, 1.93, 1.70 V
     - -17.7 dBc

The trim bench at tt (``signoff sim signoff/ravtrim.toml trim --corner tt``, extracted core) reads FLAG high at all six probes (codes 8, 5, 11, 2, 14 and 0), at 1.2 V and 27 C and at 1.26 V and -20 C, with the drain at 99 to 121% of VDD at turn-on. The procedure returns no code and keeps the reset code, where the stage gives 8.44 dBm at 36.3% PAE from 19.2 mW at 27 C, and 9.31 dBm at 38.6% PAE with the switch node at 1.13 V, the cascode at 1.91 V and the off trim switches at 1.69 V at -20 C. The model agrees with the transistors on PAE within 0.71 points at 27 C and 0.43 points at -20 C. The point at 1.26 V and 85 C of that run is not recorded here. The model's loss breakdown at code 0 at tt puts 2.53 mW of the 14.66 mW feed power in the cascode, 2.34 mW in the switch and 2.45 mW in the discharge of the drain at turn-on (model bench, tt, extracted core).

Cause: the charge budget of the stack at the carrier. Below the knee the per-finger stack holds about 1.7 pC with the landed bias and 2.2 pC with the new bias and shunt (stack_qv bench, tt, extracted core), and a network that removes that charge before turn-on must swing the drain near 4.9 V at ff and 1.26 V, which puts the cascode over 3.6 V whatever CASG the switch-node row allows. Networks with a smaller swing keep the stress rows with room to spare, but they leave the drain at 24% of VDD or more at turn-on and have no FLAG-low code. The hard-switched stage, with CASG high enough that the cascode no longer limits the on-phase current, reaches 30% PAE at every corner but 8.5 dBm only at ff and 10 dBm nowhere.

Fix: none for pout_tt, pout, von, function_tt and function, which stay unmet. No row is eased and no stress row is traded for power.

Code row on the per-finger stage
--------------------------------

The procedure's code must lie within one LSB of the model's best-PAE code at every corner. The first attempt, on the stage of the third search, missed by 15 LSB at tt and 14 LSB at ff, with no code at ss, because PAE rose across the whole bank while the FLAG-low window lay at its bottom (trim bench, sign-off run of commit 2de478b, extracted core). The second and third attempts ran on the stack of the fourth stage search.

The second attempt is the hard-switched stage that the search chose. With the tank at loaded Q 1.2, the procedure read FLAG high at every probe (codes 8, 5, 11, 2, 14 and 0) and returned no code, so code_error_lsb printed no figure (trim bench, tt, extracted core). With the chosen tank at loaded Q 0.4, the model's sweep at 1.2 V gives PAE from 37.23% at code 0 down to 36.58% at code 15, with the drain at 99 to 117% of VDD at turn-on and no FLAG-low code, and its best-PAE code is 0 at every supply from 0.3 to 1.26 V (model bench, tt, extracted core, ``signoff sim signoff/ravtrim.toml model --corner tt``). At the reset code it reads 36.97% against 36.26% on the whole bench. More shunt only adds to the charge that the switch discharges at turn-on, so the best-PAE code sits at the bottom of the bank.

The third attempt is the search's nearest-to-ZVS point, whose 16 codes were run on transistors at every corner (Recorded runs, Stage search, Finalist 1). Its best-PAE codes are 3 at tt, 15 at ss and 0 at ff, and no code reads under the trip at any corner for any trip from 7 to 11% of VDD, so the procedure returns no code there either (stage search, schematic).

Cause: within the stress rows no point of the stack brings the drain under the trip at any code (entry Fourth stage search on the per-finger cascode), so the procedure has no window to return a code from, and the row cannot be met. Where the best-PAE code is known it lies at the bottom of the bank, where the preferred window of the operating-point rule would start, so a stage with a window at the bottom of the bank would meet the row.

Fix: none. The row stays unmet after three recorded attempts.

Search bench without the ZVS divider
------------------------------------

The first whole-circuit run at the chosen point read the drain at 8.0% of VDD at code 0 and 10.9% at code 2, where the stage search had put code 0 to 3 under 7% (trim bench, tt).

Cause: the search's bench has no ZVS divider, which adds 39 fF at the drain (divider bench, tt), three codes of the bank.

Fix: the fixed shunt was cut by the divider's 39 fF to 0.24 pF. The whole circuit then read 5.5% at code 0 with FLAG low and 6.3% at code 1 with FLAG high, so only code 0 read low and no code qualified (trim bench, tt). A further 20 fF off the fixed shunt, to 0.22 pF, moved code 0 to 5.9% and put codes 0 to 2 under the trip. The search's bench still leaves the divider out, and its record says so.

Sense trips low on the real drain waveform
------------------------------------------

On the whole circuit at tt the held difference reads 2 to 4% of VDD above the drain at turn-on, and it still falls by about 1% of VDD a strobe at the end of the 24 ns run (trim bench, tt, codes 0, 2 and 5 with the 0.24 pF shunt). FLAG therefore turns high between 6.8 and 7.3% of VDD (sweep bench, tt), while the slow ramp of the threshold bench gives 10.7%.

Cause: C1 (75 fF) with the hold side loads DIV, whose source is 9.2 kohm and 230 fF, so each track takes charge from DIV that the divider restores over about 3.5 ns. The sample then depends on the hump before it and settles over many periods, and the threshold bench, whose drain has no hump, cannot show it.

Fix: open, listed as divider_ratio and sampler_hold. A stiffer divider costs drain load and power, and a smaller C1 breaks the rule that C1 be at least C2 plus the comparator's input.

Predriver skewed for the chosen duty
------------------------------------

The driver tuned for the first search point gave GATE 54.1% duty at the switch threshold at tt (driver bench), where the chosen point needs about 50.3%.

Cause: the chosen point was searched with a 0.45 duty at VIN_LAST, against 0.48 before.

Fix: the predriver was skewed pmos-heavy (24 um NMOS, 42 um PMOS), which gives 50.7% at tt, 49.3% at ss and 50.4% at ff with GATE edges of 39.6 and 34.4 ps at tt (driver bench). The timing replica's predriver copy was narrowed from 8.6 to 7.2 um to follow, which keeps the replica skew within -3.7 to 2.5 ps at every corner and both temperature ends (replica bench).

Plate resistors loaded the small trim bits
------------------------------------------

The first drawn bank stepped 8.1 fF a code on average, but the steps were far from binary: code 7 to 8 stepped about three times the average and the worst step missed by 1.8 LSB (bank_step bench, tt, extracted). The schematic gave 2.1 LSB at every corner, so the drawing was not the cause.

Cause: each plate took its bias through a 200 kohm rppd, 384 um long. The kit's model puts about 18 fF of body capacitance at each end of such a resistor, about 36 fF on every plate, the same on bit 0 as on bit 3. An off bit is its units in series with that load, so the small bits lost most of their step and the code-0 capacitance rose to 57 fF.

Fix: each plate takes its bias through about 50 kohm of rhigh (0.5 um by 18 um), still ten times a unit's reactance at the carrier, and the unit shrinks from 2.9 to 2.5 um so that the bottom codes still step by about 8 fF. The bank then steps 8.1 fF at tt with a worst error of 0.23 LSB, 0.22 LSB at ss and 0.25 LSB at ff (bank_step bench, extracted), and the code-0 capacitance falls to 38 fF with its wiring.

Extracted cascode holds more charge than the schematic device
-------------------------------------------------------------

With the drawn stack extracted, the whole circuit at tt read the drain at 12.8% of VDD at code 0 and FLAG high at every code, where the schematic had read 6% (whole bench, tt, shunt scan).

Cause: the stack with the switch off and the drain at 0.1 V reads 2.89 pF at the carrier extracted, against 1.25 pF on the schematic (small-signal bench at 2.5 GHz, tt). The extraction lists the cascode as 144 one-finger devices, and the schematic as one device of 144 fingers. At 100 MHz the kit's model gives both about 2.4 pF, but at 2.5 GHz it gives the 144-finger device only 0.92 pF, while the one-finger devices keep 2.35 pF. The cause inside the model was not traced. Every schematic run and the stage search therefore saw well under half of the cascode's channel charge below the knee at the carrier. Above the knee the drawn straps add about 65 fF at the drain (71 fF from DRAIN to the switch node, 33 fF to CASG and 30 fF to VSS, extracted).

Fix: the fixed shunt was set again on the whole circuit with the core extracted, over 0 to 0.22 pF (Recorded runs, Shunt scan on the extracted core). At 0.12 pF the drain at turn-on bottoms out at 9.4% of VDD at code 0 and FLAG reads low at codes 0 to 3. No shunt brings it lower, because the extra charge below the knee cannot be removed before turn-on at this drive. The stage search was not run again on the extracted stack.

Kit's hv card gives every instance 35 ohm of gate resistance
-------------------------------------------------------------

Written as one instance of 144 fingers, the 864 um cascode shows 0.87 pF at its gate at 2.5 GHz against 1.74 pF at 100 MHz, with the switch off and the drain at 0.1 V, and the stack shows 1.15 pF at the drain against 2.50 pF (stack_cgg deck, tt, schematic). The extracted stack, whose cascode is 144 one-finger devices, keeps 1.75 pF at the gate and 2.61 pF at the drain at the carrier (stack_match bench, tt, extracted). This is the cause that the entry Extracted cascode holds more charge than the schematic device left untraced.

Cause: the kit's standard sg13_hv_nmos card (rfmode=0) sets rgo to 35 ohm, and the PSP model adds NF times RGO per finger and divides by NF, so every instance carries 35 ohm of gate resistance whatever its ng. For 144 fingers in one instance that is 35 ohm against about 1.9 pF, a corner near 2.4 GHz, while 144 one-finger instances carry 0.24 ohm in all. The standard lv card has no such term, but its fringe capacitance (cfrw) scales as 1/ng, so 48 one-finger switch devices read 0.39 pF at the gate with the switch on, against 0.31 pF for one 48-finger instance and 0.32 pF extracted.

Fix: the schematic writes the cascode as 144 one-finger instances with the drawn shared-diffusion area and perimeter, and keeps the switch as one 48-finger instance. The schematic and the extracted stack then agree within 8.7% at tt, 9.2% at ss and 8.3% at ff at 2.5 GHz with the landed bias, and within 8.9% at worst with the bias of the fourth stage search, worst on the cascode gate each time, and within 2.2% on the charge below the knee (Recorded runs, Schematic stack against the extraction). The stack_match row of the pa_stage configuration holds the two to 10% at every corner.

Divider bench does not converge at ss and -20 C
-----------------------------------------------

At the slow and cold crossing (ss devices, wcs passives, 1.14 V, -20 C) the divider bench stops at its operating point, and ngspice reports NaN at every node of its AC copy. Every other block bench runs there.

Cause: not found. The copy that holds the sampler with S1 tracking and S2 off fails, and the same copy without the sampler solves. More Newton iterations, a smaller gmin, a lower rshunt and a nodeset on the hold nodes did not help.

Fix: open, listed in signoff/pending as crossing_divider.

Cascode over 3.6 V at ff on the extracted core
----------------------------------------------

With the core extracted and the 0.12 pF shunt, the first sign-off run of the trim bench put the cascode's peak at 3.63 V at ff, 1.26 V and -20 C, against 3.6 V. The procedure had returned code 0 there with the drain at 0.5% of VDD at turn-on. The peak falls in the first carrier cycle after the drive starts (1.3 ns); in steady state it is 3.58 V.

Cause: at ff the sense trips near 1% of VDD, so the procedure keeps the smallest code, where the drain swings highest. The cascode's gate, set by the replica drop in cascode_bias, sat high enough that the cascode held the drain's full swing less a small switch-node share.

Attempts (whole bench at code 0, ff, 1.26 V, -20 C, extracted core, with the replica drop's length edited in a copy): raising the gate makes it worse (3.70 V at 36 um, 3.72 V at 42 um). Lowering it helps: 3.54 V at 28 um, 3.42 V at 26 um and 3.13 V at 22 um. Each step down costs the window at tt, because the switch node then rises further before turn-on: at 26 um FLAG reads high at codes 0 to 3 at tt (drain near 15% of VDD), and at 28 um only code 0 reads low (12.2% of VDD, -0.67 dBm, 5.4% PAE).

Fix: the replica drop is 28 um, because the stress rows come before the trim window. The sign-off run on the extracted core then gives the cascode 3.52 V at ff, 1.26 V and -20 C (trimmed code 1), 3.14 V at tt and 2.91 V at ff and 85 C, and the switch node at most 0.95 V. At tt the procedure returns code 0 with the drain at 12.2% of VDD at turn-on, where FLAG reads low at codes 0 and 1 (von, pending).

Model with the stack as one drain charge
----------------------------------------

The first model held the stack as one nonlinear charge at the drain, read with the switch node free to follow (small-signal capacitance from -0.5 to 4 V, switch off), beside the stack's DC current against drain and gate. At tt on the extracted core it gave 1.35 dBm and 11.2% PAE at code 0 with the drain at -7.7% of VDD at turn-on, where the transistors give -0.67 dBm, 5.4% PAE and 12.2% (model against a whole-bench run at codes 0 and 15 on the same netlists). It took 7.4 mW from the feed against 11.0 mW.

Cause: below the knee the switch node lags the drain by tens of picoseconds, because the cascode in reverse conduction is a resistance of tens of ohms against about 1.2 pF on the switch node. The switch node therefore stands at 0.4 to 0.5 V when the switch turns on, and its charge is dumped into the switch. A charge that follows the drain at once cannot show that.

Fix: the model keeps the switch node as a state of its own, with the cascode's current against drain and switch node, the switch's current against switch node and gate, and a capacitance at each node. At code 0 at tt it then gives -0.02 dBm, 6.59% PAE and 7.3% of VDD at turn-on, against -0.67 dBm, 5.36% and 12.2% on the transistors (trim bench at tt on the extracted core), so model_pae reads 1.23 points. The drain at turn-on still reads about 5% of VDD low.

Negative stack capacitance on the schematic
-------------------------------------------

The model's first block run on the schematic stack printed a negative drain capacitance of up to -16 pF below 0.4 V, and the model stopped there.

Cause: the capacitance run held the switch node at 0.5 V at every drain level, so below 0.5 V the cascode carried DC current in reverse. The schematic device reads the phase of that conduction at 100 MHz as a negative capacitance. The extracted stack, whose fingers are separate devices, did not show it.

Fix: the switch node is held at the drain's level up to 0.5 V (and the drain at the switch node's level in the switch-node run), so no DC current flows in the cascode while the capacitance is read. Both the schematic and the extracted stack then read 1.0 to 1.1 pF at the drain below the knee.

Trim-mode runs decide before the hold settles
---------------------------------------------

The trim bench trims in trim mode at 27 C on runs of 15.1 ns, which hold four strobes after the carrier has settled, and decides on the last. On the present sense the procedure then finds no code at tt and at ff (trim bench, ``signoff sim`` at tt and ff, extracted core). At tt FLAG reads low at code 0 alone and high at code 1, where the 24 ns runs of the earlier trim bench read low at codes 0 and 1. At ff every probe reads high, code 0 included, with the drain at 5.5% of VDD at turn-on.

Cause: the held difference HOLDP - HOLDN starts near 210 mV and is still falling when the last strobe is decided. At tt it moves by about 7 mV at DIV (about 2.5% of VDD at the drain) between the last two strobes (1.4 mV before the decided strobe at code 2, 0.2 mV at code 1 and -0.9 mV at code 0), and at ff it still stands at 3.6 mV at code 0. This is the drift of the hold nodes (Design review, finding 36), which a longer run does not cure either, because the hold still moves by about 3 mV a strobe at 24 ns.

Fix: open. The sense is rebuilt with a follower between the two hold capacitors, so that the held difference settles within a strobe or two. The trim bench prints the largest step of the held difference between the last two strobes of its trim-mode runs (hold_step_mv) and each run's held differences, so the run length can be checked against the rebuilt sense. The run length is set by one constant (the settling time in ravtrim.whole).
Buffered sense: follower levels against the comparator's input range
--------------------------------------------------------------------

The design places one lv follower between each divider and S1, and one follower between C1 and C2. Worked through at ss, no pair of single followers fits the 1.14 V supply.

Cause: a PMOS follower lifts DIV (about 30 mV at turn-on) to 0.6 to 0.7 V, where an NMOS S1 with its gate at 1.14 V has under 0.2 V of overdrive and opens well ahead of SAMPLE's midpoint. An NMOS follower needs its input near 0.9 V to leave its sink any headroom, and a second NMOS follower from C1 would then put C2 below ground. A PMOS follower from C1 puts C2 near 0.9 V, and the comparator's PMOS pair decides 1 mV in 1.06 ns at a 0.5 V common mode and 1.36 ns at 0.6 V at ss (strongarm_hold bench with the hold common mode moved, ss, schematic), against 1 ns.

Fix: the divider's bottom unit returns to VDD, so DIV rests at 0.75 VDD plus a quarter of the drain, and an NMOS follower sets the buffered DIV near 0.2 V, where S1 conducts well and opens near SAMPLE's midpoint. REF is built the same way from its VDD/10 tap. C1 is copied through a PMOS follower and then an NMOS follower, which bring C2 back near 0.3 V, and the comparator's tail is widened from 4 to 6 um for that common mode. The cost is gain: about 0.43 from DIV to the held difference (sampler bench, tt, schematic), so the comparator's offset counts about 2.3 times at DIV.

Buffered sense: held error on a class-E drain
---------------------------------------------

This is the second attempt on sampler_hold, divider_sampled and divider_ratio, after the unbuffered sampler of the entries above. On the sampler bench, with the real driver chain, extracted driver_last and replica and a class-E drain at VDD/10 at turn-on, the held difference referred to the drain through the path gain is 2.2% of VDD off at tt, 23.6% at ss and 7.0% at ff, against 2% (sampler bench, schematic sense). With bench clocks the same error is 11.7%, 2.0% and 14.0% (divider bench, schematic). On the threshold bench, whose class-E drain steps its turn-on level by 0.4% of VDD from strobe to strobe, FLAG turns high at 12.2% of VDD at tt and 18.2% at ff, and at ss it is already high at 3.6%, the bottom of the staircase (threshold bench, schematic sense on the extracted driver_last). HOLDP settles within 0.02 mV by the first strobe after 15 ns at every corner once S2's gate stack was widened (next entry), and the held difference before each strobe stops moving after the second strobe (sampler and threshold benches print it).

Cause: DIV itself is wrong at turn-on before any switch acts. At turn-on DIV sits 11.5% of VDD (tt), 14.4% (ss) and 7.6% (ff) under REF, referred to the drain (sampler bench). The follower's gate is part of the divider's bottom capacitance, and it is not a fixed load: the follower runs into triode at the top of the hump, where DIV reaches about 2 V, and its sink leaves saturation at the bottom, so the gate capacitance that the divider sees changes over the hump and from corner to corner. The small-signal ratio into the gate is 0.274 at the carrier against 0.25 at DC at tt, 0.282 at ss and 0.266 at ff (divider bench). Each 1% of ratio error moves the held level by about 0.9% of VDD, because the hump's mean stands about 1.1 V above the turn-on level. On top of that the follower pulls down only through its sink, and the hump ends with a fast fall, so the DIV buffer lags the REF buffer at the sampling instant by an amount that grows at ss. The divider's bottom capacitor is set on the held error at tt, so tt is nearly balanced while ss and ff are not.

Seven mismatch samples of the threshold bench at tt trip between 4.2 and 14.6% of VDD, a mean of 9.7% and a sigma of 3.3% against 1% (threshold bench, schematic sense, samples 10001 to 10004 and 70001 to 70003). The gain of about 0.45 from DIV to the hold nodes multiplies the comparator's offset at DIV, and the two buffers and four followers add their own. The 30-sample run was not made.

Fix: open. A follower whose gate loads the divider by well under 1 fF of variation, or a buffer with a linear input range of the whole 1.1 V hump, is needed. Neither fits an lv follower on the 1.14 V supply. Two lines that were tried on block benches did worse: an NMOS follower with a 160 um sink (gain 0.55 to 0.65 at the carrier, sink in triode) and a PMOS follower ahead of the NMOS one (the PMOS current source at 1.0 V left too little headroom, DC gain 0.19 to 0.38).

S2 never copied at ss behind the followers
------------------------------------------

At ss the held difference crept by 1 to 2 mV a strobe over the whole run and HOLDP missed its final value by 1.34 mV after 15 ns (sampler bench, ss).

Cause: S2's source now sits at the follower output, near 0.25 V, and the NOR's 4 um PMOS stack brought S2's gate only to a fraction of the supply within the on phase at ss, so S2 barely conducted.

Fix: 12 um devices in the NOR's PMOS stack. HOLDP then comes within 0.02 mV of its final value at ss (sampler bench, ss).

Replica skew against a 2 ps row
-------------------------------

The replica was retuned to the extracted driver_last with the two 15.6 um S1 gates, and its rows tightened from 5 to 2 ps. The first output stage (5 um PMOS, 10 um NMOS) brought SAMPLE to only 81 to 84% of VDD at ss (replica bench, ss), with the skew at -6.4 ps.

Cause: the output stage was sized for the 7.8 um S1 of the unbuffered sampler, and the stage before it let SAMPLE rise late in the short off phase at ss.

Fix: a 14 um PMOS and 15 um NMOS output stage, a 6 um RGATE pull-down and a 4.4 um RIN pull-up. SAMPLE then reaches at least 106% of VDD (overshoot) at every corner. The predriver copy's NMOS moves the ss end about 1.8 ps a micron and the ff end about 1.0 ps, so it cannot centre both. At 13.2 um the skew spans 0.6 ps (ss, -20 C) to 4.4 ps (ff, 85 C), with tt at 2.7 and 4.1 ps (replica bench, extracted driver_last). At the committed 14.8 um, with S2's wider gate stack on SAMPLE, it spans -1.61 ps (ss, -20 C) to 3.18 ps (ff, 85 C), with tt at 1.24 and 2.51 ps, so replica_skew misses at tt and ff at 85 C. The fix is open: a second knob that moves the ff end more than the ss end is needed.

Third attempt: a replica that reads its own threshold on a ramp. SAMPLE falls when the output NMOS (40 um) sees its gate cross its own threshold on a slow ramp, as the switch does on GATE. The gate ramp takes about 50 ps from 10 to 90% at tt, from a 16 um PMOS into the 40 um gate and an 18 fF MIM capacitor, and the output PMOS has a gate drive of its own that rises first, so no crowbar current pulls the crossing towards mid-rail. A threshold read on a ramp moves the fall later at ss and earlier at ff, which is the second knob that the entry above asks for. The predriver copy grows to a 25 um NMOS, which wins back the ramp's delay, and an 8.8 um PMOS, which lets SAMPLE settle in the short off phase at ss. Single knobs on the committed chain did not do it: an output NMOS of 0.2 um length moved the ff end later more than the ss end, and a narrower output PMOS or gate pull-down moved the ss end earlier.

On the replica bench with the cascode gate at 2.9 V (extracted driver_last, 1 ps steps), this replica holds the skew within -1.24 ps (ss, -20 C) and 0.63 ps (ff, 85 C), with tt at 0.04 ps (-20 C) and 0.49 ps (85 C), and SAMPLE high at 106.5 to 110.0% of VDD. Three mismatch samples at tt, run by hand, give -0.68, 0.62 and 0.30 ps. The sampler's held error improves to 1.94% of VDD at tt, 20.5% at ss and 5.6% at ff, and sampler_s2_gap falls to 23.6, 33.7 and 17.7 ps against its 10 ps floor (sampler bench). The GATE edges and duty still hold (driver bench, tt, ss and ff).

The replica then switches about twice the capacitance, and the driver bench draws 5.35 mW at tt, 4.62 mW at ss and 6.15 mW at ff, against 4.67, 4.03 and 5.35 mW. At ss the trim bench's transmission run delivers 4.54 mW with 14.86 mW of supply power at 30.39% PAE (sign-off run, extracted core), so 0.59 mW more in the driver takes PAE to about 29.2%, under the 30% of the pae row. The ramp replica is therefore not committed: a spec row that is met is not given up for a project row. replica_skew and replica_skew_mismatch stay open after three attempts. The fix that remains is the same ramp at the committed replica's power, which needs the output stage and its ramp capacitor scaled to the S1 and S2 gates alone.

Sense power at ff
-----------------

The sense with its buffers draws 7.68 mW at tt and 5.16 mW at ss in trim mode, but 11.2 mW at ff, against 8 mW (sense_power bench, schematic). In transmission the bias rail with the idle sense takes 0.35, 0.29 and 0.40 mW, within 0.5 mW. About 0.25 mW of that idle figure is the sampler's S1 dummy inverter and S2 gate, which still toggle with SAMPLE and VIN_LAST.

Cause: each buffer's sink is mirrored from an rppd fed from the enable, so its current rises with VDD, with the low sheet resistance of the bcs corner and with the lower threshold at ff.

Fix: open. A reference current that holds over the corners, or a smaller sink at the cost of the buffer's output resistance, is needed. The idle figure can also drop by holding S2's gate low while SENSE_EN is low.

Second attempt: each zvs_buffer and the sampler now take their current from a beta multiplier of their own, built from lv devices and an rppd. The NMOS pair (eight to one) runs in weak inversion near 6 uA, so its current goes roughly as T/R, and the hot, high-sheet ss corner and the cold, low-sheet ff corner land near tt. A start-up pulls the loop's PMOS gate down only while the loop is dead, and with SENSE_EN low every gate of the bias is held off. Each buffer copies ten loop units into a 1.5 um diode at the sink's density, so the sink carries 2.62, 2.54 and 2.68 mA at 0.4 V at tt, ss and ff (operating point of one buffer, schematic), where the rppd feed gave a sink that followed VDD and threshold. Each sampler follower carries about 75 uA. The bias settles within about 1 us after a step on SENSE_EN. The figures below are from the schematic sense, with the sign-off figures of the rppd bias in brackets.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - tt
     - ss
     - ff
   * - sense_power_trim (sense_power)
     - 6.53 mW (7.68)
     - 5.17 mW (5.16)
     - 7.74 mW (11.18)
   * - idle_power_transmission (sense_power)
     - 0.335 mW (0.334)
     - 0.287 mW (0.285)
     - 0.390 mW (0.389)
   * - sampler_hold (sampler)
     - 0.48% of VDD (2.34)
     - 18.3% (23.2)
     - 0.36% (7.04)
   * - sampler_settle (sampler)
     - 0.014 mV (0.000)
     - 0.065 mV (0.019)
     - 0.003 mV (0.000)
   * - sampler_s2_gap (sampler)
     - 33.5 ps (33.5)
     - 48.0 ps (47.9)
     - 24.6 ps (24.6)
   * - divider_sampled (divider)
     - 7.97% of VDD (11.70)
     - 3.54% (1.96)
     - 7.12% (14.04)
   * - divider_ratio (divider)
     - 10.4% (9.7)
     - 11.6% (12.7)
     - 9.6% (6.3)
   * - divider_load (divider)
     - 29.3 fF (29.3)
     - 31.8 fF (31.7)
     - 26.7 fF (26.9)
   * - threshold (threshold)
     - 9.42% of VDD (12.62)
     - not run
     - 12.60% (18.60)

The comparator is unchanged, and the strongarm_hold rows read as before (decisions 521 and 632 ps at tt, 757 and 908 ps at ss, 371 and 449 ps at ff, FLAG low after the bench's 0.5 ns supply ramp and held high at every corner). sense_power_trim is met with 0.26 mW to spare at ff. sampler_hold is met at tt and ff but not at ss. The threshold bench, whose stage switches a 60 ohm resistive feed, reads its trip inside the row at tt but not at ff; on the whole macro FLAG reads high below a tenth of VDD at tt, so the threshold row is unmet at every corner (Threshold bench on a resistive feed, below). divider_sampled, which runs the sense on ideal clocks, improves at tt and ff but now misses at ss, where it read 1.96% before.

The held error at ss falls as either current rises, but no current within the ff budget brings it to 2%. At ss, three times the rppd sink gave 13.4% of VDD, and the followers at 160 uA against 60 uA took it from 22.9 to 14.6% (sampler bench, ss, schematic sense, before this change was sized). At ss S1 opens about 8 ps before the switch turns on, while the buffered DIV is still falling and C1 still lags it. The tt figure moves by about 1% of VDD for each 5% of sink current, so the sink is set near the current at which tt balances and ff stays under 8 mW.

Each buffer has its own reference, so the spread of XMR and of the loop now adds to the offset between DIV and REF. Over 30 mismatch seeds at tt the DC difference between two buffers on the same input has a sigma of 3.76 mV, against 2.50 mV with the rppd feed (DC operating point, schematic). A 3 um diode brings it to about 3.1 mV for another 0.14 mW at ff. In the sign-off run of commit 282fac5 the offset row reads 9.71 mV sigma over 30 samples, against 11.65 mV on the rppd bias with the slow-ramp offset bench, and the threshold bench trips at 9.23% of VDD at tt and 12.65% at ff, and is already high at 3.6% at ss and in three of its 30 samples. The bench's tt figure does not hold on the whole macro (Threshold bench on a resistive feed, below).


Offset over mismatch grew with the buffered sense
-------------------------------------------------

The locked offset row reads 11.65 mV sigma over 30 samples at tt against 3 mV (offset bench, sign-off run of commit 8565283, schematic sense), where the unbuffered sense gave 1.68 mV. The row was met before the buffers and the followers were added.

Cause: the offset is referred to DIV, and the path from DIV through the NMOS follower, S1, C1 and the two followers onto C2 has a gain of only about 0.43, so the comparator's own offset is multiplied by about 2.3. The four followers add their own threshold mismatch, which no dummy or common-mode arrangement cancels.

Fix: open, listed as offset. A buffer path with a gain near one, or followers sized for matching against the budget of the threshold sigma, is needed.

Threshold bench reads nothing at ss
-----------------------------------

At ss, and in two of the 30 mismatch samples at tt, FLAG is already high at the bottom of the threshold bench's staircase (3.6% of VDD), so the bench prints no threshold and the sign-off run reports the rows as errors (sign-off run of commit 8565283).

Cause: the held error of the buffered sense at ss (sampler_hold, 23.2% of VDD) puts the trip below the staircase.

Fix: open. The staircase is not widened below zero, because the trip is wrong there for the reason above and a wider staircase would only print a wrong figure.

The successive-approximation bench that replaced the two staircases reads its bottom at the same 3.6% of VDD and fails the same way at ss and in sample 5 at tt (threshold bench, commit 0ec82c2).

Replica bench on a fixed cascode gate
-------------------------------------

The replica bench held CASG at a fixed 2.9 V through 1 kohm, where the macro takes it from cascode_bias on the bias rail (about 1.5 V at tt). The higher CASG lets the switch node rise further in the off phase, which loads GATE with more Miller charge, so the bench read the skew 0.18 ps high at tt and 85 C (2.53 against 2.35 ps, replica bench, tt, 85 C, schematic replica on the extracted driver_last and stage).

Fix: the bench biases the cascode from cascode_bias, as the macro does. The replica then spans -1.92 ps (ss, -20 C) to 3.07 ps (ff, 85 C) (replica bench, commit cb391ff).

The skew also depends on the drain level at turn-on, through the gate charge of S1, whose source follows the buffered divider. With the drain at 3.6 to 22% of VDD at turn-on, as on the threshold bench, SAMPLE falls 0.91 ps after GATE at tt and 27 C (threshold bench, tt, 2 ps step, 0.87 ps with 1 ps), while the replica bench's hard-switched drain, about 112% of VDD at turn-on, reads 1.59 ps at the same point. The replica_skew rows are judged on the replica bench, so on the stage's own drain, and the difference near the FLAG threshold is under 1 ps.

Trim switches written with several fingers
------------------------------------------

Bits 2 and 3 of trim_bank are written as one sg13_hv_nmos instance with ng=2 and ng=4, while the extraction lists each finger as a device of its own with its drawn junctions. Against those drawn fingers, bit 3's ng=4 instance has the same on conductance at 2.5 GHz (13.54 against 13.54 mS at tt) but 9.0 against 10.6 fF of off drain capacitance, and 20.7 against 24.4 fF of gate capacitance off and 45.7 against 49.2 fF on (bank_split bench, tt; ss and ff agree within 0.3 fF). The kit's fixed gate resistance per instance plays no part here, because its time constant on a 19 um gate is about 1 ps.

Cause: the card computes the junctions and the gate-edge capacitance of a multi-finger instance with shared diffusions, and the drawn fingers have two more source ends and their own gate edges.

Fix: open for the schematic. Every row of the macro and the bank_step row run the extracted bank, so their figures are not affected. The stage search (``make search``) builds its bank from the schematic and so underestimates bit 3's off residual by about 1.6 fF, a fifth of the 8 fF step. Writing the bank's switches finger by finger with the drawn junctions, as the cascode is, and letting the search write them the same way, removes the difference.

Threshold bench on a resistive feed
-----------------------------------

The threshold bench trips FLAG at 9.23% of VDD at tt, inside the threshold row (sign-off run of commit 282fac5, schematic sense), but on the whole macro at tt FLAG already reads high below a tenth of VDD (the macro as its top level wires it, extracted core, code 8, trim mode, DRAIN forced through 0.1 ohm to the threshold bench's class-E waveform with its turn-on placed where the switch gate rises through the switch threshold; a run outside the committed benches).

Cause: in the threshold bench the stage that loads driver_last switches a 60 ohm resistive feed with no strap resistance, so its switch gate crosses the switch threshold at another instant against SAMPLE's fall than in the macro, where the stage's own drain carries the class-E waveform. The held difference depends on the drain's timing against the switch gate by more than 1% of VDD for each picosecond, and the error comes from the full hump of a zero-voltage-switched drain: the same case reads 10.5% of VDD with the drain held at DC.

Fix: open, under the threshold row. The threshold needs to be judged on the macro's own stage and gate wiring, and the sense's timing against the switch gate needs a margin of several picoseconds over the corners.

FLAG can power up high after a slow supply ramp
-----------------------------------------------

The strongarm_hold bench ramps VDD in 0.5 ns and reads FLAG low at tt, ss and ff (flag_powerup row). With VDD ramped in 1 ms, STROBE low through 50 ohm, SENSE_EN low and the hold nodes ramped with VDD to 0.3 V, the comparator alone comes up with FLAG high at ss (1.14 V, 85 C) and in 3 of 8 mismatch samples at tt, and the whole macro with its rails ramped in 100 us comes up high at ff and 85 C. Ramps of 1 ns to 1 us come up low (runs outside the committed benches).

Cause: the two 1.5 um cap_cmim capacitors that pull q low and qb high at power-up pass only C dV/dt, a few pA on a 1 ms ramp, which is below the latch's leakage and mismatch.

Fix: none in the circuit. The trim procedure reads FLAG only after strobes, so no row is affected, and the datasheet gives FLAG as valid from the first strobe after power-up. A defined state after any ramp needs a reset of the latch, for example from SENSE_EN low.

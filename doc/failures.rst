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

Fix: open, with the stage rework above. vds_switch stays pending.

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

The driver with the replica draws 6.65 mW at tt and 7.72 mW at ff against the plan's 6 and 7 mW (driver bench).

Cause: the last stage needs about 280 um of inverter to drive the 0.61 pF switch gate with edges under 40 ps, so the driver costs about 1.8 times the gate's own CV^2f. About 6 mW needs edges near 45 ps.

Fix: open. The budget is the plan's, not a row of the specification; the PAE row carries the cost.

Sense does not decide high at ss
--------------------------------

At ss FLAG never turns high on the threshold ramp, even with the drain at 17% of VDD at turn-on (threshold bench, ss). FLAG falls at the first strobe and stays low.

Cause: not found yet. The comparator, sampler and divider are a first cut that was still being reworked when this state was taken.

Fix: open, listed as the threshold row.

Comparator offset and threshold spread
--------------------------------------

Over 30 mismatch samples at tt the comparator with its sampler and reference shows a sigma of 5.4 mV (offset bench, 26 samples that toggled), against 3 mV, and the flag threshold at the drain spreads with a sigma of 2.3% of VDD (threshold bench, 26 samples), against 1%. Four samples of each give no toggle inside the ramp.

Cause: not found yet. The input pair alone is sized for about 1.6 mV, so most of the spread comes from elsewhere in the sampler and comparator.

Fix: open, listed as the offset, threshold_mean and threshold_sigma rows.

Divider ratio differs between DC and the carrier
------------------------------------------------

The divider gives 0.250 at DC and 0.2375 to 0.240 from the carrier to the fifth harmonic with C1 switching (divider bench, tt), a 5% mismatch against the 0.5% that the threshold budget allows.

Cause: not found yet.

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

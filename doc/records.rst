Recorded runs
=============

These runs are too long for CI, or are review benches run once. Each was made with ``signoff sim signoff/ravtrim.toml BENCH --corner tt`` on the schematics (the mismatch figures with ``--samples 30``), except the stage search, which ``make search`` makes and records. Every figure is from the schematic. Where a run was not made, the section says so.

Code sweep at tt
----------------

``make sweep`` runs the sweep bench at three corners and five supplies. Only the tt point at 1.2 V was run on this commit (``signoff sim signoff/ravtrim.toml sweep --corner tt``, the whole circuit on the schematic). FLAG reads low at codes 0 to 2, and the procedure's rule on this sweep gives code 1, which the trim bench also returns.

.. list-table::
   :header-rows: 1

   * - Code
     - Output (dBm)
     - PAE (%)
     - Drain at turn-on (% VDD)
     - Switch node at turn-on (% VDD)
     - FLAG
   * - 0
     - -0.845
     - 4.71
     - 5.90
     - 30.48
     - 0
   * - 1
     - -0.849
     - 4.72
     - 6.28
     - 31.04
     - 0
   * - 2
     - -0.840
     - 4.76
     - 6.79
     - 31.72
     - 0
   * - 3
     - -0.844
     - 4.77
     - 7.33
     - 32.15
     - 1
   * - 4
     - -0.815
     - 4.88
     - 8.65
     - 32.78
     - 1
   * - 5
     - -0.820
     - 4.89
     - 9.42
     - 33.06
     - 1
   * - 6
     - -0.817
     - 4.93
     - 10.70
     - 33.32
     - 1
   * - 7
     - -0.824
     - 4.94
     - 11.61
     - 33.50
     - 1
   * - 8
     - -0.794
     - 5.10
     - 15.77
     - 33.44
     - 1
   * - 9
     - -0.803
     - 5.11
     - 16.97
     - 33.52
     - 1
   * - 10
     - -0.807
     - 5.14
     - 19.09
     - 33.54
     - 1
   * - 11
     - -0.817
     - 5.15
     - 20.39
     - 33.61
     - 1
   * - 12
     - -0.818
     - 5.23
     - 24.73
     - 33.59
     - 1
   * - 13
     - -0.830
     - 5.23
     - 26.20
     - 33.70
     - 1
   * - 14
     - -0.841
     - 5.26
     - 28.90
     - 33.85
     - 1
   * - 15
     - -0.853
     - 5.26
     - 30.46
     - 33.99
     - 1

PAE rises with the code by about half a point across the bank, so the best-PAE code is 15, 14 codes above the procedure's. The sense trips between 6.8 and 7.3% of VDD here. The ss and ff points and the four lower supplies were not run.

Review benches at tt
--------------------

Each run below was made with ``signoff sim signoff/ravtrim.toml BENCH --corner tt`` on this commit's schematics, except the 30-sample figures of the offset and threshold benches, which were made on the sense's final circuits before the predriver and replica were retuned to the chosen stage.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
   * - network
     - From a 25 ohm source the feed loses 41.5%, the tank 23.1% and the match 2.2% of the input at 2.5 GHz, and 33.2% reaches the load. The 160 ohm of excess reactance circulates current through every lossy element.
   * - stack_qv
     - 1.69 pC under the 1 V knee and 3.60 pC at 4.5 V, 2.69 pF at 0 V and 0.53 pF at 3 V with the 0.22 pF fixed shunt, CASG 1.285 V.
   * - sampler_timing
     - S1 opens 0.71 ps after switch turn-on on average and 0.75 ps at worst. At the reset code 4 x HOLDP differs from the drain at turn-on by up to 17% of VDD at the strobes after 15 ns, and HOLDP from DIV by up to 44 mV, because the hold is still settling.
   * - strobe_phase
     - At code 1, the procedure's code at tt, FLAG stays low at all eight strobe phases (no change).
   * - parked
     - GATE stays within 23 uV and the feed carries 24 uA, the ZVS divider's DC current, while CLK is parked for 5 ns. From rest, the cascode peaks at 2.42 V, the worst trim switch at 2.05 V and the switch node at 1.02 V.
   * - threshold
     - FLAG turns high at 10.7% of VDD at tt, 11.2% at ss and 10.8% at ff on the 5 to 17% ramp. Over 30 mismatch samples at tt the mean is 10.5% and the sigma 0.72% of VDD.
   * - offset
     - Over 30 mismatch samples at tt every sample toggles, with a sigma of 1.68 mV.
   * - startup
     - CASG settles within 1% in 1.70 us at 28.9 uA from the bias rail, CASG 1.285 V.

Drawn core
----------

pa_stage, trim_bank and driver_last are drawn by one KLayout script each (``make layout``, layout/*.py), which places the kit's PCells one at a time and draws the wiring. Each block has its own configuration of kind analog with one row on the block alone. The figures below come from ``signoff run signoff/CELL.toml`` on this commit, with the rows at tt, ss and ff on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Matching
     - DRC, LVS
     - Row (tt, ss, ff, extracted)
     - Wiring, extracted
   * - pa_stage
     - 3138 um²
     - Four switch rows of 12 fingers alternate with four cascode rows of 36, mirrored, so each switch drain faces its cascode source across a 1.2 um switch-node strap. Metal3 straps over the fingers, Metal4 to TopMetal1 for DRAIN and VSS.
     - 0 errors, match
     - stack_ron 8.75, 11.70 and 6.94 ohm (at most 12)
     - 333 fF
   * - trim_bank
     - 3400 um²
     - 15 units in a common-centroid array about bit 0, in a ring of 20 dummies, each bit's switch and rhigh under its own plate lines, one TopMetal1 plate on DRAIN
     - 0 errors, match
     - bank_step 0.23, 0.22 and 0.25 LSB (at most 0.5), LSB 8.08, 8.78 and 7.29 fF
     - 104 fF
   * - driver_last
     - 141 um²
     - One row of 4 um fingers, mirror-symmetric about the GATE strap on the axis, VIN_LAST contacted at both finger ends with equal runs
     - 0 errors, match
     - driver_last_edge 27.5, 34.6 and 22.2 ps (at most 60)
     - 46 fF

The planted layout fault (tests/faults/pa_stage_missing_via.patch, Via1 left off the cascode source strips) is caught by LVS in the pa_stage configuration.

Wiring resistance
^^^^^^^^^^^^^^^^^

trim_bank and driver_last are simulated in the macro from their extraction with resistance (parasitics "rc"). pa_stage is simulated from its extraction with capacitance only, because its full extraction carries 2,101 resistors on 369 nodes and made one whole-circuit transient take 9 min 45 s, against 2 min 47 s with capacitance only and 45 s on the schematic (whole bench, tt). The stage's wiring resistance is lumped in circuits/ravtrim.spice instead. A DC point of the resistive extraction with the stack on and 50 mV on the drain (stack_ron bench, tt) gives 0.62 ohm in all, split by the mean voltage at the device terminals into 0.19 ohm on the drain strap, 0.20 ohm on the switch node and 0.23 ohm on the source strap. The switch node's share is added to the source side. The gate impedance at the carrier rises by 2.0 ohm in its real part with the GATE wiring, which stands as a series resistor.

Magic extracts the wiring resistance once, from the kit's typical sheet, contact and via resistances (9 ohm a via and 17 ohm a contact), so the ss and ff rows see the typical wiring. The kit's high-resistance figures are 20 and 22 ohm, which would put the stack's wiring near 1 ohm at ss (hand estimate, not run) against the 0.3 ohm left under the stack_ron limit there. About 0.15 ohm of the 0.62 ohm comes from contacts inside the PCells, which the device model may partly hold already.

Shunt scan on the extracted core
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The fixed shunt was set on the whole circuit with pa_stage, trim_bank and driver_last extracted (``signoff sim`` of the whole bench at tt, with the shunt's size edited in a copy of the stage's extracted netlist). The drain (von) and switch node at turn-on are in % of VDD.

.. list-table::
   :header-rows: 1

   * - Shunt
     - Code
     - Output power
     - PAE
     - von
     - Switch node
     - FLAG
   * - none
     - 0, 4, 8, 12, 15
     - -1.00 to -0.42 dBm
     - 4.4 to 5.6%
     - 14.6, 13.6, 13.2, 13.0, 13.0
     - 15 to 17
     - low to code 12
   * - 6 um, 55 fF
     - 0, 4, 8, 12, 15
     - -0.61 to -0.18 dBm
     - 5.1 to 6.5%
     - 11.2, 11.1, 11.7, 12.5, 13.3
     - 13 to 20
     - low to code 8
   * - 8 um, 98 fF
     - 0, 2
     - -0.35, -0.28 dBm
     - 5.8, 6.0%
     - 9.7, 10.1
     - 13, 14
     - low, low
   * - 9 um, 124 fF
     - 0, 1, 2, 3, 4
     - -0.22 to -0.12 dBm
     - 6.2 to 6.6%
     - 9.4, 9.7, 10.1, 10.4, 10.9
     - 13 to 16
     - low to code 3
   * - 10 um, 153 fF
     - 0, 1, 2
     - -0.10 to -0.06 dBm
     - 6.6 to 6.8%
     - 9.7, 10.2, 10.7
     - 15 to 16
     - low at code 0 only
   * - 12.14 um, 223 fF
     - 0, 4, 8, 12, 15
     - 0.06 to 0.10 dBm
     - 7.7 to 8.4%
     - 12.8, 15.9, 19.9, 25.0, 29.4
     - 22 to 43
     - high at every code

The drain at turn-on never falls under 9.4% of VDD. The 9 um shunt (0.12 pF) is kept, because it gives the widest FLAG-low window that starts at code 0. Note that FLAG reads low with the drain at up to 13% of VDD at the smaller shunts, so the sense trips above the 10% of the threshold bench on this waveform.

Crossings
---------

Each block's shortest bench ran once at four crossing corners outside CI (signoff/crossings/corners.toml): ss_cold (ss devices, wcs passives, 1.14 V, -20 C), ff_hot_low (ff devices, bcs passives, 1.14 V, 85 C), ss_bcs (ss devices, bcs passives, 1.14 V, 85 C) and ff_wcs (ff devices, wcs passives, 1.26 V, -20 C). The block benches of the macro ran with ``signoff sim signoff/crossings/ravtrim_crossings.toml BENCH --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0`` on the schematics, before the drawn core and before the cascode bias's replica drop was shortened from 30 to 28 um (the startup bench is the only one of them that holds that resistor). The drawn blocks' rows ran the same way through signoff/crossings/pa_stage_crossings.toml, trim_bank_crossings.toml and driver_last_crossings.toml on the extracted netlists. The offset bench ran without its samples, so it gives the nominal offset only. The whole circuit and the trim bench were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures over the four crossings
     - Result
   * - startup
     - cascode bias settles in 1.43 to 2.04 us
     - met (at most 5 us)
   * - replica
     - skew at most 3.07 ps in magnitude
     - met
   * - driver
     - GATE rise at most 48.4 ps, duty 48.6 to 50.4%
     - met
   * - level_shift
     - every bit switches both ways
     - met
   * - sampler
     - S2 gap at least 62 ps, settle at most 0.88 mV; held difference 8.2 to 10.5% of VDD from the drain at turn-on less VDD/10
     - gap and settle met; sampler_hold missed, as at tt, ss and ff
   * - strongarm
     - decides within 907 ps, powers up and holds
     - met
   * - offset
     - nominal offset -0.19 to 2.04 mV, no samples
     - printed
   * - divider
     - ss_cold: no operating point (doc/failures.rst, Divider bench does not converge at ss and -20 C); ff_hot_low, ss_bcs and ff_wcs: carrier ratio 30.6 to 32.4% under its DC ratio, 35.7 to 42.8 fF at the drain
     - fails to run at ss_cold; divider_load missed at ff_wcs (42.8 fF against 40); divider_ratio missed as at every corner
   * - stack_ron (pa_stage, extracted)
     - 6.94 to 11.70 ohm
     - met (at most 12)
   * - bank_step (trim_bank, extracted)
     - at most 0.249 LSB
     - met (at most 0.5)
   * - driver_last_edge (driver_last, extracted)
     - 22.2 to 34.6 ps
     - met (at most 60)

The divider at ss_cold stays open in signoff/pending as crossing_divider. The divider_load and divider_ratio misses stand under their rows there. No block was mended for the crossings.

.. search table start

Stage search
------------

This section is generated by ``make search`` (ravtrim/search.py on benches/search_stage.sp) and is rewritten on every run. Every figure is from the schematic, on transistors, with the stage, the real cascode_bias on VBIAS, the trim bank at its code with its gates driven to 0 or VBIAS through 10 kohm, driver_last scaled with the switch and driven by a 30 ps pulse through the predriver's resistance, and the Q 15 network. The chain and replica are not simulated at each point: their power is added in proportion to driver_last's, from one calibration run of the real chain at each corner, and the clock input power is taken from the same run. Every run starts at rest with GATE low and holds one stretched off phase. The duty in the tables (Duty in) is that of the pulse at VIN_LAST at mid-rail. GATE's duty at the switch threshold runs about 5 points higher and is listed for the finalists, which must hold it inside the driver's 46 to 54%.

The search ran 144 points and 1015 transients of 24 ns, 88 minutes of ngspice time on one thread each, spread over five workers. Every run is listed in build/search/points.csv.

Replica drop
^^^^^^^^^^^^

The reference point (384 um switch, 576 um cascode, 40 ohm, code 8) was run at 1.26 V at both temperature ends of every corner with each replica width and drop resistor length. The worst peaks over the six runs are listed.

.. list-table::
   :header-rows: 1

   * - Replica (um)
     - Drop (um)
     - CASG at tt, 1.26 V (V)
     - Switch node (V)
     - Cascode (V)
     - Off trim switch (V)
   * - 8
     - 27
     - 1.233
     - 1.037
     - 1.94
     - 1.84
   * - 8
     - 30
     - 1.273
     - 1.066
     - 2.06
     - 1.98
   * - 8
     - 33
     - 1.312
     - 1.125
     - 2.17
     - 2.11
   * - 8
     - 36
     - 1.349
     - 1.213
     - 2.27
     - 2.23
   * - 8
     - 39
     - 1.385
     - 1.294
     - 2.36
     - 2.33
   * - 8
     - 42
     - 1.419
     - 1.369
     - 2.43
     - 2.42
   * - 40
     - 34
     - 1.247
     - 1.052
     - 2.01
     - 1.93
   * - 40
     - 42
     - 1.347
     - 1.234
     - 2.29
     - 2.25
   * - 40
     - 50
     - 1.437
     - 1.430
     - 2.47
     - 2.49

Best points at tt
^^^^^^^^^^^^^^^^^

Each point was run at codes 0, 3, 6, 9, 12, 15 at tt with a 25 fF unit. Points whose switch node peaks above 1.05 V at tt rank behind the rest, because the peak at ff and -20 C runs 0.2 to 0.45 V higher. Then points with a code under 10% of VDD at turn-on rank by PAE, and the rest by their lowest drain at turn-on. The code shown is the best one by the same rule.

.. list-table::
   :header-rows: 1

   * - Switch (um)
     - Cascode (um)
     - Replica (um)
     - Drop (um)
     - Duty in
     - R (ohm)
     - X (ohm)
     - Tank Q
     - Feed (nH)
     - Fixed (fF)
     - LSB (fF)
     - Code
     - Output (dBm)
     - PAE (%)
     - Drain at turn-on (% VDD)
     - Switch node at turn-on (% VDD)
     - Switch node peak (V)
   * - 192
     - 864
     - 8
     - 30
     - 0.45
     - 25
     - 160
     - 1.2
     - 4.0
     - 300
     - 25.0
     - 0
     - -0.66
     - 5.5
     - 6.6
     - 31.8
     - 1.035
   * - 192
     - 864
     - 8
     - 30
     - 0.48
     - 25
     - 160
     - 0.8
     - 4.0
     - 300
     - 25.0
     - 0
     - -0.52
     - 5.6
     - 15.4
     - 30.0
     - 1.043
   * - 192
     - 864
     - 8
     - 30
     - 0.42
     - 50
     - 160
     - 1.2
     - 4.0
     - 300
     - 25.0
     - 0
     - 1.63
     - 9.6
     - 15.4
     - 37.5
     - 0.996
   * - 192
     - 864
     - 8
     - 30
     - 0.48
     - 25
     - 160
     - 1.2
     - 4.0
     - 300
     - 25.0
     - 0
     - -0.56
     - 5.5
     - 16.4
     - 30.1
     - 1.041
   * - 192
     - 864
     - 8
     - 30
     - 0.48
     - 25
     - 120
     - 1.2
     - 4.0
     - 300
     - 25.0
     - 0
     - 0.83
     - 6.9
     - 16.9
     - 34.3
     - 1.011
   * - 192
     - 864
     - 8
     - 30
     - 0.42
     - 35
     - 120
     - 1.2
     - 4.0
     - 300
     - 25.0
     - 0
     - 1.28
     - 8.3
     - 21.6
     - 40.8
     - 0.974
   * - 192
     - 864
     - 8
     - 30
     - 0.48
     - 35
     - 160
     - 1.2
     - 4.0
     - 300
     - 25.0
     - 0
     - 0.62
     - 7.3
     - 22.5
     - 31.1
     - 1.030
   * - 192
     - 864
     - 8
     - 30
     - 0.42
     - 50
     - 120
     - 0.8
     - 4.0
     - 300
     - 25.0
     - 0
     - 2.51
     - 11.3
     - 27.0
     - 43.4
     - 0.964
   * - 192
     - 864
     - 8
     - 30
     - 0.42
     - 50
     - 120
     - 1.2
     - 4.0
     - 300
     - 25.0
     - 0
     - 2.44
     - 11.2
     - 27.2
     - 43.3
     - 0.964
   * - 192
     - 864
     - 8
     - 30
     - 0.45
     - 50
     - 120
     - 1.2
     - 4.0
     - 300
     - 25.0
     - 0
     - 2.82
     - 11.7
     - 27.8
     - 39.7
     - 0.975
   * - 192
     - 864
     - 8
     - 30
     - 0.48
     - 25
     - 160
     - 1.2
     - 2.5
     - 300
     - 25.0
     - 6
     - -4.35
     - 1.8
     - 28.3
     - 43.4
     - 0.969
   * - 384
     - 432
     - 8
     - 30
     - 0.45
     - 50
     - 160
     - 0.5
     - 4.0
     - 150
     - 25.0
     - 9
     - -0.32
     - 4.8
     - 28.3
     - 57.4
     - 1.018

Finalists
^^^^^^^^^

The best points by that ranking, one a family of switch, cascode, load and excess reactance, and the best-PAE point under the screen, became candidates. Each was run at ff, 1.26 V and -20 C at codes 0 and 15. A candidate whose cascode or trim switch peaked above 3.5 V there was dropped. Otherwise its replica drop was lowered in 3 um steps until the switch node held 1.3 V, and the coarse tt sweep was repeated at that drop. The bank unit was then fitted to the codes under 10% of VDD, and the finalist was run at all 16 codes at tt, ss and ff and at 1.26 V at both temperature ends of every corner at that corner's trimmed code (9% trip). The procedure codes are given for trips at 7, 9 and 11% of VDD. Figures are at the 9% code, or at the best-PAE code where no code qualifies.

Finalist 1: Switch (um) 192, Cascode (um) 864, Replica (um) 8, Drop (um) 30, Duty in 0.45, R (ohm) 25, X (ohm) 160, Tank Q 1.2, Feed (nH) 4.0, Fixed (fF) 300, LSB (fF) 7.5.

.. list-table::
   :header-rows: 1

   * - Corner
     - Procedure code (7/9/11% trip)
     - Best-PAE code
     - Output (dBm)
     - PAE (%)
     - Drain at turn-on (% VDD)
     - Switch node at turn-on (% VDD)
     - Duty at threshold (%)
     - FLAG-low codes by trip
     - Monotonic
   * - tt
     - 4/6/10
     - 14
     - -0.74
     - 5.3
     - 7.1
     - 32.3
     - 50.3
     - 7%: 0-5; 9%: 0-7; 11%: 0-11
     - yes
   * - ss
     - none/none/none
     - 15
     - -3.47
     - 3.6
     - 42.1
     - 39.5
     - 50.7
     - 7%: none; 9%: none; 11%: none
     - no
   * - ff
     - 14/14/14
     - 14
     - 0.70
     - 6.5
     - -1.5
     - 27.6
     - 50.2
     - 7%: 0-15; 9%: 0-15; 11%: 0-15
     - no

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Code
     - Switch node peak (V)
     - Cascode VDS peak (V)
     - Off trim switch peak (V)
   * - tt
     - -20
     - 6
     - 1.119
     - 2.84
     - 2.25
   * - tt
     - +85
     - 6
     - 0.988
     - 2.32
     - 1.87
   * - ss
     - -20
     - 15
     - 1.002
     - 2.50
     - 0.00
   * - ss
     - +85
     - 15
     - 0.977
     - 2.07
     - 0.00
   * - ff
     - -20
     - 14
     - 1.252
     - 2.91
     - 1.20
   * - ff
     - +85
     - 14
     - 1.140
     - 2.52
     - 1.10

Finalist 2: Switch (um) 192, Cascode (um) 864, Replica (um) 8, Drop (um) 33, Duty in 0.48, R (ohm) 70, X (ohm) 80, Tank Q 0.5, Feed (nH) 6.0, Fixed (fF) 150, LSB (fF) 7.5.

.. list-table::
   :header-rows: 1

   * - Corner
     - Procedure code (7/9/11% trip)
     - Best-PAE code
     - Output (dBm)
     - PAE (%)
     - Drain at turn-on (% VDD)
     - Switch node at turn-on (% VDD)
     - Duty at threshold (%)
     - FLAG-low codes by trip
     - Monotonic
   * - tt
     - none/none/none
     - 14
     - 4.98
     - 19.9
     - 83.9
     - 46.8
     - 53.2
     - 7%: none; 9%: none; 11%: none
     - no
   * - ss
     - none/none/none
     - 14
     - 2.67
     - 15.1
     - 93.0
     - 48.3
     - 53.7
     - 7%: none; 9%: none; 11%: none
     - no
   * - ff
     - none/none/none
     - 14
     - 6.50
     - 22.9
     - 76.0
     - 46.3
     - 53.1
     - 7%: none; 9%: none; 11%: none
     - no

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Code
     - Switch node peak (V)
     - Cascode VDS peak (V)
     - Off trim switch peak (V)
   * - tt
     - -20
     - 14
     - 1.064
     - 2.20
     - 1.04
   * - tt
     - +85
     - 14
     - 0.982
     - 1.93
     - 0.96
   * - ss
     - -20
     - 14
     - 1.031
     - 2.06
     - 1.01
   * - ss
     - +85
     - 14
     - 1.007
     - 1.79
     - 0.93
   * - ff
     - -20
     - 14
     - 1.200
     - 2.29
     - 1.04
   * - ff
     - +85
     - 14
     - 1.112
     - 2.03
     - 0.98

Finalist 3: Switch (um) 192, Cascode (um) 864, Replica (um) 8, Drop (um) 30, Duty in 0.42, R (ohm) 50, X (ohm) 160, Tank Q 1.2, Feed (nH) 4.0, Fixed (fF) 300, LSB (fF) 7.5.

.. list-table::
   :header-rows: 1

   * - Corner
     - Procedure code (7/9/11% trip)
     - Best-PAE code
     - Output (dBm)
     - PAE (%)
     - Drain at turn-on (% VDD)
     - Switch node at turn-on (% VDD)
     - Duty at threshold (%)
     - FLAG-low codes by trip
     - Monotonic
   * - tt
     - none/none/none
     - 14
     - 1.55
     - 9.6
     - 20.5
     - 38.7
     - 47.3
     - 7%: none; 9%: none; 11%: none
     - no
   * - ss
     - none/none/none
     - 15
     - -1.29
     - 6.5
     - 46.7
     - 42.6
     - 47.7
     - 7%: none; 9%: none; 11%: none
     - no
   * - ff
     - 12/14/14
     - 14
     - 3.18
     - 11.6
     - 7.1
     - 31.8
     - 47.1
     - 7%: 4-13; 9%: 0-15; 11%: 0-15
     - no

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Code
     - Switch node peak (V)
     - Cascode VDS peak (V)
     - Off trim switch peak (V)
   * - tt
     - -20
     - 14
     - 1.057
     - 2.59
     - 1.14
   * - tt
     - +85
     - 14
     - 0.949
     - 2.16
     - 1.02
   * - ss
     - -20
     - 15
     - 1.002
     - 2.33
     - 0.00
   * - ss
     - +85
     - 15
     - 0.977
     - 1.98
     - 0.00
   * - ff
     - -20
     - 14
     - 1.212
     - 2.75
     - 1.16
   * - ff
     - +85
     - 14
     - 1.101
     - 2.36
     - 1.06

Finalist 4: Switch (um) 192, Cascode (um) 864, Replica (um) 8, Drop (um) 30, Duty in 0.45, R (ohm) 25, X (ohm) 160, Tank Q 1.2, Feed (nH) 4.0, Fixed (fF) 282, LSB (fF) 13.1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Procedure code (7/9/11% trip)
     - Best-PAE code
     - Output (dBm)
     - PAE (%)
     - Drain at turn-on (% VDD)
     - Switch node at turn-on (% VDD)
     - Duty at threshold (%)
     - FLAG-low codes by trip
     - Monotonic
   * - tt
     - 2/3/5
     - 14
     - -0.76
     - 5.2
     - 6.8
     - 32.1
     - 50.3
     - 7%: 0-3; 9%: 0-4; 11%: 0-6
     - yes
   * - ss
     - none/none/none
     - 15
     - -3.23
     - 4.0
     - 55.2
     - 39.3
     - 50.7
     - 7%: none; 9%: none; 11%: none
     - no
   * - ff
     - 10/10/12
     - 14
     - 0.64
     - 6.6
     - 3.7
     - 30.1
     - 50.2
     - 7%: 0-11; 9%: 0-11; 11%: 0-13
     - yes

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Code
     - Switch node peak (V)
     - Cascode VDS peak (V)
     - Off trim switch peak (V)
   * - tt
     - -20
     - 3
     - 1.123
     - 2.85
     - 2.46
   * - tt
     - +85
     - 3
     - 0.989
     - 2.32
     - 2.03
   * - ss
     - -20
     - 15
     - 1.001
     - 2.42
     - 0.00
   * - ss
     - +85
     - 15
     - 0.976
     - 2.06
     - 0.00
   * - ff
     - -20
     - 10
     - 1.234
     - 2.84
     - 2.26
   * - ff
     - +85
     - 10
     - 1.130
     - 2.48
     - 2.02

Finalist 5: Switch (um) 192, Cascode (um) 864, Replica (um) 8, Drop (um) 30, Duty in 0.42, R (ohm) 50, X (ohm) 160, Tank Q 1.2, Feed (nH) 4.0, Fixed (fF) 325, LSB (fF) 9.9.

.. list-table::
   :header-rows: 1

   * - Corner
     - Procedure code (7/9/11% trip)
     - Best-PAE code
     - Output (dBm)
     - PAE (%)
     - Drain at turn-on (% VDD)
     - Switch node at turn-on (% VDD)
     - Duty at threshold (%)
     - FLAG-low codes by trip
     - Monotonic
   * - tt
     - none/none/none
     - 14
     - 1.58
     - 10.2
     - 30.0
     - 37.9
     - 47.2
     - 7%: none; 9%: none; 11%: none
     - no
   * - ss
     - none/none/none
     - 15
     - -0.94
     - 7.3
     - 55.2
     - 41.7
     - 47.7
     - 7%: none; 9%: none; 11%: none
     - no
   * - ff
     - 6/8/10
     - 12
     - 3.16
     - 11.9
     - 7.9
     - 33.7
     - 47.1
     - 7%: 0-7; 9%: 0-9; 11%: 0-11
     - yes

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Code
     - Switch node peak (V)
     - Cascode VDS peak (V)
     - Off trim switch peak (V)
   * - tt
     - -20
     - 14
     - 1.028
     - 2.50
     - 1.22
   * - tt
     - +85
     - 14
     - 0.948
     - 2.14
     - 1.10
   * - ss
     - -20
     - 15
     - 1.001
     - 2.29
     - 0.00
   * - ss
     - +85
     - 15
     - 0.976
     - 1.95
     - 0.00
   * - ff
     - -20
     - 8
     - 1.196
     - 2.70
     - 2.11
   * - ff
     - +85
     - 8
     - 1.094
     - 2.35
     - 1.89

Shunt scans and bank refits
^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each of the first finalists was then run at code 0 with a 7.5 fF unit and a fixed shunt of 0 to 500 fF in 50 fF steps at tt, ss and ff. Where a corner shows a window, its edges at the 7% and 11% trips are read off the scan. Code 0 is set 15 fF above the highest lower edge, code 15 50 fF above the highest upper edge, and the unit is cut where needed to keep three codes in the narrowest window. The refitted finalist is run like the others, and once more with the bank shifted up if its tt window still starts above code 0. Corners without a window are left out of the fit.

.. list-table::
   :header-rows: 1

   * - Finalist (switch, cascode, replica, drop, duty, R, X, tank Q, feed, fixed)
     - tt window at 7%
     - ss window at 7%
     - ff window at 7%
     - Refit
   * - 192, 864, 8, 30, 0.45, 25, 160, 1.2, 4.0, 300
     - 267 to 337 fF (lowest 4.6% at 300 fF)
     - none (lowest 31.6% at 250 fF)
     - 195 to 415 fF (lowest -5.8% at 350 fF)
     - fixed 282 fF, unit 13.1 fF
   * - 192, 864, 8, 33, 0.48, 70, 80, 0.5, 6.0, 150
     - none (lowest 64.7% at 100 fF)
     - none (lowest 75.1% at 50 fF)
     - none (lowest 57.0% at 100 fF)
     - none
   * - 192, 864, 8, 30, 0.42, 50, 160, 1.2, 4.0, 300
     - none (lowest 15.3% at 350 fF)
     - none (lowest 38.3% at 300 fF)
     - 310 to 402 fF (lowest 4.2% at 350 fF)
     - fixed 325 fF, unit 9.9 fF

Finalist 4 is chosen. The finalists rank first on the stress rows, then on a GATE duty at the switch threshold inside 46% to 54% at every corner, then on the number of corners where the trim works in full (window and code within one LSB of the best-PAE code), then on the number of corners with a working window, then on the number of corners with a monotonic flag, then on PAE and output power at tt. No finalist has a trim that works at every corner, so the plan's rule is counted corner by corner.

With the switch held on at tt, the chosen stack carries 25.8 mA at 0.3 V on the drain, 31.7 mA at 0.6 V and 33.8 mA at 1.2 V, with CASG at 1.285 V (DC sweep in build/search/stack_tt).

Best figures anywhere
^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - Figure
     - Run at tt, 1.2 V
   * - Most output power
     - 5.63 dBm, PAE 17.8%, drain 108.9% and switch node 56.0% of VDD at turn-on, switch-node peak 1.005 V at 1.2 V (switch 384 um, cascode 864 um, R 50 ohm, X 40 ohm, duty in 0.48, code 6)
   * - Most output power with the drain under 10% of VDD
     - -0.60 dBm, PAE 5.6%, drain 7.8% and switch node 31.7% of VDD at turn-on, switch-node peak 1.030 V at 1.2 V (switch 192 um, cascode 864 um, R 25 ohm, X 160 ohm, duty in 0.45, code 0)
   * - Most PAE with the drain under 10% of VDD
     - -0.60 dBm, PAE 5.6%, drain 7.8% and switch node 31.7% of VDD at turn-on, switch-node peak 1.030 V at 1.2 V (switch 192 um, cascode 864 um, R 25 ohm, X 160 ohm, duty in 0.45, code 0)
   * - Most PAE
     - 5.02 dBm, PAE 22.1%, drain 122.6% and switch node 48.3% of VDD at turn-on, switch-node peak 0.994 V at 1.2 V (switch 192 um, cascode 864 um, R 70 ohm, X 80 ohm, duty in 0.48, code 0)


.. search table end

The recorded run reused the transients of steps 1 to 4 from the run before it (``python3 -m ravtrim.search --reuse``) and simulated the shunt scans and refits of step 5. A run of ``make search`` from an empty build folder simulates every step. The search's bench has no ZVS divider, which adds 39 fF at the drain, and it drives driver_last from a pulse with a 0.45 duty at VIN_LAST. The leaf files therefore differ from the chosen point in two ways. The fixed shunt in pa_stage is the scan's 0.28 pF less the divider's 39 fF and 20 fF more, which centres the window that the sense reads on the whole circuit at tt (trim bench). The predriver is skewed pmos-heavy so that GATE's duty at the switch threshold is 50.7% at tt, 49.3% at ss and 50.4% at ff (driver bench), against 50.3%, 50.7% and 50.2% in the search. The driver calibration of the recorded run loaded SAMPLE with 15 fF and PHB with 3 fF, where the sampler now takes about 60 fF on SAMPLE and 5 fF on VIN_LAST. The search now loads those, which adds about 0.2 mW to the chain's power in a new run.
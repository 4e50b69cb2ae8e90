Recorded runs
=============

These runs are too long for CI, or are review benches run once. Each was made with ``signoff sim signoff/ravtrim.toml BENCH --corner tt`` on the schematics, except the mismatch figures of the threshold and offset benches and the 5 to 17% threshold figures, which come from a full ``signoff run`` through .ci/run on a fresh clone. Every figure is from the schematic. Where a run was not made, the section says so.

Code sweep at tt
----------------

``make sweep`` runs the sweep bench at three corners and five supplies. Only the tt point at 1.2 V was run so far, which took about 7 minutes on four ngspice workers. FLAG reads high at every code, so the flag edge is at code 0 and no code is under 10% of VDD at turn-on.

.. list-table::
   :header-rows: 1

   * - Code
     - Output (dBm)
     - PAE (%)
     - Drain at turn-on (% VDD)
     - FLAG
   * - 0
     - 9.08
     - 24.2
     - 67.1
     - 1
   * - 4
     - 9.18
     - 25.1
     - 65.5
     - 1
   * - 8
     - 9.23
     - 26.0
     - 70.0
     - 1
   * - 12
     - 9.21
     - 26.5
     - 78.0
     - 1
   * - 15
     - 9.18
     - 26.6
     - 83.9
     - 1

The best-PAE code is 15 and the procedure returns 0, so the code row would miss by 15 LSB on this cut even once the model exists. The ss and ff points and the four lower supplies were not run.

Review benches at tt
--------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
   * - network
     - Feed 10.7%, tank 6.4% and match 1.5% of the input lost at 2.5 GHz from a 51 ohm source; 81.4% reaches the load.
   * - stack_qv
     - 2.20 pC under the 1 V knee, 4.74 pC at 4.5 V, 2.36 pF at 0 V and 0.69 pF at 3 V with the fixed shunt, CASG 1.87 V.
   * - sampler_timing
     - S1 opens 3.8 ps after switch turn-on on average, 4.3 ps at worst. At the reset code 4 x HOLDP differs from the drain at turn-on by up to 14.5% of VDD, and HOLDP from DIV by up to 43 mV, far above the threshold, where this cut runs.
   * - strobe_phase
     - FLAG stays high at all eight strobe phases (no change). The run is at the reset code, not at a ZVS code, because this cut has none.
   * - parked
     - GATE stays within 0.3 uV and the feed under 25 uA while CLK is parked for 5 ns. From rest, the cascode peaks at 1.66 V, the worst trim switch at 2.07 V and the switch node at 1.57 V.
   * - threshold
     - On the first 7.5 to 12.5% ramp FLAG turned high at 10.5% of VDD, with a 0.5% band in which it flipped once. On the present 5 to 17% ramp, with coarser steps, it reads 11.4% at tt and 10.2% at ff, and at ss FLAG never turns high. Over 30 mismatch samples at tt, 26 cross inside the ramp with a mean of 11.6% and a sigma of 2.3% of VDD, and 4 read high from the start.
   * - offset
     - Over 30 mismatch samples at tt, 26 toggle on the ramp with a sigma of 5.4 mV and a mean of -0.06 mV; 4 give no toggle.
   * - startup
     - CASG settles within 1% in 2.9 us at 20.8 uA from the bias rail, CASG 1.87 V.

The sampler_timing, strobe_phase, parked and stack_qv runs were made before the network was rebuilt (doc/failures.rst). The network change does not touch what they measure except the drain levels in sampler_timing.

Datasheet
=========

ravtrim is a hard macro for IHP SG13G2 that switches a 2.5 GHz cascode class-E stage from a 1.2 V supply into a 50 ohm load. An sg13_lv switch sits under an sg13_hv cascode, whose gate is biased from the 3.3 V rail through a diode-connected replica. The DC-feed inductor, the series tank and the match are placed outside the macro. A four-bit cap_cmim bank trims the shunt capacitance at the drain, and an on-chip sense compares the drain voltage at switch turn-on with a tenth of VDD and raises FLAG when zero-voltage switching (ZVS) is lost. The trim procedure is Python product code. It steps the code, reads FLAG and the supply current, and returns the code that you store. The macro is the 12 mW slice of a binary-weighted quantized digital amplifier.

The core (pa_stage, trim_bank and driver_last) is drawn, passes DRC and LVS, and runs from its extraction in the macro's rows. The driver chain, timing replica, level shifters, cascode bias and ZVS sense are schematics. The stage is set at the best hard-switched point that holds every device stress row at every corner, because no point of the stack within those rows reaches ZVS. It meets the PAE row at the reset code, but it does not reach the output power, drain-at-turn-on and function rows of the specification, and FLAG reads high at every code, so the trim procedure returns no code and the part keeps the reset code. These rows are listed under Rows out of reach with their figures, and every figure of the sign-off run is listed under Sign-off figures.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 60

   * - Port
     - Direction
     - Domain and level
     - Function
   * - CLK
     - input
     - VDD, 0 to VDD
     - Carrier clock at 2.5 GHz, driven through 50 ohm with 30 ps edges. GATE follows CLK through an even number of inversions, so CLK held low parks the switch off.
   * - STROBE
     - input
     - VDD, 0 to VDD
     - Sense strobe at one eighth of the carrier (312.5 MHz) with 50% duty. Hold it low during transmission.
   * - SENSE_EN
     - input
     - VDD, 0 to VDD
     - High in trim mode, where it biases the sense's buffers, followers and comparator tail. Hold it low during transmission, when the sense draws no static current.
   * - CODE0 to CODE3
     - input
     - VDD, 0 to VDD
     - Binary shunt trim code, CODE3 the MSB. The reset code is 8. Each bit is level-shifted to 0 or VBIAS on its trim-switch gate, with no static current.
   * - FLAG
     - output
     - VDD, 0 to VDD
     - High when the drain at turn-on exceeded VDD/10 at the last strobe. FLAG holds its value while STROBE is low and powers up low.
   * - DRAIN
     - RF
     - 0 to 4.5 V
     - Cascode drain. The feed inductor and the series tank connect here.
   * - VDD
     - supply
     - 1.14 to 1.26 V
     - Driver, sense and level-shifter inputs. The DC feed takes a separate source at the same value.
   * - VBIAS
     - supply
     - 3.14 to 3.47 V
     - Cascode bias and trim-switch gate drive.
   * - VSS
     - ground
     - 0 V
     - One ground for every block.

The macro has two modes. In trim mode SENSE_EN is high and STROBE runs, and the tester reads FLAG and the supply current at each code. In transmission SENSE_EN and STROBE are low. Output power and PAE are figures of transmission.

Clock stops and BPSK phase reversals must be made with CLK low. A reversal holds CLK low for one extra half period. No high phase of CLK may be longer than half a period, and no low phase shorter than half a period. A longer high phase builds current in the feed inductor, and the next drain peak can then push the cascode past 3.6 V.

External network
^^^^^^^^^^^^^^^^

The network is lumped and has no process corner. Every inductor and capacitor carries a Q of 15 at 2.5 GHz as a series resistance of X/15, which also applies at DC. The values below are those of the testbenches, set from the fourth stage search's chosen point (Recorded runs, Stage search): the 50 ohm load at the drain with no match, 40 ohm of excess reactance, a tank at loaded Q 0.4 and a 9 nH feed.

.. list-table::
   :header-rows: 1
   :widths: 22 30 20 14 14

   * - Component
     - Connection
     - Value
     - Reactance at 2.5 GHz
     - Series loss
   * - Feed inductor
     - feed supply to DRAIN
     - 9.0 nH
     - 141.4 ohm
     - 9.42 ohm
   * - Tank inductor
     - DRAIN to tank capacitor
     - 3.8197 nH
     - 60.0 ohm
     - 4.00 ohm
   * - Tank capacitor
     - tank inductor to load
     - 3.1831 pF
     - 20.0 ohm
     - 1.33 ohm
   * - Load
     - load to ground
     - 50 ohm
     -
     -
   * - Feed supply
     - to the feed inductor
     - same value as VDD, own source
     -
     -

From a 50 ohm source the feed loses 3.8% and the tank 9.3% of the input power at 2.5 GHz, and 86.9% reaches the load (network bench, Recorded runs, Review benches, schematic network).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - VDD and feed supply
     - 1.14
     - 1.2
     - 1.26
     - V
   * - VBIAS (bias rail)
     - 3.14
     - 3.3
     - 3.47
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Carrier (CLK)
     -
     - 2.5
     -
     - GHz
   * - STROBE
     -
     - 312.5
     -
     - MHz
   * - CLK source impedance
     -
     - 50
     -
     - ohm

The rows are signed off at three corners, in which process, supply, bias rail and temperature move together toward the weakest drive (ss) and the highest stress (ff).

.. list-table::
   :header-rows: 1
   :widths: 12 14 30 14 14 16

   * - Corner
     - Devices
     - Resistors, capacitors, HBTs
     - VDD (V)
     - VBIAS (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 1.2
     - 3.3
     - 27
   * - ss
     - ss
     - wcs
     - 1.14
     - 3.14
     - 85
   * - ff
     - ff
     - bcs
     - 1.26
     - 3.47
     - -20

The stress rows (vds_switch, vds_cascode and vds_trim) run at 1.26 V at both -20 C and 85 C at every corner, with the corner's own bias rail. This covers the switch's worst case (ff, 85 C, 3.47 V) and the cascode's (ss, -20 C, 3.14 V). The mismatch rows run 30 samples at tt. Each block's shortest bench was also run once at four crossings of these ranges (Recorded runs, Crossings). The whole circuit and the trim were not run at the crossings.

Trim procedure
--------------

The drain voltage at turn-on is not monotonic in the shunt capacitance. With too little shunt the drain either stays clamped below zero until turn-on (FLAG low) or reaches zero early and rings back up (FLAG high). FLAG therefore reads low over a window of codes, which reaches down to code 0 when the flag is monotonic. The procedure finds that window and returns a code inside it with one low code above it, which leaves a step of margin under the trip.

The part is trimmed once, at test, and the code is stored. In use the macro runs in transmission with the stored code, SENSE_EN low and STROBE held low, and the sense draws no static current.

Trim at test
^^^^^^^^^^^^

The tester trims each part at 27 C, with the part's nominal supply on VDD and the feed and its own bias rail on VBIAS. The macro stays in trim mode throughout the trim. The trim bench uses each corner's own supply and bias rail (1.2 V and 3.3 V at tt, 1.14 V and 3.14 V at ss, 1.26 V and 3.47 V at ff) at 27 C, whatever the point that it judges.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Setting
     - Value
     - Note
   * - Temperature
     - 27 C
     - How the stored code holds from -20 to 85 C is given below
   * - SENSE_EN
     - high (VDD)
     - Biases the sense. Hold it high for the whole trim
   * - CLK
     - 2.5 GHz, started from rest with CLK low
     - Started again at every code
   * - STROBE
     - 312.5 MHz, 50% duty, first rise 0.5 ns after CLK starts
     - Runs through every measurement
   * - Settling before the first read
     - 3.5 ns after CLK starts
     - The carrier settles within about 2 ns at tt (whole bench)
   * - Strobes read at a code
     - at least 4 after settling
     - The decision is the last strobe's
   * - FLAG read delay
     - 1.2 ns after each STROBE rise
     - FLAG then holds while STROBE is low
   * - Supply current
     - feed, VDD and VBIAS power over the last strobe period (eight carrier periods), divided by VDD
     - Only its order from code to code matters
   * - Measurements
     - at most 8
     - No code is measured twice

Each measurement is made at one code, in this order:

#. Drive CODE0 to CODE3 with the code, with SENSE_EN high.
#. Start CLK from rest and run STROBE.
#. After the carrier has settled, read FLAG 1.2 ns after each of at least four STROBE rises, keep the last read, and read the supply current over the last strobe period.

After the trim, store the code, drive SENSE_EN and STROBE low and start transmission. When no code qualifies, the procedure returns no code and the part keeps the reset code 8, at which the drain at turn-on is not guaranteed under a tenth of VDD.

The trim bench makes each measurement as one trim-mode transient of 15.1 ns. The strobe rises at 1.0 ns and every 3.2 ns after, FLAG is read at 5.4, 8.6, 11.8 and 15.0 ns, and the last read is the decision. The supply current must be a positive, finite number in amperes.

What the stored code guarantees
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The stored code read FLAG low, with FLAG low at the next code up, at 27 C. The macro is specified in transmission at that code, at each corner's own supply and temperature and at 1.26 V at -20 C and 85 C, on these rows: the drain at turn-on (rows von and von_held) and the peak VDS of the switch, the cascode and every off trim switch (rows vds_switch, vds_cascode and vds_trim). Output power and PAE are figures of transmission at the stored code.

The table gives the code that the procedure stored at 27 C at each corner and the drain at turn-on in transmission at that code. Every figure is from the trim bench (``signoff sim signoff/ravtrim.toml trim --corner C``) on the extracted core, with the sense as it now stands. On that sense no corner returns a code (Design failures, Trim-mode runs decide before the hold settles), so every part keeps the reset code 8.

.. list-table::
   :header-rows: 1
   :widths: 10 16 20 18 18 18

   * - Corner
     - Code stored at 27 C
     - Drain at turn-on at the corner's own point
     - Drain at turn-on at 1.26 V and -20 C
     - Drain at turn-on at 1.26 V and 85 C
     - Peak VDS at 1.26 V, switch, cascode and off trim switch
   * - tt
     - none (reset code 8 kept)
     - 13.5% (1.2 V, 27 C), unmet
     - 9.0%, met
     - 19.3%, unmet
     - 0.92, 3.12 and 2.39 V, met
   * - ss
     - none (reset code 8 kept)
     - 24.3% (1.14 V, 85 C), unmet
     - 13.9%, unmet
     - 24.5%, unmet
     - 0.95, 2.84 and 2.19 V, met
   * - ff
     - none (reset code 8 kept)
     - 6.7% (1.26 V, -20 C), met
     - 6.7%, met
     - 15.0%, unmet
     - 0.91, 3.38 and 2.57 V, met

The code that the part keeps therefore does not hold the drain under a tenth of VDD at 85 C at any corner. The stress rows hold at every corner at both temperature ends. The drain at turn-on rises with temperature by about 0.1% of VDD per kelvin at code 8 (9.0% to 19.3% from -20 C to 85 C at tt, 6.7% to 15.0% at ff), while one code step moves it by about 0.2% of VDD at tt and 0.5% at ff at 27 C (trim-mode runs of the trim bench). At tt the whole bank spans only 3.2% of VDD (12.2% at code 0 to 15.4% at code 14), so no single code holds both temperature ends there, whatever the sense reads.

Retrim rule
^^^^^^^^^^^

The procedure leaves one code step of margin under the trip, which covers about 2 C of temperature drift at tt and about 6 C at ff. A part must therefore be retrimmed at the temperature of use:

#. Retrim whenever the die temperature differs by more than 2 C from the temperature of the last trim.
#. Retrim with SENSE_EN high and STROBE running, as at test, and store the new code before SENSE_EN and STROBE are driven low again.
#. A retrim that returns no code means that no code holds the drain under a tenth of VDD at that temperature. The drain-at-turn-on row is then not met at that temperature, and the part keeps its last stored code.

Search order
^^^^^^^^^^^^

#. Codes 8, 5, 11, 2, 14 and 0 are probed in that order, and the probe stops at the first code that reads FLAG low. Every run of three codes inside 0 to 15, and every window that reaches code 0, holds one of these probes.
#. The window is then grown one code at a time from the first low code, always on the side toward the lower supply current read so far. With one low code read, the nearest high code read sets the first step, and with none the first step is upward. A side closes where a code reads high or the bank ends.
#. A side also closes when the current at its last low code exceeds the least current among the codes that already qualify. The supply current is taken to fall and then rise at most once across the window (a current that falls or rises steadily with the code does so too), so no code beyond such a rise can draw less.
#. Among the low codes whose next code up also reads low, the code that draws the least supply current is returned. An exact tie goes to the lower code.

At most 8 measurements are taken, and no code is read twice. On this stage the supply current falls with the code, so the window is read upward from the first low code and the codes below it are not read. The code-8 probe gives the untrimmed figure. When no probe reads low, or the window holds a single code, no code reaches ZVS with margin. The procedure then returns no code, with a note that says why. The 14 windows of one or two codes that hold no probe are missed by design.

The measurement limit leaves a code that could still win unread only in windows of eight codes or more around code 8 whose least current lies at code 0 or 1, which no order of eight reads can reach from code 8. The note then names the side left unread. A current that dips twice inside the window can hide its deeper dip behind a rise, and the procedure then returns the dip that it read.

The procedure raises ``TrimError`` (a ``ValueError``) when the low codes read so far are not contiguous, when a measurement is missing or is not a flag and a supply current, when a flag is not 0, 1 or a bool, when a supply current is not a positive, finite number, and when a measurement reports another code.

Python call
^^^^^^^^^^^

The procedure is ``ravtrim.trim.run_trim(measure)``. It calls ``measure(code)`` with a whole number from 0 to 15. ``measure`` returns either a pair ``(flag, supply_current)`` or an object with the attributes ``flag`` and ``supply_current``. If the object also has a ``code`` attribute, it must equal the code asked for. The same procedure runs against ngspice in the trim bench (``make trim`` runs it at tt on the transistors) and against a tester. In the sketch below, ``set_pin``, ``apply_code``, ``start_carrier``, ``read_flag_after_strobes``, ``read_supply_current`` and ``store`` stand for your tester's own calls.

.. code-block:: python

   from collections import namedtuple

   from ravtrim.trim import run_trim

   Reading = namedtuple("Reading", "code flag supply_current")


   def measure(code):
       apply_code(code)
       start_carrier()
       flag = read_flag_after_strobes(delay_ns=1.2, strobes=4)
       return Reading(code, flag, read_supply_current())


   set_pin("SENSE_EN", 1)
   result = run_trim(measure)
   if result.code is None:
       print(result.note)
   else:
       store(result.code)
   set_pin("SENSE_EN", 0)
   set_pin("STROBE", 0)

``run_trim`` returns a ``TrimResult`` with these fields:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Contents
   * - code
     - Code to store, or None when no code qualifies
   * - untrimmed_flag
     - FLAG at the reset code 8
   * - readings
     - Flag and supply current of every code read, by code
   * - window
     - Lowest and highest low code read, or None
   * - candidates
     - Low codes whose next code up reads low
   * - calls
     - Number of measurements taken
   * - note
     - Why no code was returned, or which side of the window could still win but was left unread

Specification rows
------------------

The table holds every row of the specification and the project's rows on the driver, replica and sense. The figures come from the sign-off run of the committed design (``signoff run signoff/ravtrim.toml``), in which pa_stage runs from its extraction with capacitance and its wiring resistance lumped in the top level, trim_bank and driver_last run from their extraction with resistance, and the other blocks are schematics. "Extracted core" marks a figure from a bench that holds any of the drawn blocks. Where a cell cites Recorded runs, the figure comes from that section and not from the sign-off run. A sign-off run that ends open lists every failing row as open, so a row not marked unmet passed the sign-off run even where its figure is not recorded here. Stretch rows are printed and gate nothing. The rows code and model_pae are explained under Model.

Output power is the 2.5 GHz power in the 50 ohm load over whole cycles in steady state. PAE is the output power less the power that the clock source delivers into CLK, divided by the total supply power of the feed, VDD and VBIAS. Peak VDS figures take the whole run, from a start at rest with CLK low through steady state and one phase reversal with CLK low. The trim bench runs the procedure at each point and measures at the code that it returns. Where no code qualifies, the figures come from the reset code.

.. list-table::
   :header-rows: 1
   :widths: 13 14 15 15 15 12 16

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Run
   * - pout_tt
     - at least 10 dBm, tt only
     - -0.67 dBm at code 0, unmet
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - trim bench, sign-off run
   * - pout
     - at least 8.5 dBm
     - -0.67 dBm at code 0, unmet
     - -2.99 dBm at the reset code, unmet
     - 1.24 dBm at code 1, unmet
     - extracted core
     - trim bench, sign-off run
   * - pae
     - at least 30%
     - 5.4%, unmet
     - 3.9%, unmet
     - 8.2%, unmet
     - extracted core
     - trim bench, sign-off run
   * - ptot
     - at most 45 mW, tt only
     - 15.5 mW, met
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - trim bench, sign-off run
   * - von
     - at most 10% of VDD
     - 12.2% at code 0, unmet
     - 24.3% at the reset code (no code qualifies), unmet
     - 0.8% at code 1, met
     - extracted core
     - trim bench, sign-off run
   * - von_untrimmed
     - printed (stretch)
     - 13.5%
     - 24.3%
     - not recorded here
     - extracted core
     - trim bench, sign-off run
   * - vds_switch
     - at most 1.32 V at 1.26 V, -20 and 85 C
     - at most 0.95 V, met
     - at most 0.95 V, met
     - at most 0.95 V, met
     - extracted core
     - trim bench, sign-off run (0.95 V is the worst corner)
   * - vds_cascode
     - at most 3.6 V at 1.26 V, -20 and 85 C
     - at most 3.52 V, met
     - at most 3.52 V, met
     - 3.52 V at -20 C, met
     - extracted core
     - trim bench, sign-off run (ff at -20 C is the worst corner)
   * - vds_trim
     - at most 3.6 V at 1.26 V, -20 and 85 C
     - not recorded here (met)
     - not recorded here (met)
     - not recorded here (met)
     - extracted core
     - trim bench, sign-off run
   * - code
     - at most 1 LSB
     - 15 (unmet)
     - no code, not printed (unmet)
     - 14 (unmet)
     - model and extracted core
     - trim bench, one run a corner
   * - model_pae
     - at most 3 points
     - 1.23
     - 1.31
     - 0.88
     - model and extracted core
     - trim bench, one run a corner
   * - function_tt
     - at least 10 dBm at the reset code, tt only
     - -0.41 dBm, unmet
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - whole bench, sign-off run
   * - function
     - FLAG at code 15 less FLAG at code 0, at least 1
     - 1, met
     - 0 (FLAG high at codes 0 and 15), unmet
     - 1, met
     - extracted core
     - bracket bench, sign-off run
   * - offset
     - at most 3 mV sigma, 30 samples
     - 1.68 mV, met
     - not recorded here (met)
     - not recorded here (met)
     - schematic
     - offset bench, Recorded runs, Review benches at tt (tt), sign-off run (ss, ff)
   * - startup
     - at most 5 us
     - 1.70 us, met
     - not recorded here (met)
     - not recorded here (met)
     - schematic (tt), extracted core (ss, ff)
     - startup bench, Recorded runs, Review benches at tt (tt), sign-off run (ss, ff)
   * - pae_tt_stretch
     - at least 40%, tt only (stretch)
     - 5.4%, unmet
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - trim bench, sign-off run
   * - h2
     - at most -30 dBc (stretch)
     - not recorded here
     - not recorded here
     - not recorded here
     - extracted core
     - trim bench, sign-off run
   * - replica_skew
     - at most 5 ps magnitude, -20 and 85 C
     - not recorded here (0.36 to 5.61 ps over all six points)
     - 5.61 ps at -20 C, unmet
     - not recorded here (0.36 to 5.61 ps over all six points)
     - extracted core (replica schematic)
     - replica bench, sign-off run
   * - replica_skew_mismatch
     - at most 5 ps magnitude, 30 samples, tt only
     - not recorded here (met)
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - replica bench, sign-off run
   * - gate_rise_tt
     - at most 40 ps, tt only
     - not recorded here (met)
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - driver bench, sign-off run
   * - gate_fall_tt
     - at most 40 ps, tt only
     - not recorded here (met)
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - driver bench, sign-off run
   * - gate_rise
     - at most 60 ps
     - not recorded here (met)
     - not recorded here (met)
     - not recorded here (met)
     - extracted core
     - driver bench, sign-off run
   * - gate_fall
     - at most 60 ps
     - not recorded here (met)
     - not recorded here (met)
     - not recorded here (met)
     - extracted core
     - driver bench, sign-off run
   * - gate_duty
     - 46 to 54%
     - 50.7%, met
     - 49.3%, met
     - 50.4%, met
     - schematic
     - driver bench, Recorded runs, Stage search
   * - gate_parked
     - at most 10 mV
     - not recorded here (met)
     - not recorded here (met)
     - not recorded here (met)
     - extracted core
     - driver bench, sign-off run
   * - level_shift_powerup
     - at least 1
     - not recorded here (met)
     - not recorded here (met)
     - not recorded here (met)
     - schematic
     - level_shift bench, sign-off run
   * - threshold
     - 9 to 11% of VDD
     - 10.7%, met
     - 11.2%, unmet in this run
     - 10.8%, met
     - schematic
     - threshold bench, Recorded runs, Review benches at tt
   * - threshold_mean
     - 9 to 11% of VDD, 30 samples, tt only
     - 10.5%, met
     - not a corner of this row
     - not a corner of this row
     - schematic
     - threshold bench, Recorded runs, Review benches at tt
   * - threshold_sigma
     - at most 1% of VDD, 30 samples, tt only
     - 0.72%, met
     - not a corner of this row
     - not a corner of this row
     - schematic
     - threshold bench, Recorded runs, Review benches at tt
   * - sampler_s2_gap
     - at least 10 ps
     - not recorded here (met)
     - not recorded here (met)
     - not recorded here (met)
     - extracted core
     - sampler bench, sign-off run
   * - sampler_hold
     - at most 2% of VDD
     - not recorded here (at least 6.3%), unmet
     - 21.1%, unmet
     - not recorded here (at least 6.3%), unmet
     - extracted core
     - sampler bench, sign-off run
   * - sampler_settle
     - at most 1 mV
     - not recorded here (met)
     - not recorded here (met)
     - not recorded here (met)
     - extracted core
     - sampler bench, sign-off run
   * - replica_swing
     - at least 95% of VDD, -20 and 85 C
     - not recorded here (met)
     - not recorded here (met)
     - not recorded here (met)
     - extracted core
     - replica bench, sign-off run
   * - decision_high
     - at most 1000 ps
     - not recorded here (met)
     - not recorded here (met)
     - not recorded here (met)
     - schematic
     - strongarm_hold bench, sign-off run
   * - decision_low
     - at most 1000 ps
     - not recorded here (met)
     - not recorded here (met)
     - not recorded here (met)
     - schematic
     - strongarm_hold bench, sign-off run
   * - flag_powerup
     - at least 1
     - not recorded here (met)
     - not recorded here (met)
     - not recorded here (met)
     - schematic
     - strongarm_hold bench, sign-off run
   * - flag_held
     - at least 1
     - not recorded here (met)
     - not recorded here (met)
     - not recorded here (met)
     - schematic
     - strongarm_hold bench, sign-off run
   * - divider_load
     - at most 40 fF
     - not recorded here (met)
     - 42.7 fF, unmet
     - not recorded here (met)
     - schematic
     - divider bench, sign-off run
   * - divider_sampled
     - at most 2% of VDD
     - not recorded here (25 to 30% over the three corners), unmet
     - not recorded here (25 to 30% over the three corners), unmet
     - not recorded here (25 to 30% over the three corners), unmet
     - schematic
     - divider bench, sign-off run

The threshold figures come from a recorded run on the schematics, in which ss misses the 11% bar by 0.2% of VDD. The sign-off run does not list the threshold row as open, and its own figures are not recorded here. The 30-sample threshold and offset figures were made on the sense's final circuits before the predriver and replica were retuned to the chosen stage.

Each drawn block also has a row of its own, run on its extraction with resistance by the block's own sign-off configuration (Recorded runs, Drawn core).

.. list-table::
   :header-rows: 1
   :widths: 18 22 14 14 14 18

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - stack_ron (pa_stage)
     - at most 12 ohm
     - 8.75 ohm, met
     - 11.70 ohm, met
     - 6.94 ohm, met
     - extracted pa_stage
   * - bank_step (trim_bank)
     - at most 0.5 LSB
     - 0.23 LSB of 8.08 fF, met
     - 0.22 LSB of 8.78 fF, met
     - 0.25 LSB of 7.29 fF, met
     - extracted trim_bank
   * - driver_last_edge (driver_last)
     - at most 60 ps
     - 27.5 ps, met
     - 34.6 ps, met
     - 22.2 ps, met
     - extracted driver_last

The extraction takes the wiring resistance from the kit's typical sheet, contact and via resistances, so the ss and ff rows see the typical wiring.

Sign-off figures
----------------

.. signoff rows start
.. signoff rows end

Rows out of reach
-----------------

Six rows stay unmet after three recorded attempts: pout_tt, pout, pae, von, function_tt and function (Design failures, Stage misses ZVS at every trim code, and Stage search finds no point that meets the stage rows). No limit was eased, and no stress row was traded for power. The rows stay printed as unmet with the figures below.

The cause is common to all six. The cascode's channel charge times its on-resistance is close to L²/µ, about 6.7 pC·ohm for sg13_hv at 0.45 um, whatever its width or overdrive. Below a knee of about 1 V on the drain the channel joins the drain node and holds well over a picocoulomb, which the network can remove before turn-on only at very low power. The extracted cascode holds more of this charge than the schematic device (2.89 pF against 1.25 pF with the drain at 0.1 V, at the carrier), and the stage search ran on the schematic (Design failures, Extracted cascode holds more charge than the schematic device). At the stage search's point the switch-node stress row set the cascode gate at 1.29 V at tt, where the stack with the switch fully on carries only about 34 mA at 1.2 V on the drain (Recorded runs, Stage search). The gate of the committed design sits lower still, because it was lowered again for the cascode stress row at ff. A class-E stage that delivers 10 dBm at 70% drain efficiency from 1.2 V needs a peak switch current of about that value, so the drain cannot be held low in the on phase.

pout_tt
^^^^^^^

The output power after trim is -0.67 dBm at tt at code 0 (trim bench, sign-off run, extracted core), against at least 10 dBm. The stack's current at the allowed cascode gate bounds the power at every load. The best ZVS point of the stage search gives -0.60 dBm at 5.6% PAE, and its best hard-switched point within the stress rows gives 5.63 dBm at 17.8% PAE with the drain at 108.9% of VDD at turn-on (Recorded runs, Stage search, schematic).

pout
^^^^

The output power after trim is -0.67 dBm at tt, -2.99 dBm at ss at the reset code and 1.24 dBm at ff at code 1 (trim bench, sign-off run, extracted core), against at least 8.5 dBm. The cause and the best figures are those of pout_tt. At ss no code qualifies, so the part keeps the reset code.

pae
^^^

PAE after trim, driver included, is 5.4% at tt, 3.9% at ss and 8.2% at ff (trim bench, sign-off run, extracted core), against at least 30%. Besides the bound on the stack's current, the large excess reactance circulates current through every lossy element of the Q 15 network, and only 33.2% of the power delivered into the network reaches the load. The most PAE in the stage search is 22.1% at 5.02 dBm, hard-switched, and 5.6% with the drain under 10% of VDD at turn-on (Recorded runs, Stage search, schematic).

von
^^^

The drain at turn-on after trim is 12.2% of VDD at tt at code 0, 24.3% at ss at the reset code with no code qualifying, and 0.8% at ff at code 1, which meets the row (trim bench, sign-off run, extracted core). At tt the extra channel charge of the extracted cascode cannot be removed before turn-on. No fixed shunt brought the drain at tt under 9.4% of VDD (Recorded runs, Shunt scan on the extracted core), and the cascode gate was then lowered for the cascode stress row at ff, which raises the switch node before turn-on and moved tt to 12.2% (Design failures, Cascode over 3.6 V at ff on the extracted core). At ss the stage search found no FLAG-low window at any fixed shunt from 0 to 0.5 pF (schematic).

function_tt
^^^^^^^^^^^

The whole circuit at the reset code delivers -0.41 dBm at tt with the sense strobed (whole bench, sign-off run, extracted core), against at least 10 dBm. The cause and the best figures are those of pout_tt.

function
^^^^^^^^

FLAG reads low at code 0 and high at code 15 at tt and ff, which meets the row there (bracket bench, sign-off run, extracted core). At ss the stage has no FLAG-low window, so FLAG reads high at both ends of the bank and the span is 0. The window at ss is missing for the reason given under von.

Other open rows
^^^^^^^^^^^^^^^

The rows below stay open after the sign-off run but are not marked out of reach.

- code is unmet by 15 LSB at tt and 14 LSB at ff, and ss prints no figure because no code qualifies there (trim bench, one run a corner, extracted core, first attempt). PAE rises with the shunt across the whole bank on the model and on the transistors, while the FLAG-low window lies at the bottom of the bank. The analysis is under Model.
- sampler_hold is unmet. The held difference differs from the drain at turn-on less VDD/10 by 6.3 to 21.1% of VDD over tt, ss and ff, worst at ss (sampler bench, sign-off run, extracted core). The pedestals of the DIV and REF paths do not cancel across corners, and the cause is not found.
- divider_load is unmet at ss, where the divider adds 42.7 fF at the drain against 40 fF (divider bench, sign-off run, schematic).
- divider_sampled is unmet. With ideal clocks the held difference is 25 to 30% of VDD off at every corner (divider bench, sign-off run, schematic), which disagrees with the sampler bench on the real driver. The cause is not found.
- replica_skew is unmet at ss and -20 C with 5.61 ps against 5 ps, and it spans 0.36 to 5.61 ps over the six corner and temperature points (replica bench, sign-off run, first attempt). driver_last now runs from its extraction while the replica's copy of it stays a schematic, which is the likely cause. The replica has not been retuned to the extracted driver.

Two further items stand open outside the rows. The divider's carrier ratio sits 30 to 33% under its DC ratio with S1 tracking, and on the whole circuit at tt the held difference reads 2 to 4% of VDD above the drain at turn-on, so the sampled turn-on error does not hold at every corner. At the slow and cold crossing (ss devices, wcs passives, 1.14 V, -20 C) the divider bench finds no operating point, and the cause is not found (Design failures, Divider bench does not converge at ss and -20 C).

Model
-----

ravtrim.model solves the stage in the time domain over carrier periods until the feed current settles. Its state is the drain, the switch node, the feed and tank currents and the voltages on the tank and match capacitors. The switch node is kept as a node of its own, because below the knee it lags the drain by tens of picoseconds and the charge left on it at turn-on is lost in the switch (Design failures, Model with the stack as one drain charge). The model takes every parameter from three block runs that it makes at the corner, on the same netlists as the transistor benches:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block run
     - What the model reads from it
   * - stack
     - The cascode's DC current against drain and switch node, the switch's DC current against switch node and gate, with the strap resistance of the macro's top level, and the small-signal capacitance at the drain and at the switch node with the switch off.
   * - drain
     - The bank's capacitance at every code and the divider's capacitance, at the carrier.
   * - drive
     - One carrier period of the switch gate, the VDD power of the driver, replica, level shifters and sense, the bias power and the clock input power, from the whole macro with the drain held at VDD.

The external network is read from the network's subcircuit, with every reactance at Q 15. PAE is computed as in the specification, with the fundamental output power. When the supply is swept with the driver on it, the model scales the gate waveform and the driver's power with the supply.

The trim bench runs the model after the procedure at every corner. It prints the model's PAE against code, its best-PAE code, its Rapp fit and its loss breakdown, and the two rows below. The figures are from the trim bench at each corner on the extracted core (``signoff sim signoff/ravtrim.toml trim --corner C``, one run a corner).

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Procedure's code
     -
     - 0
     - none (reset code 8 kept)
     - 1
   * - Model's best-PAE code
     -
     - 15
     - 15
     - 15
   * - code_error_lsb
     - at most 1 LSB
     - 15 (unmet)
     - not printed, no code (unmet)
     - 14 (unmet)
   * - PAE at the final run's code, transistors
     -
     - 5.36 %
     - 3.85 %
     - 8.24 %
   * - PAE at the final run's code, model
     -
     - 6.59 %
     - 5.17 %
     - 9.12 %
   * - model_pae_error_pts
     - at most 3 points
     - 1.23 (met)
     - 1.31 (met)
     - 0.88 (met)

The model and the transistors agree that PAE rises with the shunt across the whole bank at every corner (Recorded runs, Code sweep), so the best-PAE code is 15 on both, while the FLAG-low window lies at the bottom of the bank (codes 0 and 1 at tt, 0 to 2 at ff, none at ss). The code row therefore fails by the whole bank, as the design review foresaw for this stage (finding 24 of the review). The loss breakdown shows that the stage is bound by the cascode's conduction and not by its turn-on loss: at tt the cascode dissipates 5.90 mW at code 0 and 3.76 mW at code 15, while the charge left on the drain and switch node at turn-on costs under 0.2 mW at every code (model, trim bench and model sweep at tt). The model's drain at turn-on runs about 5% of VDD below the transistors' at tt (7.3% against 12.2% at code 0), so the model marks codes 0 to 8 under 10% of VDD at tt where the sense reads low at codes 0 and 1.

Loss breakdown at tt, code 15 (model sweep on the extracted core, ``signoff sim signoff/ravtrim.toml model --corner tt``):

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Where the power goes
     - mW
   * - Output at the carrier, 50 ohm load
     - 1.058
   * - Cascode conduction
     - 3.762
   * - Switch conduction
     - 0.643
   * - Feed inductor loss (Q 15)
     - 1.553
   * - Series tank loss (Q 15)
     - 0.755
   * - Match capacitor loss (Q 15)
     - 0.073
   * - Harmonics in the load
     - 0.011
   * - Feed supply in all
     - 7.854
   * - Driver, replica, level shifters and sense (VDD)
     - 4.449
   * - Cascode bias (VBIAS)
     - 0.097

Of the stack's 4.41 mW, 0.15 mW is the charge left on the drain and switch node at turn-on. The rest is conduction, mostly in the cascode, which saturates near 30 mA at the cascode gate that the stress rows allow.

The Rapp AM-AM curve, A(V) = gV / (1 + (gV/A_sat)^(2p))^(1/(2p)), is fitted to the output amplitude against the drain supply from 0.3 to 1.26 V at the final run's code, with the driver held at the corner's supply as for a supply-modulated stage (trim bench, one run a corner, model on the extracted core):

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Code
     - Gain g (V/V)
     - Saturation A_sat (V)
     - Smoothness p
     - rms error (mV)
   * - tt
     - 0
     - 0.280
     - 0.322
     - 10.1
     - 4.9
   * - ss
     - 8
     - 0.253
     - 0.255
     - 6.8
     - 3.8
   * - ff
     - 1
     - 0.296
     - 7.06
     - 3.4
     - 7.3

At tt and ss the amplitude saturates near 0.32 and 0.26 V at the load, where the cascode's current limit is reached. At ff the stack does not limit up to 1.26 V, so the fitted saturation lies far outside the range swept.

Plots
-----

The plots are made by ``make plots`` from the trim bench at each corner and the code sweep of the extracted core (``make sweep``). Each names its runs.

.. image:: plot_code.png

PAE and output power against code at tt, ss and ff, transistors and model, with the FLAG-low window and the procedure's code marked.

.. image:: plot_supply.png

Output amplitude against drain supply at tt, model, with the Rapp fit.

.. image:: plot_waveforms.png

Drain, switch node and gate at the trimmed code at tt, transistors and model.

.. image:: layout_pa_stage.png

.. image:: layout_trim_bank.png

.. image:: layout_driver_last.png

Layouts of pa_stage, trim_bank and driver_last, drawn by their scripts (``make layout``).

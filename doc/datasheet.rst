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
     - High when the drain at turn-on exceeded VDD/10 at the last strobe. FLAG holds its value while STROBE is low and is valid from the first strobe after power-up. After a slow VDD ramp it can come up high.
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
     - Biases the sense. Raise it at least 1 us before the first measurement, since the sense bias settles within about 1 us of the step (schematic), and hold it high for the whole trim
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

The stored code read FLAG low, with FLAG low at the next code up, at 27 C. The macro is specified in transmission at that code, at each corner's own supply and temperature and at 1.26 V at -20 C and 85 C, on these rows: the drain at turn-on (rows von and von_held), read where the switch gate, at GATE as driver_last drives it, rises through the switch threshold (the gate voltage at which a copy of the switch conducts 100 nA x W/L at a VDS of 0.1 V), and the peak VDS of the switch, the cascode and every off trim switch (rows vds_switch, vds_cascode and vds_trim). Output power and PAE are figures of transmission at the stored code.

The table gives the code that the procedure stored at 27 C at each corner and the figures in transmission at that code. Every figure is from the trim bench in the sign-off run of commit 282fac5 (Sign-off figures) on the extracted core. On this stage FLAG reads high at every probe at every corner, because the stage is hard-switched (Design failures, Fourth stage search on the per-finger cascode), so no code is stored and every part keeps the reset code 8.

.. list-table::
   :header-rows: 1
   :widths: 10 16 20 18 18 18

   * - Corner
     - Code stored at 27 C
     - Drain at turn-on at the corner's own point
     - Drain at turn-on at 1.26 V and -20 C
     - Drain at turn-on at 1.26 V and 85 C
     - Worst peak VDS at 1.26 V, switch, cascode and off trim switch
   * - tt
     - none (reset code 8 kept)
     - 112.0% (1.2 V, 27 C), unmet
     - 111.2%, unmet
     - 111.4%, unmet
     - 1.12, 1.92 and 1.69 V, met
   * - ss
     - none (reset code 8 kept)
     - 106.3% (1.14 V, 85 C), unmet
     - 107.1%, unmet
     - 107.4%, unmet
     - 1.13, 1.87 and 1.64 V, met
   * - ff
     - none (reset code 8 kept)
     - 112.2% (1.26 V, -20 C), unmet
     - 112.2%, unmet
     - 112.1%, unmet
     - 1.14, 1.94 and 1.71 V, met

The stored code therefore guarantees the stress rows at every corner and both temperature ends, and the output power and PAE of the Sign-off figures, but not the drain at turn-on, at any temperature. The drain at turn-on hardly moves with temperature on this hard-switched stage (106 to 112% of VDD). On the earlier stage, which reached ZVS at some codes, it rose by about 0.1% of VDD per kelvin while one code step moved it by only 0.2% of VDD at tt, so no single code held both temperature ends (trim bench, commit 38a63fc). The retrim rule below is written for a stage with a FLAG-low window.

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

The figures come from the sign-off run of commit 282fac5 (``signoff run signoff/ravtrim.toml``, as in CI), in which pa_stage runs from its extraction with capacitance and its wiring resistance lumped in the top level, trim_bank and driver_last run from their extraction with resistance, and the other blocks are schematics. The table below holds the specification's binding rows. Every row of the specification and of the project, at every corner and point, is listed with its source under Sign-off figures, which is generated from the run of commit 4a8f6f9. That commit changes 282fac5 only in documents, comments, a row's description, signoff/pending, the copy of the locked limits and the bank_split review bench, which no row reads, and its run printed every figure unchanged; only the pae row's verdict differs, an error in the run of 282fac5 because the locked table then cited document sections as out of reach, and a pass now.

Output power is the 2.5 GHz power in the 50 ohm load over whole cycles in steady state. PAE is the output power less the power that the clock source delivers into CLK, divided by the total supply power of the feed, VDD and VBIAS. Both are figures of transmission. Peak VDS figures take the whole run, from a start at rest with CLK low through steady state and one phase reversal with CLK low. The trim bench trims at 27 C in trim mode and then runs the stored code in transmission at the point that it judges. The trim-mode transients at 27 C are the same at a corner's own point and at its two stress points, so the bench simulates each code once a corner and the runs at the three points read each other's results. Where no code qualifies, the part keeps the reset code 8 and the figures come from that code.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Status
   * - pout_tt, pout: output power after trim
     - at least 10 dBm (tt), 8.5 dBm (every corner)
     - 8.43 dBm
     - 6.57 dBm
     - 9.57 dBm
     - unmet at tt and ss, out of reach
   * - pae: PAE with the driver after trim
     - at least 30%
     - 35.6%
     - 30.4%
     - 38.2%
     - met
   * - ptot: total supply power
     - at most 45 mW (tt)
     - 19.5 mW
     -
     -
     - met
   * - von: drain at turn-on after trim
     - at most 10% of VDD
     - 112.0%
     - 106.3%
     - 112.2%
     - unmet, out of reach
   * - vds_switch at 1.26 V, -20 and 85 C
     - at most 1.32 V
     - 1.12 V
     - 1.13 V
     - 1.14 V
     - met
   * - vds_cascode at 1.26 V, -20 and 85 C
     - at most 3.6 V
     - 1.92 V
     - 1.87 V
     - 1.94 V
     - met
   * - vds_trim at 1.26 V, -20 and 85 C
     - at most 3.6 V
     - 1.69 V
     - 1.64 V
     - 1.71 V
     - met
   * - code: procedure against the model's best-PAE code
     - at most 1 LSB
     - no code returned
     - no code returned
     - no code returned
     - not measured, pending
   * - model_pae: model against the transistors
     - at most 3 points
     - 0.69
     - 1.29
     - 0.32
     - met
   * - function_tt: whole circuit at the reset code
     - at least 10 dBm
     - 8.43 dBm
     -
     -
     - unmet, out of reach
   * - function: FLAG at code 15 less FLAG at code 0
     - at least 1
     - 0
     - 0
     - 0
     - unmet, out of reach
   * - pae_tt_stretch (stretch)
     - at least 40%
     - 35.6%
     -
     -
     - unmet, gates nothing
   * - h2: second harmonic (stretch)
     - at most -30 dBc
     - -20.5 dBc
     - -21.6 dBc
     - -17.6 dBc
     - unmet, gates nothing

The drain at turn-on before trim (von_untrimmed, printed) is 112.1% of VDD at tt, 106.3% at ss and 112.5% at ff. The offset, threshold and startup rows, the project's rows on the driver, replica and sense, and the held drain at turn-on over temperature (von_held) are listed under Sign-off figures. FLAG's trip is measured by the threshold bench on a class-E drain whose turn-on level is chosen strobe by strobe by successive approximation, while the stage that loads the driver switches a 60 ohm resistive feed with no strap resistance: there FLAG turns high at 9.23% of VDD at tt and 12.65% at ff, and at ss it is already high at 3.6%, the bottom of the bench's range (threshold bench, sign-off run, schematic sense). Over 27 of 30 mismatch samples at tt the bench's trip has a mean of 10.55% and a sigma of 3.72% of VDD, and three samples are high from 3.6%. The tt figure does not hold on the whole macro, whose stage carries the class-E waveform on its own drain and whose switch gate therefore crosses its threshold at another instant against SAMPLE's fall: there FLAG reads high below a tenth of VDD at tt, so the threshold row is unmet at every corner. The trip depends strongly on the drain's timing against the switch gate, by more than 1% of VDD for each picosecond (whole macro at tt, code 8, extracted core, drain forced to the threshold bench's waveform; a run outside the committed benches). Each drawn block also has rows of its own, run on its extraction by the block's own sign-off configuration (Recorded runs, Drawn core).

Sign-off figures
----------------

.. signoff rows start

This table is generated by ``python3 -m ravtrim.signoff_record`` from the sign-off runs (``signoff run signoff/CONFIG.toml``) of the commit named below; do not edit it by hand. Every figure that the runs print is listed at each corner and point, with the netlist that it came from. Rows of 30 mismatch samples list each sample, and the statistic that the row holds is judged by the sign-off run. The source is the netlist label that the sign-off run gives each figure. In the macro's configuration it reads schematic for every row, also on the benches that hold the drawn core, which run pa_stage, trim_bank and driver_last from their extraction; the labels extracted come from the drawn blocks' own configurations. A row with a figure missing at a point (the threshold rows) lists only the points that printed one, and its verdict below says why.

Configuration ravtrim, commit 4a8f6f9:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Where
     - Value
     - Source
   * - pout_tt
     - at least 10 dBm
     - tt
     - 8.426 dBm
     - schematic
   * - pout
     - at least 8.5 dBm
     - tt
     - 8.426 dBm
     - schematic
   * - pout
     - at least 8.5 dBm
     - ss
     - 6.567 dBm
     - schematic
   * - pout
     - at least 8.5 dBm
     - ff
     - 9.571 dBm
     - schematic
   * - pae
     - at least 30 %
     - tt
     - 35.59 %
     - schematic
   * - pae
     - at least 30 %
     - ss
     - 30.39 %
     - schematic
   * - pae
     - at least 30 %
     - ff
     - 38.19 %
     - schematic
   * - ptot
     - at most 45 mW
     - tt
     - 19.49 mW
     - schematic
   * - von
     - at most 10 %
     - tt
     - 112 %
     - schematic
   * - von
     - at most 10 %
     - ss
     - 106.3 %
     - schematic
   * - von
     - at most 10 %
     - ff
     - 112.2 %
     - schematic
   * - von_untrimmed
     - stretch %
     - tt
     - 112.1 %
     - schematic
   * - von_untrimmed
     - stretch %
     - ss
     - 106.3 %
     - schematic
   * - von_untrimmed
     - stretch %
     - ff
     - 112.5 %
     - schematic
   * - vds_switch
     - at most 1.32 V
     - tt temp=-20 vdd=1.26
     - 1.124 V
     - schematic
   * - vds_switch
     - at most 1.32 V
     - tt temp=85 vdd=1.26
     - 1.099 V
     - schematic
   * - vds_switch
     - at most 1.32 V
     - ss temp=-20 vdd=1.26
     - 1.131 V
     - schematic
   * - vds_switch
     - at most 1.32 V
     - ss temp=85 vdd=1.26
     - 1.112 V
     - schematic
   * - vds_switch
     - at most 1.32 V
     - ff temp=-20 vdd=1.26
     - 1.139 V
     - schematic
   * - vds_switch
     - at most 1.32 V
     - ff temp=85 vdd=1.26
     - 1.115 V
     - schematic
   * - vds_cascode
     - at most 3.6 V
     - tt temp=-20 vdd=1.26
     - 1.916 V
     - schematic
   * - vds_cascode
     - at most 3.6 V
     - tt temp=85 vdd=1.26
     - 1.76 V
     - schematic
   * - vds_cascode
     - at most 3.6 V
     - ss temp=-20 vdd=1.26
     - 1.869 V
     - schematic
   * - vds_cascode
     - at most 3.6 V
     - ss temp=85 vdd=1.26
     - 1.706 V
     - schematic
   * - vds_cascode
     - at most 3.6 V
     - ff temp=-20 vdd=1.26
     - 1.936 V
     - schematic
   * - vds_cascode
     - at most 3.6 V
     - ff temp=85 vdd=1.26
     - 1.781 V
     - schematic
   * - vds_trim
     - at most 3.6 V
     - tt temp=-20 vdd=1.26
     - 1.695 V
     - schematic
   * - vds_trim
     - at most 3.6 V
     - tt temp=85 vdd=1.26
     - 1.531 V
     - schematic
   * - vds_trim
     - at most 3.6 V
     - ss temp=-20 vdd=1.26
     - 1.642 V
     - schematic
   * - vds_trim
     - at most 3.6 V
     - ss temp=85 vdd=1.26
     - 1.473 V
     - schematic
   * - vds_trim
     - at most 3.6 V
     - ff temp=-20 vdd=1.26
     - 1.706 V
     - schematic
   * - vds_trim
     - at most 3.6 V
     - ff temp=85 vdd=1.26
     - 1.545 V
     - schematic
   * - model_pae
     - at most 3 points
     - tt
     - 0.6928 points
     - schematic
   * - model_pae
     - at most 3 points
     - ss
     - 1.288 points
     - schematic
   * - model_pae
     - at most 3 points
     - ff
     - 0.3183 points
     - schematic
   * - function_tt
     - at least 10 dBm
     - tt
     - 8.424 dBm
     - schematic
   * - function
     - at least 1
     - tt
     - 0
     - schematic
   * - function
     - at least 1
     - ss
     - 0
     - schematic
   * - function
     - at least 1
     - ff
     - 0
     - schematic
   * - offset
     - at most 3 mV
     - tt, sigma of 30 samples
     - 9.709 mV
     - schematic
   * - startup
     - at most 5 us
     - tt
     - 2.269 us
     - schematic
   * - startup
     - at most 5 us
     - ss
     - 2.821 us
     - schematic
   * - startup
     - at most 5 us
     - ff
     - 1.806 us
     - schematic
   * - pae_tt_stretch
     - at least 40, stretch %
     - tt
     - 35.59 %
     - schematic
   * - h2
     - at most -30, stretch dBc
     - tt
     - -20.51 dBc
     - schematic
   * - h2
     - at most -30, stretch dBc
     - ss
     - -21.66 dBc
     - schematic
   * - h2
     - at most -30, stretch dBc
     - ff
     - -17.66 dBc
     - schematic
   * - von_held
     - at most 10 %
     - tt temp=-20 vdd=1.26
     - 111.2 %
     - schematic
   * - von_held
     - at most 10 %
     - tt temp=85 vdd=1.26
     - 111.4 %
     - schematic
   * - von_held
     - at most 10 %
     - ss temp=-20 vdd=1.26
     - 107.1 %
     - schematic
   * - von_held
     - at most 10 %
     - ss temp=85 vdd=1.26
     - 107.4 %
     - schematic
   * - von_held
     - at most 10 %
     - ff temp=-20 vdd=1.26
     - 112.2 %
     - schematic
   * - von_held
     - at most 10 %
     - ff temp=85 vdd=1.26
     - 112.1 %
     - schematic
   * - model_pae_reset
     - at most 3 points
     - tt
     - 0.6988 points
     - schematic
   * - model_pae_reset
     - at most 3 points
     - ss
     - 1.299 points
     - schematic
   * - model_pae_reset
     - at most 3 points
     - ff
     - 0.3128 points
     - schematic
   * - replica_skew
     - at most 2 ps
     - tt temp=-20
     - 0.9703 ps
     - schematic
   * - replica_skew
     - at most 2 ps
     - tt temp=85
     - 2.393 ps
     - schematic
   * - replica_skew
     - at most 2 ps
     - ss temp=-20
     - 1.983 ps
     - schematic
   * - replica_skew
     - at most 2 ps
     - ss temp=85
     - 0.4893 ps
     - schematic
   * - replica_skew
     - at most 2 ps
     - ff temp=-20
     - 1.869 ps
     - schematic
   * - replica_skew
     - at most 2 ps
     - ff temp=85
     - 3.096 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 1
     - 0.3617 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 2
     - 1.789 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 3
     - 1.528 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 4
     - 1.324 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 5
     - 1.02 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 6
     - 1.241 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 7
     - 1.296 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 8
     - 0.3598 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 9
     - 1.194 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 10
     - 2.966 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 11
     - 2.005 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 12
     - 0.8813 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 13
     - 1.385 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 14
     - 1.652 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 15
     - 2.793 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 16
     - 1.675 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 17
     - 1.758 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 18
     - 2.948 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 19
     - 0.8619 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 20
     - 2.282 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 21
     - 1.469 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 22
     - 0.8962 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 23
     - 1.195 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 24
     - 2.31 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 25
     - 2.071 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 26
     - 1.819 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 27
     - 2.438 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 28
     - 1.871 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 29
     - 1.745 ps
     - schematic
   * - replica_skew_mismatch
     - at most 2 ps
     - tt sample 30
     - 1.262 ps
     - schematic
   * - gate_rise_tt
     - at most 40 ps
     - tt
     - 38.04 ps
     - schematic
   * - gate_fall_tt
     - at most 40 ps
     - tt
     - 39.16 ps
     - schematic
   * - gate_rise
     - at most 60 ps
     - tt
     - 38.04 ps
     - schematic
   * - gate_rise
     - at most 60 ps
     - ss
     - 49.26 ps
     - schematic
   * - gate_rise
     - at most 60 ps
     - ff
     - 29.56 ps
     - schematic
   * - gate_fall
     - at most 60 ps
     - tt
     - 39.16 ps
     - schematic
   * - gate_fall
     - at most 60 ps
     - ss
     - 52.74 ps
     - schematic
   * - gate_fall
     - at most 60 ps
     - ff
     - 30.46 ps
     - schematic
   * - gate_duty
     - at least 46, at most 54 %
     - tt
     - 49.98 %
     - schematic
   * - gate_duty
     - at least 46, at most 54 %
     - ss
     - 48.13 %
     - schematic
   * - gate_duty
     - at least 46, at most 54 %
     - ff
     - 49.93 %
     - schematic
   * - gate_parked
     - at most 10 mV
     - tt
     - 0.02893 mV
     - schematic
   * - gate_parked
     - at most 10 mV
     - ss
     - 0.02154 mV
     - schematic
   * - gate_parked
     - at most 10 mV
     - ff
     - 0.03676 mV
     - schematic
   * - level_shift_powerup
     - at least 1
     - tt
     - 1
     - schematic
   * - level_shift_powerup
     - at least 1
     - ss
     - 1
     - schematic
   * - level_shift_powerup
     - at least 1
     - ff
     - 1
     - schematic
   * - sampler_s2_gap
     - at least 10 ps
     - tt
     - 33.52 ps
     - schematic
   * - sampler_s2_gap
     - at least 10 ps
     - ss
     - 47.97 ps
     - schematic
   * - sampler_s2_gap
     - at least 10 ps
     - ff
     - 24.59 ps
     - schematic
   * - sampler_hold
     - at most 2 % VDD
     - tt
     - 0.4845 % VDD
     - schematic
   * - sampler_hold
     - at most 2 % VDD
     - ss
     - 18.35 % VDD
     - schematic
   * - sampler_hold
     - at most 2 % VDD
     - ff
     - 0.3556 % VDD
     - schematic
   * - sampler_settle
     - at most 1 mV
     - tt
     - 0.0136 mV
     - schematic
   * - sampler_settle
     - at most 1 mV
     - ss
     - 0.0653 mV
     - schematic
   * - sampler_settle
     - at most 1 mV
     - ff
     - 0.0025 mV
     - schematic
   * - replica_swing
     - at least 95 % VDD
     - tt temp=-20
     - 107.3 % VDD
     - schematic
   * - replica_swing
     - at least 95 % VDD
     - tt temp=85
     - 106.2 % VDD
     - schematic
   * - replica_swing
     - at least 95 % VDD
     - ss temp=-20
     - 107.7 % VDD
     - schematic
   * - replica_swing
     - at least 95 % VDD
     - ss temp=85
     - 106.1 % VDD
     - schematic
   * - replica_swing
     - at least 95 % VDD
     - ff temp=-20
     - 106.5 % VDD
     - schematic
   * - replica_swing
     - at least 95 % VDD
     - ff temp=85
     - 105.7 % VDD
     - schematic
   * - decision_high
     - at most 1000 ps
     - tt
     - 521.5 ps
     - schematic
   * - decision_high
     - at most 1000 ps
     - ss
     - 756.9 ps
     - schematic
   * - decision_high
     - at most 1000 ps
     - ff
     - 370.7 ps
     - schematic
   * - decision_low
     - at most 1000 ps
     - tt
     - 631.6 ps
     - schematic
   * - decision_low
     - at most 1000 ps
     - ss
     - 908.4 ps
     - schematic
   * - decision_low
     - at most 1000 ps
     - ff
     - 449.1 ps
     - schematic
   * - flag_powerup
     - at least 1
     - tt
     - 1
     - schematic
   * - flag_powerup
     - at least 1
     - ss
     - 1
     - schematic
   * - flag_powerup
     - at least 1
     - ff
     - 1
     - schematic
   * - flag_held
     - at least 1
     - tt
     - 1
     - schematic
   * - flag_held
     - at least 1
     - ss
     - 1
     - schematic
   * - flag_held
     - at least 1
     - ff
     - 1
     - schematic
   * - divider_load
     - at most 40 fF
     - tt
     - 29.25 fF
     - schematic
   * - divider_load
     - at most 40 fF
     - ss
     - 31.77 fF
     - schematic
   * - divider_load
     - at most 40 fF
     - ff
     - 26.69 fF
     - schematic
   * - divider_sampled
     - at most 2 % VDD
     - tt
     - 7.967 % VDD
     - schematic
   * - divider_sampled
     - at most 2 % VDD
     - ss
     - 3.542 % VDD
     - schematic
   * - divider_sampled
     - at most 2 % VDD
     - ff
     - 7.118 % VDD
     - schematic
   * - divider_ratio
     - at most 1 %
     - tt
     - 10.38 %
     - schematic
   * - divider_ratio
     - at most 1 %
     - ss
     - 11.65 %
     - schematic
   * - divider_ratio
     - at most 1 %
     - ff
     - 9.566 %
     - schematic
   * - sense_power_trim
     - at most 8 mW
     - tt
     - 6.53 mW
     - schematic
   * - sense_power_trim
     - at most 8 mW
     - ss
     - 5.168 mW
     - schematic
   * - sense_power_trim
     - at most 8 mW
     - ff
     - 7.741 mW
     - schematic
   * - idle_power_transmission
     - at most 0.5 mW
     - tt
     - 0.335 mW
     - schematic
   * - idle_power_transmission
     - at most 0.5 mW
     - ss
     - 0.2865 mW
     - schematic
   * - idle_power_transmission
     - at most 0.5 mW
     - ff
     - 0.3896 mW
     - schematic

The sign-off run's verdict on each row of ravtrim:

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Sign-off text
   * - pout_tt
     - error
     - out_of_reach of pout_tt: there is no file Design failures, Stage misses ZVS at every trim code: the first cut, and the network and bias search on the stack with an ideal gate drive
   * - pout
     - error
     - out_of_reach of pout: there is no file Design failures, Stage misses ZVS at every trim code: the first cut, and the network and bias search on the stack with an ideal gate drive
   * - pae
     - pass
     - 30.3869 % (at least 30) at ss; 3 values from 30.387 to 38.194
   * - ptot
     - pass
     - 19.4875 mW (at most 45) at tt
   * - von
     - fail
     - 112.18 % (at most 10) at ff; 3 values from 106.3 to 112.18, 3 outside
   * - vds_switch
     - pass
     - 1.13905 V (at most 1.32) at ff temp=-20 vdd=1.26; 6 values from 1.0994 to 1.139
   * - vds_cascode
     - pass
     - 1.93603 V (at most 3.6) at ff temp=-20 vdd=1.26; 6 values from 1.7064 to 1.936
   * - vds_trim
     - pass
     - 1.70643 V (at most 3.6) at ff temp=-20 vdd=1.26; 6 values from 1.4728 to 1.7064
   * - code
     - fail
     - 3 of 3 runs gave no value: at tt, no line 'code_error_lsb = number' was printed (only: hold_step_mv, code, final_run_code, trim_calls, transients, trim_temp_c, trim_vdd_v, pout_dbm and 13 more); see build/signoff/ravtrim/spec/trim/tt/command.log
   * - model_pae
     - pass
     - 1.28758 points (at most 3) at ss; 3 values from 0.31829 to 1.2876
   * - function_tt
     - error
     - out_of_reach of function_tt: there is no file Design failures, Stage misses ZVS at every trim code: the first cut, and the network and bias search on the stack with an ideal gate drive
   * - function
     - fail
     - 0 (at least 1) at tt; 3 values from 0 to 0, 3 outside
   * - offset
     - fail
     - 9.709287 mV (at most 3) at tt, sigma of 30 samples
   * - startup
     - pass
     - 2.821224 us (at most 5) at ss; 3 values from 1.8059 to 2.8212
   * - von_held
     - fail
     - 112.18 % (at most 10) at ff temp=-20 vdd=1.26; 6 values from 107.11 to 112.18, 6 outside
   * - model_pae_reset
     - pass
     - 1.29906 points (at most 3) at ss; 3 values from 0.31276 to 1.2991
   * - replica_skew
     - fail
     - 3.0965 ps (at most 2) at ff temp=85; 6 values from 0.4893 to 3.0965, 2 outside
   * - replica_skew_mismatch
     - fail
     - 2.9661 ps (at most 2) at tt sample 10; 30 values from 0.3598 to 2.9661, 8 outside
   * - gate_rise_tt
     - pass
     - 38.03937 ps (at most 40) at tt
   * - gate_fall_tt
     - pass
     - 39.15896 ps (at most 40) at tt
   * - gate_rise
     - pass
     - 49.26488 ps (at most 60) at ss; 3 values from 29.564 to 49.265
   * - gate_fall
     - pass
     - 52.73947 ps (at most 60) at ss; 3 values from 30.464 to 52.739
   * - gate_duty
     - pass
     - 48.13137 % (at least 46, at most 54) at ss; 3 values from 48.131 to 49.982
   * - gate_parked
     - pass
     - 0.03676164 mV (at most 10) at ff; 3 values from 0.021544 to 0.036762
   * - level_shift_powerup
     - pass
     - 1 (at least 1) at tt; 3 values from 1 to 1
   * - threshold
     - error
     - 1 of 3 runs gave no value: at ss, the post of bench threshold exited with 1: ravtrim.measure.MeasureError: FLAG is already high at 3.60 % of VDD; see build/signoff/ravtrim/spec/threshold/ss/post.log
   * - threshold_mean
     - error
     - 3 of 30 runs gave no value: at tt sample 2, the post of bench threshold exited with 1: ravtrim.measure.MeasureError: FLAG is already high at 3.61 % of VDD; see build/signoff/ravtrim/spec/threshold/tt_sample_2/post.log
   * - threshold_sigma
     - error
     - 3 of 30 runs gave no value: at tt sample 2, the post of bench threshold exited with 1: ravtrim.measure.MeasureError: FLAG is already high at 3.61 % of VDD; see build/signoff/ravtrim/spec/threshold/tt_sample_2/post.log
   * - sampler_s2_gap
     - pass
     - 24.59 ps (at least 10) at ff; 3 values from 24.59 to 47.97
   * - sampler_hold
     - fail
     - 18.3454 % VDD (at most 2) at ss; 3 values from 0.35564 to 18.345, 1 outside
   * - sampler_settle
     - pass
     - 0.0653 mV (at most 1) at ss; 3 values from 0.0025 to 0.0653
   * - replica_swing
     - pass
     - 105.6668 % VDD (at least 95) at ff temp=85; 6 values from 105.67 to 107.68
   * - decision_high
     - pass
     - 756.853 ps (at most 1000) at ss; 3 values from 370.72 to 756.85
   * - decision_low
     - pass
     - 908.41 ps (at most 1000) at ss; 3 values from 449.11 to 908.41
   * - flag_powerup
     - pass
     - 1 (at least 1) at tt; 3 values from 1 to 1
   * - flag_held
     - pass
     - 1 (at least 1) at tt; 3 values from 1 to 1
   * - divider_load
     - pass
     - 31.76806 fF (at most 40) at ss; 3 values from 26.687 to 31.768
   * - divider_sampled
     - fail
     - 7.967103 % VDD (at most 2) at tt; 3 values from 3.5424 to 7.9671, 3 outside
   * - divider_ratio
     - fail
     - 11.64968 % (at most 1) at ss; 3 values from 9.5658 to 11.65, 3 outside
   * - sense_power_trim
     - pass
     - 7.741175 mW (at most 8) at ff; 3 values from 5.1678 to 7.7412
   * - idle_power_transmission
     - pass
     - 0.3896496 mW (at most 0.5) at ff; 3 values from 0.28647 to 0.38965

Rows of ravtrim with no printed figure in this run: code, threshold, threshold_mean, threshold_sigma.

Configuration pa_stage, commit 4a8f6f9:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Where
     - Value
     - Source
   * - stack_ron
     - at most 12 ohm
     - tt
     - 8.753 ohm
     - extracted
   * - stack_ron
     - at most 12 ohm
     - ss
     - 11.7 ohm
     - extracted
   * - stack_ron
     - at most 12 ohm
     - ff
     - 6.94 ohm
     - extracted
   * - stack_match
     - at most 10 %
     - tt
     - 8.49 %
     - extracted
   * - stack_match
     - at most 10 %
     - ss
     - 8.866 %
     - extracted
   * - stack_match
     - at most 10 %
     - ff
     - 8.134 %
     - extracted

The sign-off run's verdict on each row of pa_stage:

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Sign-off text
   * - stack_ron
     - pass
     - 11.699 ohm (at most 12) at ss; 3 values from 6.9399 to 11.699
   * - stack_match
     - pass
     - 8.866 % (at most 10) at ss; 3 values from 8.134 to 8.866
   * - corners
     - pass
     - tt, ss, ff

Configuration trim_bank, commit 4a8f6f9:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Where
     - Value
     - Source
   * - bank_step
     - at most 0.5 LSB
     - tt
     - 0.2299 LSB
     - extracted
   * - bank_step
     - at most 0.5 LSB
     - ss
     - 0.2156 LSB
     - extracted
   * - bank_step
     - at most 0.5 LSB
     - ff
     - 0.2453 LSB
     - extracted

The sign-off run's verdict on each row of trim_bank:

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Sign-off text
   * - bank_step
     - pass
     - 0.245344 LSB (at most 0.5) at ff; 3 values from 0.21565 to 0.24534
   * - corners
     - pass
     - tt, ss, ff

Configuration driver_last, commit 4a8f6f9:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Where
     - Value
     - Source
   * - driver_last_edge
     - at most 60 ps
     - tt
     - 27.5 ps
     - extracted
   * - driver_last_edge
     - at most 60 ps
     - ss
     - 34.62 ps
     - extracted
   * - driver_last_edge
     - at most 60 ps
     - ff
     - 22.25 ps
     - extracted

The sign-off run's verdict on each row of driver_last:

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Sign-off text
   * - driver_last_edge
     - pass
     - 34.61797 ps (at most 60) at ss; 3 values from 22.249 to 34.618
   * - corners
     - pass
     - tt, ss, ff

.. signoff rows end

Rows out of reach
-----------------

The specification's table marks pout_tt, pout and function_tt out of reach for this stack, and von and function stay unmet after the fourth search of the stage (Design failures, Fourth stage search on the per-finger cascode). No limit was eased, and no stress row was traded for power. The rows stay printed as unmet with the figures below. pae is met on this stage at every corner.

The cause is a charge budget. In its off phase a class-E network moves about k·I_DC/ω of charge, with k from about 1.1 (choke) to 1.8, which is 0.9 to 1.4 pC at 10 dBm. The stack written finger by finger, as drawn, holds about 1.7 pC below a knee of about 1 V on the drain and about 1.8 pC more above it (stack_qv bench, tt). ZVS at 10 dBm therefore misses by about a factor of 2, whatever the cascode gate. The fourth search found no point within the stress rows whose drain falls under a tenth of VDD at turn-on: the nearest leaves it at 24.4% of VDD, at 3.70 dBm and 18.0% PAE (stage search, schematic). The stage is therefore set at the best hard-switched point within every stress row at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Row
     - Figure on this commit (trim or whole bench, sign-off run, extracted core)
     - Best figure elsewhere
   * - pout_tt
     - 8.43 dBm at tt at the reset code, against 10 dBm
     - 8.55 dBm at 36.8% PAE at tt, hard-switched, within every stress row (stage search, schematic)
   * - pout
     - 8.43, 6.57 and 9.57 dBm at tt, ss and ff, against 8.5 dBm
     - 7.00 dBm at ss at the chosen point (stage search, schematic)
   * - von
     - 111.9, 106.2 and 112.0% of VDD at tt, ss and ff, against 10%
     - 24.4% of VDD at tt at the nearest-to-ZVS point (stage search, schematic)
   * - function_tt
     - 8.43 dBm at the reset code at tt with the sense strobed
     - as pout_tt
   * - function
     - FLAG high at codes 0 and 15 at every corner, span 0
     - FLAG low at code 0 and high at code 15 at tt and ff on the stage of the third attempt, which delivered -0.4 dBm (bracket bench, commit 2de478b)

Other open rows
^^^^^^^^^^^^^^^

Every other open row stands in signoff/pending with its figure and attempt count. In short:

- code is not measured, because the procedure returns no code at any corner (Design failures, Code row on the per-finger stage).
- von_held, the drain at turn-on at the stored code at 1.26 V at -20 and 85 C, is 106 to 112% of VDD, as von.
- The sense misses its accuracy rows (threshold, threshold_mean, threshold_sigma, sampler_hold, divider_sampled, divider_ratio) and its trim-mode power at ff (sense_power_trim). The followers that isolate each divider from S1 load it with a gate whose capacitance moves over the 1.1 V hump, so the ratio into them is 6 to 13% off at the carrier (Design failures, Buffered sense: held error on a class-E drain). On this hard-switched stage FLAG is high at every code whatever these errors, because the drain stands near VDD at turn-on.
- replica_skew misses 2 ps at tt and ff at 85 C.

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

The trim bench runs the model at each corner's own point, after the procedure, and not at the stress points, where no row reads it. It prints the model's PAE against code, its best-PAE code, its Rapp fit and its loss breakdown, and the model_pae row. The short model_check bench compares the model with one transmission run at the reset code, and is the row that the planted model fault moves. The figures below are from the trim bench in the sign-off run of this commit, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - PAE at the final run's code (8), transistors
     - at least 30%
     - 35.59%
     - 30.39%
     - 38.21%
   * - PAE at the same code, model
     -
     - 36.28%
     - 31.68%
     - 38.51%
   * - model_pae_error_pts
     - at most 3 points
     - 0.69 (met)
     - 1.29 (met)
     - 0.31 (met)
   * - Model's best-PAE code at the corner's supply
     -
     - 0
     - 7
     - 0
   * - Procedure's code
     -
     - none
     - none
     - none

The code row cannot be judged: FLAG reads high at every probe, so the procedure returns no code to hold against the model's best-PAE code, and the row is printed as not measured (Design failures, Code row on the per-finger stage). On this hard-switched stage PAE moves by only about half a point across the whole bank at tt (36.49% at code 0 to 35.93% at code 15, model), because the shunt that the bank adds only slows a drain that is discharged hard at every code.

Loss breakdown at tt, code 8, 1.2 V (model, trim bench in the sign-off run, extracted core):

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Where the power goes
     - mW
   * - Output at the carrier, 50 ohm load
     - 7.050
   * - Switch (conduction and its share of the turn-on discharge)
     - 2.325
   * - Cascode (conduction and its share of the turn-on discharge)
     - 2.546
   * - Of these two, the charge on the drain and switch node at turn-on
     - 2.825
   * - Feed inductor loss (Q 15)
     - 1.675
   * - Series tank loss (Q 15)
     - 0.760
   * - Harmonics in the load
     - 0.079
   * - Feed supply in all
     - 14.436
   * - Driver, replica, level shifters and idle sense (VDD)
     - 4.840
   * - Cascode bias (VBIAS)
     - 0.085

The turn-on discharge of the hard-switched drain (2.83 mW) is now the largest single loss after the driver, and the stack's conduction costs 2.05 mW. The driver and the idle sense take a quarter of the total supply power.

The Rapp AM-AM curve, A(V) = gV / (1 + (gV/A_sat)^(2p))^(1/(2p)), is fitted to the output amplitude against the drain supply from 0.3 to 1.26 V at the final run's code, with the driver held at the corner's supply as for a supply-modulated stage (model, trim bench in the sign-off run, extracted core):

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
     - 8
     - 0.695
     - 10.4
     - 3.92
     - 16.1
   * - ss
     - 8
     - 0.604
     - 0.778
     - 11.2
     - 9.7
   * - ff
     - 8
     - 0.742
     - 10.8
     - 4.21
     - 23.4

At tt and ff the amplitude does not saturate up to 1.26 V, so the fitted saturation lies far outside the range swept. At ss it saturates near 0.78 V at the load.

Plots
-----

The plots are made by ``make plots`` from what ``make trim`` leaves in build/trim, and from the code sweep of the extracted core where ``make sweep`` has run. The plots below come from ``make trim`` at tt on a fresh clone of this design, with no code sweep. Each names its runs in its footnote.

.. image:: plot_code.png

PAE and output power against code at tt: the model at every code and the transistors' final run in transmission at the reset code, which the part keeps because no code qualifies. With a code sweep the transistors at every code, the FLAG-low window and the procedure's code are drawn too.

.. image:: plot_supply.png

Output amplitude against drain supply at tt, model, with the Rapp fit.

.. image:: plot_waveforms.png

Drain, switch node and gate at the final run's code (the reset code) at tt, transistors and model. The drain stands near 1.3 V when the switch turns on, so the stage is hard-switched.

.. image:: layout_pa_stage.png

.. image:: layout_trim_bank.png

.. image:: layout_driver_last.png

Layouts of pa_stage, trim_bank and driver_last, drawn by their scripts (``make layout``).

# ravtrim-classe

ravtrim is a hard macro for IHP SG13G2 that drives a 2.5 GHz cascode class-E power stage from a 1.2 V supply into 50 ohm through an external DC-feed inductor and series tank. An sg13_lv switch sits under an sg13_hv cascode whose gate is biased from the 3.3 V rail. A four-bit cap_cmim bank trims the shunt capacitance at the drain, and an on-chip sense compares the drain voltage at switch turn-on with a tenth of VDD and raises FLAG when zero-voltage switching (ZVS) is lost. The trim procedure, Python product code, steps the code, reads FLAG and the supply current, and returns the code to store. The macro is the 12 mW slice of a binary-weighted quantized digital amplifier.

```
 CLK ─50Ω─► driver_chain ─VIN_LAST─► driver_last ─GATE─► pa_stage ─DRAIN─┬─► network.sp ─► 50 Ω
                 │  PH        │                         ▲ CASG            ├─ trim_bank ◄─ level_shift ×4 ◄─ CODE[3:0]
                 ├─► timing_replica ─SAMPLE─┐      cascode_bias ◄─ VBIAS  └─ zvs_divider ─ DIV ─► zvs_buffer ─┐
                 │            VIN_LAST ─────├─► zvs_sampler ◄────────────────────────────────────────────────┤
                 │                          │      │ HOLDP, HOLDN       zvs_ref (VDD/40) ─ REF ─► zvs_buffer ─┘
                              STROBE, SENSE_EN ───► strongarm (double tail, NOR latch) ─► FLAG
```

## Status

Every block stands as a schematic, and the core (pa_stage, trim_bank and driver_last) is drawn in KLayout (`make layout`), passes DRC and LVS in its own configuration and runs extracted in the macro's rows. The cascode is written finger by finger, because the kit's standard hv card gives each instance a fixed 35 ohm of gate resistance whatever its finger count, and the schematic stack now matches its extraction within 9% at the carrier. The stage was set by a fourth committed search on transistors (`make search`). No point within the stress rows reaches zero-voltage switching, so the stage runs at the best hard-switched point: it meets every stress row and the PAE row at every corner, but not the output power, drain-at-turn-on and function rows, and FLAG reads high at every code, so the trim procedure returns no code and the part keeps the reset code. The sense buffers each divider from a bias that holds over the corners, meets its power budgets and reads the drain on a class-E waveform. The threshold bench, whose stage switches a 60 ohm resistive feed with no strap resistance, trips FLAG at 9.2% of VDD at tt, 12.7% at ff and below 3.6% at ss, where the held error is 18% of VDD. On the whole macro, whose stage carries the class-E waveform on its own drain, FLAG reads high below a tenth of VDD at tt, so the threshold row is unmet at every corner, and the trip moves by more than 1% of VDD for each picosecond between the drain's turn-on and the switch gate. Over mismatch the bench's trip spreads by 3.7% of VDD sigma, wider than the 1% row. The Python model (ravtrim/model.py) agrees with the extracted transistors on PAE within 1.3 points at every corner.

The Datasheet (in doc/) gives the ports and modes, the trim procedure for a tester, the specification's rows, every figure of the sign-off run with its source, the model, and the rows out of reach with their analysis. The causes and attempts are in doc/failures.rst, the review and its cases in doc/design_review.rst, the long runs, the search, the drawn core, the crossings and the sign-off bench times in doc/records.rst, and every open row in signoff/pending.

| Figure | tt | ss | ff | Limit | Source |
| --- | --- | --- | --- | --- | --- |
| Output power after trim (reset code kept) | 8.43 dBm | 6.57 dBm | 9.57 dBm | at least 10 dBm (tt), 8.5 dBm | trim bench, sign-off run, extracted core |
| PAE after trim, driver included | 35.6 % | 30.4 % | 38.2 % | at least 30 % | trim bench, sign-off run, extracted core |
| Total supply power | 19.5 mW | | | at most 45 mW (tt) | trim bench, sign-off run, extracted core |
| Drain at turn-on after trim | 112.0 % | 106.3 % | 112.2 % | at most 10 % of VDD | trim bench, sign-off run, extracted core |
| Switch, cascode and trim-switch peak at 1.26 V, worst of -20 and 85 C | 1.12, 1.92, 1.69 V | 1.13, 1.87, 1.64 V | 1.14, 1.94, 1.71 V | 1.32, 3.6, 3.6 V | trim bench, sign-off run, extracted core |
| Model PAE against the transistors | 0.69 | 1.29 | 0.32 | at most 3 points | trim bench, sign-off run, model and extracted core |
| Trimmed code | none | none | none | | trim bench, sign-off run |

The figures come from the sign-off run (`signoff run signoff/ravtrim.toml`, as in .ci/run) of commit 282fac5, which the documents cite. The run of commit 4a8f6f9, whose changes from 282fac5 are documents, comments, a row's description, signoff/pending, the copy of the locked limits and the bank_split review bench, which no row reads, printed every figure unchanged and now passes the pae row; the Sign-off figures table is generated from it. .ci/run took 39.3 minutes on 8 cores on a clean clone of 4a8f6f9 with an empty HOME, over the 30 minutes of ci_time, where the same benches took 29.6 minutes on 282fac5 in an earlier session (doc/records.rst, Sign-off bench times). The Datasheet, section Sign-off figures, holds every row at every corner and point with its source.

## Commands

You need ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with its venv module, and `signoff`. The Makefile makes its own Python environment in build/venv with the packages that the project imports (numpy, scipy, matplotlib, pytest) the first time a target needs it.

Run the trim procedure at typical on the transistors and print the code it returns with the final run's figures:

    make trim

`make trim` builds the drawn core's layout when it is missing, then runs the trim bench at tt through `signoff sim` at three points: the corner itself (1.2 V, 27 C) and the two stress points (1.26 V at -20 C and at 85 C), side by side. The procedure trims in trim mode at 27 C and the corner's own supply, at most 8 short transients, whatever the point, so the three points share those transients: each code is simulated once, by the first point that is free to take it, and the others read its result from spec/trim/tester/. Each point then runs the stored code once in transmission at its own supply and temperature, and the corner itself also runs the model. While it runs it prints the progress of the corner's own point from the bench's log. It took 5 minutes 48 seconds (12 CPU-minutes) at tt on a fresh clone with an empty HOME, on an 8-core machine that three other simulation jobs shared at the same time. The results are in build/trim (spec/table.md and spec/values.csv, and each point's log and runs under spec/trim/), and build/trim.log holds what `signoff sim` printed. It exits non-zero while any row that it prints misses its limit, which is the case today: the output power, drain-at-turn-on and code rows are unmet on this stage (signoff/pending).

Run the tests (Python unit tests, then `signoff run` whole on every configuration in signoff/):

    make test

Other targets: `make search` (the stage search, recorded in doc/records.rst), `make sweep` (every code at three corners and five supplies on the schematic, then at each corner's supply on the extracted core, each beside the model's sweep, recorded in doc/records.rst), `make plots` (the datasheet's plots from what `make trim` leaves in build/trim, and the extracted sweep where `make sweep` has run), `make record` (the sign-off figures into the Datasheet and the bench times into doc/records.rst, from the runs of `make test`), `make review` (the design-review benches once at typical), `make tables` and `make sizing`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build machine. It simulates every bench at the typical, slow and fast corners, holds each figure to the specification's rows in signoff/ravtrim.limits.toml, and plants the faults listed in the configuration. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures that all stand in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits/ | One leaf block a file as a SPICE subcircuit, and ravtrim.spice, which wires them |
| benches/ | ngspice decks and the external network |
| ravtrim/ | Trim procedure, the stage model, measurements, bench commands, stage search, sweep record, plots, tables and sizing |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests, their cases and the planted faults |
| layout/ | One KLayout script a drawn block (pa_stage, trim_bank, driver_last), each writing its GDS to build/layout and its picture to doc/ |
| doc/ | Datasheet, design review, design failures, recorded runs, plots and layout pictures |

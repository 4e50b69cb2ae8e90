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

Every block stands as a schematic, and the core (pa_stage, trim_bank and driver_last) is drawn in KLayout (`make layout`), passes DRC and LVS in its own configuration and runs extracted in the macro's rows. The stage was set by a committed search on transistors (`make search`). It meets every stress row on the extracted core, but it cannot deliver the power or the efficiency that the specification asks for: the cascode's channel charge below the knee, larger in the extracted stack than in the schematic device, and the cascode gate voltage that the stress rows allow bound the stack. After three recorded attempts pout_tt, pout, pae, von, function_tt and function are out of reach. The Python model (ravtrim/model.py) agrees with the extracted transistors on PAE within 1.4 points at the trimmed code at every corner, and it shows, as the transistor sweep does, that PAE rises across the whole bank while the FLAG-low window lies at its bottom, so the code row fails by 14 to 15 LSB.

The Datasheet (in doc/) gives the ports, the trim procedure for a tester, every row at tt, ss and ff with its source and run, the model, and the rows out of reach with their analysis. The causes and attempts are in doc/failures.rst, the review and its cases in doc/design_review.rst, the long runs, the code sweeps, the search, the drawn core and the crossings in doc/records.rst, and every open row in signoff/pending.

The main figures are below; the Datasheet, section Specification rows, holds every row at every corner with its source and run.

| Figure | Value | Limit | Run | Source |
| --- | --- | --- | --- | --- |
| Output power after trim | -0.67 dBm | at least 10 dBm (tt) | trim bench, tt, sign-off run | extracted core |
| PAE after trim, driver included | 5.4 % | at least 30 % | trim bench, tt, sign-off run | extracted core |
| Total supply power after trim | 15.5 mW | at most 45 mW | trim bench, tt, sign-off run | extracted core |
| Trimmed code | 0 (FLAG low at codes 0 and 1) | | trim bench, tt, sign-off run | extracted core |
| Drain at turn-on after trim | 12.2 % of VDD | at most 10 % | trim bench, tt, sign-off run | extracted core |
| Switch node at turn-on after trim | 15.9 % of VDD | printed | trim bench, tt, sign-off run | extracted core |
| Drain at turn-on at the reset code | 13.5 % of VDD | printed | trim bench, tt, sign-off run | extracted core |
| Switch node peak at 1.26 V, worst corner | 0.95 V | at most 1.32 V | trim bench, sign-off run | extracted core |
| Cascode peak at 1.26 V, worst corner | 3.52 V | at most 3.6 V | trim bench, ff at -20 C, sign-off run | extracted core |
| Trimmed code and drain at turn-on at ff | 1, 0.8 % of VDD | at most 10 % | trim bench, ff, sign-off run | extracted core |
| Trim at ss | no code qualifies, 24.3 % of VDD at the reset code | at most 10 % | trim bench, ss, sign-off run | extracted core |
| Model PAE against the transistors at the trimmed code | 1.23 points (tt), 1.31 (ss), 0.88 (ff) | at most 3 points | trim bench, one run a corner | model and extracted core |
| Procedure's code against the model's best-PAE code | 15 LSB (tt), no code (ss), 14 LSB (ff) | at most 1 LSB | trim bench, one run a corner | model |
| Output power at the reset code | -0.41 dBm | at least 10 dBm | whole bench, tt, sign-off run | extracted core |
| Best output power within the stress rows, hard-switched | 5.63 dBm at 17.8 % PAE | | stage search, tt | schematic |
| Stack on-resistance | 8.75 ohm (11.70 at ss) | at most 12 ohm | stack_ron bench, pa_stage configuration | extracted pa_stage |
| Trim step error | 0.23 LSB of 8.08 fF | at most 0.5 LSB | bank_step bench, trim_bank configuration | extracted trim_bank |
| GATE edge into the switch | 27.5 ps | at most 60 ps | driver_last_edges bench, driver_last configuration | extracted driver_last |

The figures above come from the sign-off run (`signoff run signoff/CONFIG.toml`, as in .ci/run) of the commit that last changed this table, at tt unless the table says otherwise, from `make search`, or, for the model's two rows, from one trim-bench run a corner (`signoff sim signoff/ravtrim.toml trim --corner C`) on this commit. Where the source says extracted core, pa_stage runs from its extraction with capacitance and its lumped wiring resistance, and trim_bank and driver_last from their extraction with resistance; the other blocks are schematics. The sign-off run in CI prints every row at every corner.

## Commands

You need ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with its venv module, and `signoff`. The Makefile makes its own Python environment in build/venv with the packages that the project imports (numpy, scipy, matplotlib, pytest) the first time a target needs it.

Run the trim procedure at typical on the transistors and print the code it returns with the final run's figures:

    make trim

`make trim` builds the drawn core's layout when it is missing, then runs the trim bench at tt through `signoff sim` at three points: the corner itself (1.2 V, 27 C) and the two stress points (1.26 V at -20 C and at 85 C), three transients side by side. At each point the procedure trims in trim mode at 27 C, at most 8 short transients, and then runs the stored code once in transmission; the corner itself also runs the model. While it runs it prints the progress of the corner's own point from the bench's log. It takes TRIMTIME on this machine's 8 cores. The results are in build/trim (spec/table.md and spec/values.csv, and each point's log and runs under spec/trim/), and build/trim.log holds what `signoff sim` printed. It exits non-zero while any row that it prints misses its limit, which is the case today: the output power, drain-at-turn-on and code rows are unmet on this stage (signoff/pending).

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

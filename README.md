# ravtrim-classe

ravtrim is a hard macro for IHP SG13G2 that drives a 2.5 GHz cascode class-E power stage from a 1.2 V supply into 50 ohm through an external DC-feed inductor, series tank and match. An sg13_lv switch sits under an sg13_hv cascode whose gate is biased from the 3.3 V rail. A four-bit cap_cmim bank trims the shunt capacitance at the drain, and an on-chip sense compares the drain voltage at switch turn-on with a tenth of VDD and raises FLAG when zero-voltage switching (ZVS) is lost. The trim procedure, Python product code, steps the code, reads FLAG and the supply current, and returns the code to store. The macro is the 12 mW slice of a binary-weighted quantized digital amplifier.

```
 CLK ─50Ω─► driver_chain ─VIN_LAST─► driver_last ─GATE─► pa_stage ─DRAIN─┬─► network.sp ─► 50 Ω
                 │  PH                                  ▲ CASG            ├─ trim_bank ◄─ level_shift ×4 ◄─ CODE[3:0]
                 ├─► timing_replica ─SAMPLE─┐      cascode_bias ◄─ VBIAS  └─ zvs_divider ─ DIV
                 │  PHB                     ├─► zvs_sampler ◄─ DIV, REF (zvs_ref, VDD/40)
                 └─────────────────────────►┘      │ HOLDP, HOLDN
                                       STROBE ───► strongarm (NOR latch) ─► FLAG
```

## Status

This is a first cut on the schematic. Every leaf block exists as transistors and the whole circuit runs at every corner, but the stage does not yet reach zero-voltage switching at any trim code, so output power, PAE and the drain voltage at turn-on miss their limits, and the procedure returns code 0. The sense turns FLAG high near 11% of VDD at tt and ff, but not at ss, and its mismatch spread is above its limits. The causes and the attempts so far are in doc/failures.rst, the review and its cases in doc/design_review.rst, the long runs in doc/records.rst, and every open row stands in signoff/pending. No block is drawn yet, and the Python model is not built.

| Figure | Value | Limit | Run | Source |
| --- | --- | --- | --- | --- |
| Output power after trim | 9.08 dBm | at least 10 dBm (tt) | trim bench, tt | schematic |
| PAE after trim, driver included | 24.1 % | at least 30 % | trim bench, tt | schematic |
| Total supply power after trim | 33.4 mW | at most 45 mW | trim bench, tt | schematic |
| Drain at turn-on after trim | 67 % of VDD | at most 10 % | trim bench, tt | schematic |
| Drain at turn-on at the reset code | 70 % of VDD | printed | trim bench, tt | schematic |
| Trimmed code | 0 (FLAG high at every code) | | trim bench, tt | schematic |
| Switch node peak at 1.26 V | 1.74 V | at most 1.32 V | trim bench, tt at -20 C | schematic |
| Flag threshold at the drain | 11.4 % of VDD | 9 to 11 % | threshold bench, tt | schematic |
| Cascode bias settling | 2.9 us | at most 5 us | startup bench, tt | schematic |

The figures above come from `signoff sim signoff/ravtrim.toml BENCH --corner tt` with the bench named in the table, on the schematics of the commit that last changed this table. The sign-off run in CI prints every row at every corner.

## Commands

You need ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy and scipy, and `signoff`.

Run the trim procedure at typical on the transistors and print the code it returns with the final run's figures:

    make trim

Run the tests (Python unit tests, then `signoff run` whole on every configuration in signoff/):

    make test

Other targets: `make sweep` (every code at three corners and five supplies, recorded), `make review` (the design-review benches once at typical), `make tables` and `make sizing`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build machine. It simulates every bench at the typical, slow and fast corners, holds each figure to the specification's rows in signoff/ravtrim.limits.toml, and plants the faults listed in the configuration. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures that all stand in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits/ | One leaf block a file as a SPICE subcircuit, and ravtrim.spice, which wires them |
| benches/ | ngspice decks and the external network |
| ravtrim/ | Trim procedure, measurements, bench commands, tables and sizing |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests, their cases and the planted faults |
| doc/ | Design review and design failures |

# ravtrim-classe

ravtrim is a hard macro for IHP SG13G2 that drives a 2.5 GHz cascode class-E power stage from a 1.2 V supply into 50 ohm through an external DC-feed inductor, series tank and match. An sg13_lv switch sits under an sg13_hv cascode whose gate is biased from the 3.3 V rail. A four-bit cap_cmim bank trims the shunt capacitance at the drain, and an on-chip sense compares the drain voltage at switch turn-on with a tenth of VDD and raises FLAG when zero-voltage switching (ZVS) is lost. The trim procedure, Python product code, steps the code, reads FLAG and the supply current, and returns the code to store. The macro is the 12 mW slice of a binary-weighted quantized digital amplifier.

```
 CLK ─50Ω─► driver_chain ─VIN_LAST─► driver_last ─GATE─► pa_stage ─DRAIN─┬─► network.sp ─► 50 Ω
                 │  PH        │                         ▲ CASG            ├─ trim_bank ◄─ level_shift ×4 ◄─ CODE[3:0]
                 ├─► timing_replica ─SAMPLE─┐      cascode_bias ◄─ VBIAS  └─ zvs_divider ─ DIV
                 │            VIN_LAST ─────├─► zvs_sampler ◄─ DIV, REF (zvs_ref, VDD/40)
                 │                          │      │ HOLDP, HOLDN
                                       STROBE ───► strongarm (double tail, NOR latch) ─► FLAG
```

## Status

This is the schematic of every block, with the stage set by a committed search on transistors (`make search`). The stage meets every stress row, but it cannot deliver the power or the efficiency that the specification asks for. The cascode's channel charge below the knee and the cascode gate voltage that the 1.32 V switch-node row allows bound the stack, and after three recorded attempts pout_tt, pout, pae, von, function_tt and function are out of reach with the figures below. Under the plan's order a FLAG-low trim window ranks above PAE, so the chosen point runs at low power with a window at tt and ff. The stage has no window at ss, and the sense trips near 7% of VDD on the real drain waveform, against 10.7% on the slow ramp of the threshold bench. At tt the procedure returns code 1 with the drain at 6.3% of VDD at turn-on. The causes and attempts are in doc/failures.rst, the review and its cases in doc/design_review.rst, the long runs and the search in doc/records.rst, and every open row in signoff/pending. No block is drawn yet, and the Python model is not built.

| Figure | Value | Limit | Run | Source |
| --- | --- | --- | --- | --- |
| Output power after trim | -0.85 dBm | at least 10 dBm (tt) | trim bench, tt | schematic |
| PAE after trim, driver included | 4.7 % | at least 30 % | trim bench, tt | schematic |
| Total supply power after trim | 16.9 mW | at most 45 mW | trim bench, tt | schematic |
| Trimmed code | 1 (FLAG low at codes 0 to 2) | | trim bench, tt | schematic |
| Drain at turn-on after trim | 6.3 % of VDD | at most 10 % | trim bench, tt | schematic |
| Switch node at turn-on after trim | 31.0 % of VDD | printed | trim bench, tt | schematic |
| Drain at turn-on at the reset code | 15.8 % of VDD | printed | trim bench, tt | schematic |
| Switch node peak at 1.26 V, worst corner | 1.28 V | at most 1.32 V | trim bench, ff at -20 C, sign-off run | schematic |
| Cascode peak at 1.26 V, worst corner | 2.99 V | at most 3.6 V | trim bench, ff at -20 C, sign-off run | schematic |
| Trimmed code and drain at turn-on at ff | 6, 3.7 % of VDD | at most 10 % | trim bench, ff, sign-off run | schematic |
| Trim at ss | no code qualifies, 38.6 % of VDD at the reset code | at most 10 % | trim bench, ss, sign-off run | schematic |
| Output power at the reset code | -0.79 dBm | at least 10 dBm | whole bench, tt | schematic |
| Best output power within the stress rows, hard-switched | 5.63 dBm at 17.8 % PAE | | stage search, tt | schematic |
| Flag threshold at the drain, slow ramp | 10.7 % of VDD | 9 to 11 % | threshold bench, tt | schematic |
| Comparator offset | 1.68 mV sigma over 30 samples | at most 3 mV | offset bench, tt | schematic |
| Cascode bias settling | 1.70 us | at most 5 us | startup bench, tt | schematic |
The figures above come from `signoff sim signoff/ravtrim.toml BENCH --corner tt` with the bench named in the table (the offset row with `--samples 30`), from `make search`, or from the sign-off run of .ci/run where the table says so, on the schematics of the commit that last changed this table. The sign-off run in CI prints every row at every corner.

## Commands

You need ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with its venv module, and `signoff`. The Makefile makes its own Python environment in build/venv with the packages that the project imports (numpy, scipy, matplotlib, pytest) the first time a target needs it.

Run the trim procedure at typical on the transistors and print the code it returns with the final run's figures:

    make trim

Run the tests (Python unit tests, then `signoff run` whole on every configuration in signoff/):

    make test

Other targets: `make search` (the stage search, recorded in doc/records.rst), `make sweep` (every code at three corners and five supplies, recorded), `make review` (the design-review benches once at typical), `make tables` and `make sizing`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build machine. It simulates every bench at the typical, slow and fast corners, holds each figure to the specification's rows in signoff/ravtrim.limits.toml, and plants the faults listed in the configuration. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures that all stand in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits/ | One leaf block a file as a SPICE subcircuit, and ravtrim.spice, which wires them |
| benches/ | ngspice decks and the external network |
| ravtrim/ | Trim procedure, measurements, bench commands, stage search, tables and sizing |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests, their cases and the planted faults |
| doc/ | Design review and design failures |

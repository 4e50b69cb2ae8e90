* ZVS drain divider
.subckt zvs_divider DRAIN DIV VSS

* Divide with one resistor unit throughout
* Every resistor is the same 12.3 kohm unit (rppd 0.5 x 24 um), so the DC ratio of
* 1/4 is set by the unit count alone and follows no sheet or contact spread.
XR1A DRAIN top1 VSS rppd w=0.5u l=24u b=0
XR1B top1 top2 VSS rppd w=0.5u l=24u b=0
XR1C top2 DIV VSS rppd w=0.5u l=24u b=0
XR2 DIV VSS VSS rppd w=0.5u l=24u b=0

* Bridge each top unit with its own capacitor
* Three 121 fF bridges in series make the 40 fF top capacitance, which loads the drain
* with 37 fF. A single top capacitor leaves the string's 5 fF per node charging
* through the units within the carrier period, and DIV then carries that memory
* into the next turn-on. The bottom plates face the drain side.
XC1A top1 DRAIN cap_cmim w=8.95u l=8.95u
XC1B top2 top1 cap_cmim w=8.95u l=8.95u
XC1C DIV top2 cap_cmim w=8.95u l=8.95u

* Set the bottom capacitance
* With the sampler's 75 fF C1 switching on DIV, the value is set on the held
* difference HOLDP - HOLDN against the drain at turn-on at tt, not on the AC ratio,
* so that the pedestal common to the DIV and REF paths cancels. A single-ended
* setting on HOLDP alone left the held difference 11% of VDD off at tt.
XC2 DIV VSS cap_cmim w=7.66u l=7.66u

* Add wire loads
XWD DRAIN VSS cparasitic c=3f
XWV DIV VSS cparasitic c=2f
.ends

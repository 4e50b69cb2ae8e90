* ZVS drain divider
.subckt zvs_divider DRAIN DIV VSS

* top string, three units, each bridged by its own capacitor
* Every resistor is the same 12.3 kohm unit (0.5 x 24 um), so the DC ratio is set by
* the unit count alone. Each unit of the top string carries a 121 fF bridge. Without
* the bridges the string's own 5 fF per node charges through 12.3 kohm in a tenth of a
* third of a carrier period, and DIV carries that memory into the next turn-on.
XR1A DRAIN top1 VSS rppd w=0.5u l=24u b=0
XR1B top1 top2 VSS rppd w=0.5u l=24u b=0
XR1C top2 DIV VSS rppd w=0.5u l=24u b=0
XC1A top1 DRAIN cap_cmim w=8.95u l=8.95u
XC1B top2 top1 cap_cmim w=8.95u l=8.95u
XC1C DIV top2 cap_cmim w=8.95u l=8.95u

* bottom resistor and capacitor
* The bottom capacitor, the sampler's C1 and the parasitics at DIV make three times
* the 40 fF of the top string at the carrier.
XR2 DIV VSS VSS rppd w=0.5u l=24u b=0
XC2 DIV VSS cap_cmim w=7.66u l=7.66u

* wire loads
XWD DRAIN VSS cparasitic c=3f
XWV DIV VSS cparasitic c=2f
.ends

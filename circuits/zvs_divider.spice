* ZVS drain divider
.subckt zvs_divider DRAIN DIV VDD VSS

* Divide with one resistor unit throughout
* Every resistor is the same 12.3 kohm unit (rppd 0.5 x 24 um), so the DC ratio of
* 1/4 is set by the unit count alone. The bottom unit returns to VDD, not VSS, so
* DIV rests 0.75 VDD up, where the buffer's NMOS follower works. The drain's mean
* is VDD, so the string carries no mean current in either mode.
XR1A DRAIN top1 VSS rppd w=0.5u l=24u b=0
XR1B top1 top2 VSS rppd w=0.5u l=24u b=0
XR1C top2 DIV VSS rppd w=0.5u l=24u b=0
XR2 DIV VDD VSS rppd w=0.5u l=24u b=0

* Bridge each top unit with its own capacitor
* Three 8 um bridges in series make about 33 fF of top capacitance. A single top
* capacitor leaves the string's 5 fF per node charging through the units within the
* carrier period. The bottom plates face the drain side.
XC1A top1 DRAIN cap_cmim w=8.0u l=8.0u
XC1B top2 top1 cap_cmim w=8.0u l=8.0u
XC1C DIV top2 cap_cmim w=8.0u l=8.0u

* Set the bottom capacitance with the buffer's gate in place
* The follower's gate is part of the bottom capacitance and changes over the hump,
* so the value is set on the held difference at tt, not on the AC ratio.
XC2 DIV VSS cap_cmim w=5.8u l=5.8u

* Add wire loads
XWD DRAIN VSS cparasitic c=3f
XWV DIV VSS cparasitic c=2f
.ends

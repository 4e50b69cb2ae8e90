* binary shunt trim bank
.subckt trim_bank DRAIN TG0 TG1 TG2 TG3 VDD VSS

* plate bias near 0.8 V
* Off plates follow about 85% of the drain swing around this level, so it is
* set high enough that a plate never pulls below the switch's junction clamp
* and low enough that the plate peak stays under 3.6 V at 1.26 V.
* A 1:2 split of 50 and 100 kohm draws 8 uA, and 0.6 pF holds the node
* against the plates' coupled ripple.
* The divider resistors are drawn folded in 24 um stripes, so l is one stripe
* and b the bends, as the layout has them: 96 um as 4 stripes and 192 um as 8.
* The model adds the bends to the length.
XRB1 VDD pbias VSS rppd w=0.5u l=24u b=3
XRB2 pbias VSS VSS rppd w=0.5u l=24u b=7
XCB pbias VSS cap_cmim w=20u l=20u

* bit 0, one unit
* The 2.5 um unit gives an effective step near 8 fF at tt, so the bottom
* codes step as finely as the window at tt needs. Each plate takes its bias
* through about 50 kohm of rhigh, ten times the reactance of a unit at the
* carrier. A 200 kohm rppd plate resistor put about 36 fF of body
* capacitance on every plate, the same on bit 0 as on bit 3, so the small
* bits lost most of their step (bank_step bench, step error 2.1 LSB). The
* short rhigh body keeps that load to a few fF.
XC0 DRAIN p0 cap_cmim w=2.5u l=2.5u
XS0 p0 TG0 VSS VSS sg13_hv_nmos w=2.37u l=0.45u ng=1
XR0 p0 pbias VSS rhigh w=0.5u l=18u b=0

* bit 1, two units
XC1A DRAIN p1 cap_cmim w=2.5u l=2.5u
XC1B DRAIN p1 cap_cmim w=2.5u l=2.5u
XS1 p1 TG1 VSS VSS sg13_hv_nmos w=4.75u l=0.45u ng=1
XR1 p1 pbias VSS rhigh w=0.5u l=18u b=0

* bit 2, four units
XC2A DRAIN p2 cap_cmim w=2.5u l=2.5u
XC2B DRAIN p2 cap_cmim w=2.5u l=2.5u
XC2C DRAIN p2 cap_cmim w=2.5u l=2.5u
XC2D DRAIN p2 cap_cmim w=2.5u l=2.5u
XS2 p2 TG2 VSS VSS sg13_hv_nmos w=9.5u l=0.45u ng=2
XR2 p2 pbias VSS rhigh w=0.5u l=18u b=0

* bit 3, eight units
* Switch widths scale with the unit and the bit weight, so each bit keeps the
* same on resistance against its reactance (under a tenth) and the same
* off-state residual, which keeps the effective steps binary. The off plates
* peak at 1.71 V at worst at 1.26 V (trim bench, ff, -20 C). Bits 2 and 3 are
* written with ng above 1, where the extraction lists one-finger devices. The
* hv card's fixed gate resistance is negligible on gates this small (about 1 ps
* against the 64 ps of a carrier radian), and the on conductance is the same,
* but the drawn fingers carry 17% more off drain capacitance and 8 to 18% more
* gate capacitance than the ng=4 instance (bank_split bench, tt, ss and ff). The
* macro's rows run the extracted bank, so only make search sees the difference.
XC3A DRAIN p3 cap_cmim w=2.5u l=2.5u
XC3B DRAIN p3 cap_cmim w=2.5u l=2.5u
XC3C DRAIN p3 cap_cmim w=2.5u l=2.5u
XC3D DRAIN p3 cap_cmim w=2.5u l=2.5u
XC3E DRAIN p3 cap_cmim w=2.5u l=2.5u
XC3F DRAIN p3 cap_cmim w=2.5u l=2.5u
XC3G DRAIN p3 cap_cmim w=2.5u l=2.5u
XC3H DRAIN p3 cap_cmim w=2.5u l=2.5u
XS3 p3 TG3 VSS VSS sg13_hv_nmos w=19u l=0.45u ng=4
XR3 p3 pbias VSS rhigh w=0.5u l=18u b=0
.ends

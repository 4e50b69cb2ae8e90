* binary shunt trim bank
.subckt trim_bank DRAIN TG0 TG1 TG2 TG3 VDD VSS

* plate bias near 0.8 V
* Off plates follow about 85% of the drain swing around this level, so it is
* set high enough that a plate never pulls below the switch's junction clamp
* and low enough that the plate peak stays under 3.6 V at 1.26 V.
* A 1:2 split of 50 and 100 kohm draws 8 uA, and 0.6 pF holds the node
* against the plates' coupled ripple.
XRB1 VDD pbias VSS rppd w=0.5u l=96u b=0
XRB2 pbias VSS VSS rppd w=0.5u l=192u b=0
XCB pbias VSS cap_cmim w=20u l=20u

* bit 0, one 13.1 fF unit
* The unit and the 0.2 pF range come from the stage search's shunt scan. They
* hold four codes of the FLAG-low window at tt and twelve at ff for a trip
* anywhere from 7 to 11% of VDD, with code 15 above the window. ss has no
* window at any shunt. Each plate takes its bias through 200 kohm, which holds
* even this bit's charge over many carrier periods and costs almost no Q.
XC0 DRAIN p0 cap_cmim w=2.9u l=2.9u
XS0 p0 TG0 VSS VSS sg13_hv_nmos w=2.37u l=0.45u ng=1
XR0 p0 pbias VSS rppd w=0.5u l=384u b=0

* bit 1, two units
XC1A DRAIN p1 cap_cmim w=2.9u l=2.9u
XC1B DRAIN p1 cap_cmim w=2.9u l=2.9u
XS1 p1 TG1 VSS VSS sg13_hv_nmos w=4.75u l=0.45u ng=1
XR1 p1 pbias VSS rppd w=0.5u l=384u b=0

* bit 2, four units
XC2A DRAIN p2 cap_cmim w=2.9u l=2.9u
XC2B DRAIN p2 cap_cmim w=2.9u l=2.9u
XC2C DRAIN p2 cap_cmim w=2.9u l=2.9u
XC2D DRAIN p2 cap_cmim w=2.9u l=2.9u
XS2 p2 TG2 VSS VSS sg13_hv_nmos w=9.5u l=0.45u ng=2
XR2 p2 pbias VSS rppd w=0.5u l=384u b=0

* bit 3, eight units
* Switch widths scale with the unit and the bit weight, so each bit keeps the
* same on resistance against its reactance (under a tenth) and the same
* off-state residual, which keeps the effective steps binary. The off plates
* peak at 2.46 V at worst at 1.26 V (stage search, tt, -20 C).
XC3A DRAIN p3 cap_cmim w=2.9u l=2.9u
XC3B DRAIN p3 cap_cmim w=2.9u l=2.9u
XC3C DRAIN p3 cap_cmim w=2.9u l=2.9u
XC3D DRAIN p3 cap_cmim w=2.9u l=2.9u
XC3E DRAIN p3 cap_cmim w=2.9u l=2.9u
XC3F DRAIN p3 cap_cmim w=2.9u l=2.9u
XC3G DRAIN p3 cap_cmim w=2.9u l=2.9u
XC3H DRAIN p3 cap_cmim w=2.9u l=2.9u
XS3 p3 TG3 VSS VSS sg13_hv_nmos w=19u l=0.45u ng=4
XR3 p3 pbias VSS rppd w=0.5u l=384u b=0

* wire loads
XWD DRAIN VSS cparasitic c=12f
XWP3 p3 VSS cparasitic c=4f
.ends

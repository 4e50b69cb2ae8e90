* ZVS reference, VDD/40
.subckt zvs_ref VDD REF VSS

* Divide by 40 with thirteen units over three
* Thirteen units in series over three in parallel give exactly 1/40 from one unit
* (rppd 0.5 x 16 um), whatever the sheet and contact spread. The string draws 11 uA.
XRT1 VDD t1 VSS rppd w=0.5u l=16u b=0
XRT2 t1 t2 VSS rppd w=0.5u l=16u b=0
XRT3 t2 t3 VSS rppd w=0.5u l=16u b=0
XRT4 t3 t4 VSS rppd w=0.5u l=16u b=0
XRT5 t4 t5 VSS rppd w=0.5u l=16u b=0
XRT6 t5 t6 VSS rppd w=0.5u l=16u b=0
XRT7 t6 t7 VSS rppd w=0.5u l=16u b=0
XRT8 t7 t8 VSS rppd w=0.5u l=16u b=0
XRT9 t8 t9 VSS rppd w=0.5u l=16u b=0
XRT10 t9 t10 VSS rppd w=0.5u l=16u b=0
XRT11 t10 t11 VSS rppd w=0.5u l=16u b=0
XRT12 t11 t12 VSS rppd w=0.5u l=16u b=0
XRT13 t12 tap VSS rppd w=0.5u l=16u b=0
XRB1 tap VSS VSS rppd w=0.5u l=16u b=0
XRB2 tap VSS VSS rppd w=0.5u l=16u b=0
XRB3 tap VSS VSS rppd w=0.5u l=16u b=0

* Match the source impedance of DIV
* The series resistor brings REF to the 9.2 kohm of DIV and the capacitor to its
* 166 fF, so that S1's charge and its recovery look the same on both paths.
XRS tap REF VSS rppd w=0.5u l=12.5u b=0
XCR REF VSS cap_cmim w=9.32u l=9.32u

* Add wire load
XWR REF VSS cparasitic c=2f
.ends

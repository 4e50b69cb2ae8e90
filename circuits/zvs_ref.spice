* ZVS reference, VDD/40
.subckt zvs_ref VDD REF VSS

* top string, thirteen units in series
* Unit resistors (0.5 x 16 um) keep the ratio at 1/40 over sheet and contact spread:
* thirteen in series over three in parallel.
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

* bottom, three units in parallel
XRB1 tap VSS VSS rppd w=0.5u l=16u b=0
XRB2 tap VSS VSS rppd w=0.5u l=16u b=0
XRB3 tap VSS VSS rppd w=0.5u l=16u b=0

* series resistor
* Brings the source resistance up to that of DIV (about 9 kohm) so that charge from the
* sampler settles on REF as it does on DIV.
XRS tap REF VSS rppd w=0.5u l=12.5u b=0

* decoupling, matched to the capacitance at DIV
XCR REF VSS cap_cmim w=9.32u l=9.32u

* wire load
XWR REF VSS cparasitic c=2f
.ends

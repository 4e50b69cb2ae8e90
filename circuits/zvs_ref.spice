* ZVS reference, VDD/40 above the divider's rest level
.subckt zvs_ref SENSE_EN VDD REF VSS

* Tap VDD/10
* Twelve units from VDD over three in parallel give exactly VDD/10 at the tap with
* the four-unit string to VDD loading it, whatever the sheet and contact spread, so
* REF rests VDD/40 above the divider's rest level.
* The tap returns to VSS through XSW only while SENSE_EN is high. With SENSE_EN low
* the tap floats up to VDD and no string draws current.
XRT1 VDD t1 VSS rppd w=0.5u l=24u b=0
XRT2 t1 t2 VSS rppd w=0.5u l=24u b=0
XRT3 t2 t3 VSS rppd w=0.5u l=24u b=0
XRT4 t3 t4 VSS rppd w=0.5u l=24u b=0
XRT5 t4 t5 VSS rppd w=0.5u l=24u b=0
XRT6 t5 t6 VSS rppd w=0.5u l=24u b=0
XRT7 t6 t7 VSS rppd w=0.5u l=24u b=0
XRT8 t7 t8 VSS rppd w=0.5u l=24u b=0
XRT9 t8 t9 VSS rppd w=0.5u l=24u b=0
XRT10 t9 t10 VSS rppd w=0.5u l=24u b=0
XRT11 t10 t11 VSS rppd w=0.5u l=24u b=0
XRT12 t11 tap VSS rppd w=0.5u l=24u b=0
XRB1 tap foot VSS rppd w=0.5u l=24u b=0
XRB2 tap foot VSS rppd w=0.5u l=24u b=0
XRB3 tap foot VSS rppd w=0.5u l=24u b=0

* Switch the tap's foot, wide so its 10 ohm moves REF by under 0.1 mV
XSW foot SENSE_EN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8

* Decouple the tap, so the string below sees a source as stiff as the drain
XCT tap VSS cap_cmim w=26u l=26u

* Divide as the drain divider does, with its own units and bridges
XR1A tap top1 VSS rppd w=0.5u l=24u b=0
XR1B top1 top2 VSS rppd w=0.5u l=24u b=0
XR1C top2 REF VSS rppd w=0.5u l=24u b=0
XR2 REF VDD VSS rppd w=0.5u l=24u b=0
XC1A top1 tap cap_cmim w=8.0u l=8.0u
XC1B top2 top1 cap_cmim w=8.0u l=8.0u
XC1C REF top2 cap_cmim w=8.0u l=8.0u
XC2 REF VSS cap_cmim w=5.8u l=5.8u

* Add wire load
XWR REF VSS cparasitic c=2f
.ends

* switch driver chain
.subckt driver_chain CLK PHB PH VIN_LAST VDD VSS

* input stage, near-balanced so its threshold stays at mid-rail for the 30 ps clock edges
XMN1 PHB CLK VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1
XMP1 PHB CLK VDD VDD sg13_lv_pmos w=10.5u l=0.13u ng=3

* second stage, nmos-heavy so GATE falls early and the duty centres at the switch threshold
XMN2 PH PHB VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
XMP2 PH PHB VDD VDD sg13_lv_pmos w=33.6u l=0.13u ng=8

* predriver, fanout about 2.3 into driver_last
* Halved with driver_last and the switch, then skewed pmos-heavy so that
* GATE falls earlier and its duty at the switch threshold sits near the 50.3%
* of the stage search's chosen point (50.4% at tt, driver bench).
XMN3 VIN_LAST PH VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
XMP3 VIN_LAST PH VDD VDD sg13_lv_pmos w=42u l=0.13u ng=10

* wire loads
XWV VIN_LAST VSS cparasitic c=10f
XWP PH VSS cparasitic c=3f
.ends

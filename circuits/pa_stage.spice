* class-E cascode stack
.subckt pa_stage DRAIN GATE CASG VSS

* lv switch, about 1.7 ohm on at 1.2 V gate
XSW mid GATE VSS VSS sg13_lv_nmos w=384u l=0.13u ng=96

* hv cascode, about 4.2 ohm on with CASG near 1.87 V
* Below about 1 V on the drain its channel joins the drain node, so the stack
* holds about 1.8 pC under the knee. A wider cascode lowers the on-resistance
* but adds that charge one for one.
XCAS DRAIN CASG mid VSS sg13_hv_nmos w=576u l=0.45u ng=96

* fixed part of the shunt, about 0.46 pF
* With the bank near 0.27 pF at code 8, the divider and the wiring, the
* drain sees the 0.79 pF that the network search settled on.
XCSH DRAIN VSS cap_cmim w=17.5u l=17.5u

* wire loads
XWD DRAIN VSS cparasitic c=20f
XWM mid VSS cparasitic c=10f
XWG GATE VSS cparasitic c=15f
.ends

* class-E cascode stack
.subckt pa_stage DRAIN GATE CASG VSS

* lv switch, about 3.4 ohm on at 1.2 V gate
* Halved from 384 um by the stage search. At the CASG that the 1.32 V
* switch-node row allows, the cascode limits the current, so a wider switch
* only adds gate charge and driver power.
XSW mid GATE VSS VSS sg13_lv_nmos w=192u l=0.13u ng=48

* hv cascode, widened to 864 um by the stage search
* With CASG near 1.32 V its overdrive is small, so it carries about 27 mA at
* 0.3 V on the drain with the switch on (stage search, DC sweep at tt). Below
* about 1 V on the drain its channel joins the drain node and adds its charge.
XCAS DRAIN CASG mid VSS sg13_hv_nmos w=864u l=0.45u ng=144

* fixed shunt, about 0.22 pF
* The stage search's shunt scan puts code 0 just inside the FLAG-low window
* at tt and ff with 0.28 pF here. The search's bench has no ZVS divider, so
* the 39 fF that the divider adds at the drain (divider bench, tt) is taken
* off, and 20 fF more, one and a half codes, centres the window that the
* sense really reads at tt (trim bench) on the bottom codes.
XCSH DRAIN VSS cap_cmim w=12.14u l=12.14u

* wire loads
XWD DRAIN VSS cparasitic c=20f
XWM mid VSS cparasitic c=10f
XWG GATE VSS cparasitic c=15f
.ends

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

* fixed shunt, about 0.12 pF
* Set on the whole circuit with the drawn core extracted (shunt scan at tt,
* 0 to 0.22 pF). The drawn stack adds about 65 fF at the drain above the
* knee and its per-finger cascode holds more than twice the schematic's
* charge below it, so the drain at turn-on bottoms out near 9.4% of VDD at
* code 0 with this shunt, and FLAG reads low at codes 0 to 3.
XCSH DRAIN VSS cap_cmim w=9u l=9u
.ends

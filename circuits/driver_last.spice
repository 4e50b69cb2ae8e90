* switch driver last stage
.subckt driver_last VIN_LAST GATE VDD VSS

* pull-down, wide enough to pull the switch channel charge out fast and keep the duty centred
* Halved with the switch from 80 um.
XMN GATE VIN_LAST VSS VSS sg13_lv_nmos w=40u l=0.13u ng=10

* pull-up, GATE rise under 40 ps at tt with the Miller charge of a hard turn-on
* Halved with the switch, from 200 um.
XMP GATE VIN_LAST VDD VDD sg13_lv_pmos w=100u l=0.13u ng=25

.ends

* switch driver last stage
.subckt driver_last VIN_LAST GATE VDD VSS

* pull-down, wide enough to pull the switch channel charge out fast and keep the duty centred
XMN GATE VIN_LAST VSS VSS sg13_lv_nmos w=80u l=0.13u ng=20

* pull-up, GATE rise under 40 ps at tt with the Miller charge of a hard turn-on
XMP GATE VIN_LAST VDD VDD sg13_lv_pmos w=200u l=0.13u ng=50

* output strap
XWG GATE VSS cparasitic c=10f
.ends

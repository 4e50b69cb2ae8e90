* trim gate level shifter
.subckt level_shift CODE TG VDD VBIAS VSS

* code complement, minimum lv inverter
XMN1 CODEB CODE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 CODEB CODE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* pull-downs, about 4x the latch pmos current at ss with only VDD on the gate
* Their gates follow CODE, a static pin, so the hv card's fixed gate
* resistance does not matter.
XMN2 SETB CODE VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMN3 SET CODEB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2

* cross-coupled latch, weak and long so the pull-downs win
XMP2 SETB SET VBIAS VBIAS sg13_hv_pmos w=0.3u l=0.6u ng=1
XMP3 SET SETB VBIAS VBIAS sg13_hv_pmos w=0.3u l=0.6u ng=1

* output buffer, keeps the trim switch gate off the latch
XMN4 TG SETB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP4 TG SETB VBIAS VBIAS sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends

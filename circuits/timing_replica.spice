* sampler timing replica
.subckt timing_replica PH SAMPLE VDD VSS

* The copies are lighter and more skewed than a 1/24 scale of the driver, because the
* output stage adds about 20 ps that RGATE has to gain back before the switch threshold.

* predriver copy, nmos-heavy so RIN falls early, adding about 5% to the PH load
XMN1 RIN PH VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMP1 RIN PH VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=2

* last stage copy, pmos-heavy, loaded only by the output stage
XMN2 RGATE RIN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2
XMP2 RGATE RIN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2

* output stage, nmos-heavy so SAMPLE falls soon after RGATE passes the switch threshold
XMN3 SAMPLE RGATE VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMP3 SAMPLE RGATE VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=2
.ends

* sampler timing replica
.subckt timing_replica PH SAMPLE VDD VSS

* The copies are lighter and more skewed than a scale of the driver, because the
* output stage adds about 20 ps that RGATE has to gain back before the switch
* threshold. When the driver or the switch changes, retune the skew on XMN1 alone:
* each 0.6 um of its width moves SAMPLE's fall about 1.5 ps earlier at every corner.

* predriver copy, nmos-heavy so RIN falls early, adding about 8% to the PH load
* Retuned to 7.2 um for the pmos-heavy predriver, which puts the skew within
* -3.7 to 2.5 ps at every corner and both temperature ends (replica bench).
XMN1 RIN PH VSS VSS sg13_lv_nmos w=7.2u l=0.13u ng=4
XMP1 RIN PH VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=2

* last stage copy, pmos-heavy for an early RGATE rise, with a pull-down wide enough
* that SAMPLE rises within a third of a period at ss
XMN2 RGATE RIN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMP2 RGATE RIN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4

* output stage for the sampler's 60 fF of S1 gates, dummy drive and NOR input
* The 5 um PMOS brings SAMPLE to the rail at ss, and the 10 um NMOS sets the fall at
* the switch threshold.
XMN3 SAMPLE RGATE VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4
XMP3 SAMPLE RGATE VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2

* wire load
XWR RGATE VSS cparasitic c=2f
.ends

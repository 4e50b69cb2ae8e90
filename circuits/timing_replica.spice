* sampler timing replica
.subckt timing_replica PH SAMPLE VDD VSS

* The copies are lighter and more skewed than a scale of the driver, because the
* output stage adds about 20 ps that RGATE has to gain back before the switch
* threshold. When the driver or the switch changes, retune the skew on XMN1 first:
* each micron of its width moves SAMPLE's fall about 1.8 ps earlier at ss and
* 1.0 ps earlier at ff, so it trades the ss end against the ff end.

* predriver copy, nmos-heavy so RIN falls early
* Set on the extracted driver_last with the two 15.6 um S1 gates on SAMPLE.
XMN1 RIN PH VSS VSS sg13_lv_nmos w=14.8u l=0.13u ng=4
XMP1 RIN PH VDD VDD sg13_lv_pmos w=4.4u l=0.13u ng=2

* last stage copy, pmos-heavy for an early RGATE rise
* The 6 um pull-down lets SAMPLE rise early enough to reach the rail at ss, where
* the off phase is shortest.
XMN2 RGATE RIN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMP2 RGATE RIN VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4

* output stage for about 90 fF of S1 gates, dummy inverters and NOR input
* The 14 um PMOS brings SAMPLE to the rail at ss, and the 15 um NMOS sets the fall at
* the switch threshold.
XMN3 SAMPLE RGATE VSS VSS sg13_lv_nmos w=15u l=0.13u ng=5
XMP3 SAMPLE RGATE VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4

* wire load
XWR RGATE VSS cparasitic c=2f
.ends

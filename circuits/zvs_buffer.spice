* ZVS sense buffer
.subckt zvs_buffer IN OUT SENSE_EN VDD VSS

* Buffer the enable
XI1P enb SENSE_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI1N enb SENSE_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P en enb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XI2N en enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Set the sink current from one rppd
* With SENSE_EN low the resistor sits at ground and XMD holds the mirror gate low,
* so the buffer draws no current in transmission. A resistor-fed mirror has no
* dead state, so no start-up circuit is needed. XCB holds the mirror gate against
* the drain hump, which the sink's gate-drain capacitance would otherwise couple
* into the sink current.
XRB en nb VSS rppd w=1u l=5u b=0
XMR nb nb VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2
XMD nb enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCB nb VSS cap_cmim w=26u l=26u

* Sink, 1:10 on the mirror
XMS OUT nb VSS VSS sg13_lv_nmos w=60u l=0.5u ng=10

* Follower
* IN rests about 0.9 V up, because the divider's bottom returns to VDD, so OUT
* rests near 0.2 V, where S1 conducts well. Minimum length keeps the source and
* gate capacitance, which set the buffer's droop at the fifth harmonic, small
* against its transconductance.
XMF VDD IN OUT VSS sg13_lv_nmos w=32u l=0.13u ng=8

* Add wire load
XWO OUT VSS cparasitic c=3f
.ends

* ZVS sense buffer
.subckt zvs_buffer IN OUT SENSE_EN VDD VSS

* Buffer the enable
XI1P enb SENSE_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI1N enb SENSE_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P en enb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XI2N en enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Set the reference current with a beta multiplier
* A sink fed from an rppd on the enable followed VDD, the sheet resistance and the
* threshold, and the sense drew 11.2 mW at ff. XBMN1 and the eight-times wider
* XBMN2 run in weak inversion at about 6 uA, so the drop across XRK is near
* n kT/q ln 8 and the current goes roughly as T/R. The hot, high-sheet ss corner
* and the cold, low-sheet ff corner then land within a few percent of tt,
* independent of VDD. The loop
* devices are large and XBMP1 and XBMP2 are 4 um long because each buffer has
* its own reference, so their mismatch is an offset between DIV and REF.
XBMN1 nc nc VSS VSS sg13_lv_nmos w=40u l=1u ng=4
XBMN2 pg nc ns VSS sg13_lv_nmos w=320u l=1u ng=32
XRK ns VSS VSS rppd w=0.5u l=21.8u b=0
XBMP1 pg pg VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XBMP2 nc pg VDD VDD sg13_lv_pmos w=4u l=4u ng=1

* Copy the reference into the sink's mirror
* XBMP3 is ten loop units, about 60 uA, into a 1.5 um diode at the sink's current
* density. The diode's threshold spread sets much of the offset between the two
* buffers, and a larger diode costs current that the ff budget does not have.
XBMP3 nb pg VDD VDD sg13_lv_pmos w=40u l=4u ng=8
XMR nb nb VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=1

* Start the reference
* st stays low while the mirror gate is up, so XSK only pulls the PMOS gate down
* while the loop is dead. The 4 um XSP keeps the start-up's own current under
* a microampere.
XSP st nb en VDD sg13_lv_pmos w=0.5u l=4u ng=1
XSN st nb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSD st enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSK pg st VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Switch the bias off
* With SENSE_EN low XMD and XMD2 hold the NMOS gates low, XPD lifts the PMOS gate
* and the start-up sits on a grounded en, so the buffer draws no current in
* transmission. XCB holds the mirror gate against the drain hump, which the
* sink's gate-drain capacitance would otherwise couple into the sink current.
XMD nb enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2 nc enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPD pg en VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCB nb VSS cap_cmim w=26u l=26u

* Sink, 1:40 on the mirror
* About 2.6 mA in saturation at every corner. Less current lags the fall at the
* end of the hump and moves the held error at tt by about 1% of VDD for each 5%,
* and more takes the sense over 8 mW at ff.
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

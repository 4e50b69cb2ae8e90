* ZVS turn-on sampler, DIV and REF paths
.subckt zvs_sampler DIV REF SAMPLE VIN_LAST STROBE HOLDP HOLDN VDD VSS

* Sample the DIV path
* S1 tracks DIV while SAMPLE is high and opens on its fall. Its 90 ohm with the
* 75 fF C1 settles in about 7 ps near turn-on, which is what tracking the end of the
* hump needs. Above about 0.6 V on DIV it cuts off and C1 waits at that level for
* the fall, so the divider's bottom capacitor is set with C1 in place.
* C1 is at least C2 with the comparator's input pair (about 60 fF in saturation)
* and the wiring, so each copy moves HOLDP at least halfway to the new sample.
* The S1 dummy is one finger of the six of S1, because the slow SAMPLE edge sends
* most of S1's channel charge to DIV. The S2 dummy is half of S2, since C1 and C2
* take equal shares of its charge. C2 is kept small, because the pair's gate holds
* the level through a decision.
XS1P c1p SAMPLE DIV VSS sg13_lv_nmos w=7.8u l=0.13u ng=6
XD1P c1p sampleb c1p VSS sg13_lv_nmos w=1.3u l=0.13u ng=1
XC1P c1p VSS cap_cmim w=7u l=7u
XS2P HOLDP s2g c1p VSS sg13_lv_nmos w=1u l=0.13u ng=1
XD2P HOLDP s2gb HOLDP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC2P HOLDP VSS cap_cmim w=2.5u l=2.5u

* Sample the REF path, a copy of the DIV path
XS1N c1n SAMPLE REF VSS sg13_lv_nmos w=7.8u l=0.13u ng=6
XD1N c1n sampleb c1n VSS sg13_lv_nmos w=1.3u l=0.13u ng=1
XC1N c1n VSS cap_cmim w=7u l=7u
XS2N HOLDN s2g c1n VSS sg13_lv_nmos w=1u l=0.13u ng=1
XD2N HOLDN s2gb HOLDN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC2N HOLDN VSS cap_cmim w=2.5u l=2.5u

* Drive the S1 dummies, minimum inverter for two one-finger gates
XMSBP sampleb SAMPLE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMSBN sampleb SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Delay the fall of the strobe
* strx is STROBE or STROBE five stages late. It holds S2 open for about 0.5 ns after
* STROBE falls, until the comparator has reset and its kickback has left HOLDP and
* HOLDN. The three 0.5 um gates in the chain set that delay.
XMA1P sb1 STROBE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMA1N sb1 STROBE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA2P s2 sb1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
XMA2N s2 sb1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMA3P sb3 s2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
XMA3N sb3 s2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMA4P s4 sb3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
XMA4N s4 sb3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMA5P sb5 s4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMA5N sb5 s4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMX1P strx sb1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMX2P strx sb5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMX1N strx sb1 nx VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMX2N nx sb5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* Gate S2 by NOR of VIN_LAST, SAMPLE and strx
* VIN_LAST rises one driver_last delay before GATE falls, and SAMPLE follows GATE, so
* S2 is off before S1 starts to track. S2 comes back on only after SAMPLE has fallen.
* Neither input tracks CLK, whose lead on GATE exceeds half a period at ss. The
* VIN_LAST pull-down is the widest, so that no stack node slows the turn-off, and
* the 4 um PMOS stack brings S2 on within about 60 ps of SAMPLE's fall.
XMN1P n1 strx VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN2P n2 VIN_LAST n1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN3P s2g SAMPLE n2 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN1N s2g strx VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2N s2g VIN_LAST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN3N s2g SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Drive the S2 dummies, minimum inverter for two half-micron gates
XMGBP s2gb s2g VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMGBN s2gb s2g VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Add wire loads
XWH1 HOLDP VSS cparasitic c=2f
XWH2 HOLDN VSS cparasitic c=2f
XWS SAMPLE VSS cparasitic c=3f
XWG s2g VSS cparasitic c=2f
XWL VIN_LAST VSS cparasitic c=5f
.ends

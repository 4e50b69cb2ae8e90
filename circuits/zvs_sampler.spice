* ZVS turn-on sampler, DIV and REF paths
.subckt zvs_sampler DIV REF SAMPLE PHB STROBE HOLDP HOLDN VDD VSS

* DIV path
* S1 (about 90 ohm) tracks DIV with C1 in about 2 ps near turn-on. Above about 0.6 V
* on DIV it cuts off and C1 waits at that level for the fall, so C1 is kept small
* against the 180 fF at DIV. The dummy is one of the five fingers of S1, which nulls
* the pedestal on C1 because the DIV side takes most of the charge of S1.
XS1P c1p SAMPLE DIV VSS sg13_lv_nmos w=7.8u l=0.13u ng=6
XD1P c1p sampleb c1p VSS sg13_lv_nmos w=1.3u l=0.13u ng=1
XC1P c1p VSS cap_cmim w=4.2u l=4.2u
XS2P HOLDP s2g c1p VSS sg13_lv_nmos w=1u l=0.13u ng=1
XD2P HOLDP s2gb HOLDP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* C2 with the comparator's input is about twice C1, not equal to it, to keep
* the kickback on HOLDP and HOLDN small.
XC2P HOLDP VSS cap_cmim w=5.6u l=5.6u

* REF path, a copy of the DIV path
XS1N c1n SAMPLE REF VSS sg13_lv_nmos w=7.8u l=0.13u ng=6
XD1N c1n sampleb c1n VSS sg13_lv_nmos w=1.3u l=0.13u ng=1
XC1N c1n VSS cap_cmim w=4.2u l=4.2u
XS2N HOLDN s2g c1n VSS sg13_lv_nmos w=1u l=0.13u ng=1
XD2N HOLDN s2gb HOLDN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC2N HOLDN VSS cap_cmim w=5.6u l=5.6u

* S1 dummy drive
XMSBP sampleb SAMPLE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMSBN sampleb SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* strobe with a late fall
* strx is STROBE or STROBE five stages late. It holds S2 open for about 250 ps after
* STROBE falls, until the StrongARM has reset and its kickback has left HOLDP and
* HOLDN; a copy made earlier carries the last decision into the next one. The long
* gates in the chain set that delay.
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

* S2 gate, NOR of PHB, SAMPLE and strx
* PHB leads the rise of SAMPLE, so S2 opens before S1 closes. Its pull-down is the
* widest and its PMOS sits next to the output, so that no stack node slows that edge.
XMN1P n1 strx VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN2P n2 SAMPLE n1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN3P s2g PHB n2 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN1N s2g strx VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2N s2g PHB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN3N s2g SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* S2 dummy drive
XMGBP s2gb s2g VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMGBN s2gb s2g VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire loads
XWH1 HOLDP VSS cparasitic c=2f
XWH2 HOLDN VSS cparasitic c=2f
XWS SAMPLE VSS cparasitic c=3f
XWG s2g VSS cparasitic c=2f
.ends

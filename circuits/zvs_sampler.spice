* ZVS turn-on sampler, DIV and REF paths
.subckt zvs_sampler BUFP BUFN SAMPLE VIN_LAST STROBE SENSE_EN HOLDP HOLDN VDD VSS

* Track the buffered DIV on C1
* S1 tracks while SAMPLE is high and opens on its fall. The buffer holds its source
* side near 0.2 V, so S1 turns off close to SAMPLE's midpoint, and its width with
* the 18 fF C1 keeps the lag at the end of the hump to a few picoseconds. The
* dummy takes the half of S1's channel charge that lands on C1.
XS1P c1p SAMPLE BUFP VSS sg13_lv_nmos w=15.6u l=0.13u ng=4
XD1P c1p sampleb c1p VSS sg13_lv_nmos w=7.8u l=0.13u ng=2
XC1P c1p VSS cap_cmim w=3u l=3u

* Copy C1 through two followers
* A PMOS follower in its own well lifts C1 by about 0.55 V without body effect, and
* an NMOS follower brings it back down near C1's level, where the comparator's PMOS
* pair decides fast. A single follower of either kind leaves C2 either above the
* pair's range or below ground.
XFP1 VSS c1p f1p f1p sg13_lv_pmos w=16u l=0.13u ng=4
XBP1 f1p pbias VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
XFN1 VDD f1p f2p VSS sg13_lv_nmos w=8u l=0.5u ng=2
XBN1 f2p nbias VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4

* Copy onto C2 through S2
XS2P HOLDP s2g f2p VSS sg13_lv_nmos w=2u l=0.13u ng=1
XD2P HOLDP s2gb HOLDP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XC2P HOLDP VSS cap_cmim w=4u l=4u

* REF path, a copy of the DIV path
XS1N c1n SAMPLE BUFN VSS sg13_lv_nmos w=15.6u l=0.13u ng=4
XD1N c1n sampleb c1n VSS sg13_lv_nmos w=7.8u l=0.13u ng=2
XC1N c1n VSS cap_cmim w=3u l=3u
XFP2 VSS c1n f1n f1n sg13_lv_pmos w=16u l=0.13u ng=4
XBP2 f1n pbias VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
XFN2 VDD f1n f2n VSS sg13_lv_nmos w=8u l=0.5u ng=2
XBN2 f2n nbias VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4
XS2N HOLDN s2g f2n VSS sg13_lv_nmos w=2u l=0.13u ng=1
XD2N HOLDN s2gb HOLDN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XC2N HOLDN VSS cap_cmim w=4u l=4u

* Buffer the enable
XEI1P enb SENSE_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XEI1N enb SENSE_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XEI2P en enb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XEI2N en enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Set the follower current with a beta multiplier
* XBMN1 and the eight-times wider XBMN2 run in weak inversion at about 5.6 uA, so
* the drop across XRK is near n kT/q ln 8 and the current goes roughly as T/R.
* The hot, high-sheet ss corner and the cold, low-sheet ff corner then land within
* a few percent of tt, and the current does not follow VDD. The two paths share this
* bias, so its own mismatch moves both followers alike.
XBMN1 nc nc VSS VSS sg13_lv_nmos w=20u l=0.5u ng=2
XBMN2 pc nc ns VSS sg13_lv_nmos w=160u l=0.5u ng=16
XRK ns VSS VSS rppd w=0.5u l=26u b=0
XBMP1 pc pc VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XBMP2 nc pc VDD VDD sg13_lv_pmos w=1u l=1u ng=1

* Start the reference
* XSC copies the loop current into sx against the minimum-width, 10 um XSX, so sx
* sits near VDD once the loop runs and at ground while it is dead. Only then does
* XSK pull the PMOS gate down and start the loop. nbias sits too low at ff to be
* sensed directly, as the buffer's start-up does with its mirror gate.
XSC sx pc VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XSX sx en VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
XSIP st sx en VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSIN st sx VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSD st enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSK pc st VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Copy the reference into the follower mirrors
* XBMP3 is four loop units, about 22 uA, and the 4 um diodes give the 16 um sinks
* and sources about 75 uA a follower. The held error at ss falls as the follower
* current rises, but each 10 uA a follower costs 0.05 mW at ff.
XBMP3 nbias pc VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XMNR nbias nbias VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMPM pbias nbias VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMPR pbias pbias VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1

* Switch the bias off
* With SENSE_EN low the loop's gates and both mirror gates are held off and the
* start-up sits on a grounded en, so nothing conducts in transmission.
XNOFF nbias enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNOFC nc enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPOFC pc en VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPOFF pbias en VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCNB nbias VSS cap_cmim w=10u l=10u
XCPB pbias VDD cap_cmim w=10u l=10u

* Drive the S1 dummies
XMSBP sampleb SAMPLE VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMSBN sampleb SAMPLE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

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
* VIN_LAST pull-down is the widest, so that no stack node slows the turn-off. S2's
* source sits near 0.25 V behind the followers, so s2g must rise well above mid-rail
* within the on phase; 4 um stack devices left it under 0.1 V at ss.
XMN1P n1 strx VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMN2P n2 VIN_LAST n1 VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMN3P s2g SAMPLE n2 VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMN1N s2g strx VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2N s2g VIN_LAST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN3N s2g SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Drive the S2 dummies
XMGBP s2gb s2g VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMGBN s2gb s2g VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Add wire loads
XWC1 c1p VSS cparasitic c=2f
XWC2 c1n VSS cparasitic c=2f
XWH1 HOLDP VSS cparasitic c=2f
XWH2 HOLDN VSS cparasitic c=2f
XWS SAMPLE VSS cparasitic c=3f
XWG s2g VSS cparasitic c=2f
XWL VIN_LAST VSS cparasitic c=5f
.ends

* Double-tail comparator with NOR latch
.subckt strongarm HOLDP HOLDN STROBE SENSE_EN FLAG VDD VSS

* Buffer the strobe
* clkb is low and clk high while STROBE is high. The first stage is one inverter
* because STROBE comes from 50 ohm and every stage costs 30 ps of the decision.
XMBP clkb STROBE VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMBN clkb STROBE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMCP clk clkb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMCN clk clkb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* Limit the pre-stage tail
* The tail stays on through reset, so the pair's channel never collapses and its
* charge never kicks HOLDP and HOLDN. A gate-switched tail rose from ground at each
* strobe and dragged both inputs up by half a volt. The 0.5 um length limits the
* current to a few hundred microamperes, so da and db ramp over about 200 ps and
* the pair's difference builds up before the latch inputs turn on. The hold nodes
* now sit near 0.3 V behind the sampler's followers, which leaves the pair less
* headroom, so the tail is 6 um wide to keep the ss decision under 1 ns. Its gate
* follows SENSE_EN inverted, so the tail draws nothing in transmission.
XMEP enb SENSE_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMEN enb SENSE_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT1 tail enb VDD VDD sg13_lv_pmos w=6u l=0.5u ng=2

* Integrate HOLDP against HOLDN
* 6 um2 a device gives 1.3 mV sigma of threshold difference, and its gate is most of
* the capacitance that C1 must match on each copy. The 0.25 um length keeps the
* pair at a low overdrive, which raises the pre-stage gain ahead of the latch.
XMIA da HOLDP tail VDD sg13_lv_pmos w=24u l=0.25u ng=12
XMIB db HOLDN tail VDD sg13_lv_pmos w=24u l=0.25u ng=12

* Reset the pre-stage outputs to ground
* The reset devices sink the tail current, so they are wide enough to hold da and
* db under 50 mV, below the latch inputs' threshold.
XMRA da clkb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMRB db clkb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* Switch the latch tail, wide so it adds little to the decision
XMT2 tail2 clk VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4

* Take da and db into the latch
* The side whose pre-stage node rises first pulls its output down. The pre-stage
* gain is only about 3, because da and db must reach this stage's threshold while
* the pair is near triode. 3 um2 a side keeps its 3.2 mV threshold spread near 1 mV
* at HOLDP.
XMNA xa da tail2 VSS sg13_lv_nmos w=6u l=0.5u ng=2
XMNB xb db tail2 VSS sg13_lv_nmos w=6u l=0.5u ng=2

* Regenerate
* The latch is sized for the 1 ns decision at ss. Its NMOS are 0.3 um long, because
* a 20 mV shift there still moves the threshold at HOLDP by about 2 mV.
XMLNA outa outb xa VSS sg13_lv_nmos w=2u l=0.3u ng=1
XMLNB outb outa xb VSS sg13_lv_nmos w=2u l=0.3u ng=1
XMLPA outa outb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMLPB outb outa VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* Reset the latch high, minimum devices since reset has 1.6 ns
XMPA outa clk VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPB outb clk VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPC xa clk VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPD xb clk VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Invert the outputs
* Both outputs sit high in reset, so both inverters sit low, which the NOR latch
* takes as hold. The inverters give outa and outb the same load whatever the latch
* holds.
XMIAP na outa VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMIAN na outa VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMIBP nb outb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMIBN nb outb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Hold the decision in a NOR latch
* nb sets q when HOLDP wins, na resets it.
XMQ1P nq1 na VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMQ2P q qb nq1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMQ1N q na VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMQ2N q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR1P nr1 nb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMR2P qb q nr1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMR1N qb nb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMR2N qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Power up with FLAG low on a fast ramp
* q is tied to VSS and qb to VDD by a small capacitor each, so the latch comes up
* with q low on a fast ramp of VDD (0.5 ns on the strongarm_hold bench). On a
* ramp of about 1 ms they pass only a few pA, below the latch's leakage and
* mismatch, and FLAG can come up high; it is valid from the first strobe.
XCPQ q VSS cap_cmim w=1.5u l=1.5u
XCPB VDD qb cap_cmim w=1.5u l=1.5u

* Drive FLAG from qb, so FLAG follows q
XMFP FLAG qb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMFN FLAG qb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* Add wire loads
XWA outa VSS cparasitic c=1f
XWB outb VSS cparasitic c=1f
XWDA da VSS cparasitic c=1f
XWDB db VSS cparasitic c=1f
XWF FLAG VSS cparasitic c=5f
.ends

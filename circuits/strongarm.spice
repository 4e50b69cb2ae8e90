* PMOS-input StrongARM with NAND set-reset latch
.subckt strongarm HOLDP HOLDN STROBE FLAG VDD VSS

* strobe buffer, clkb low while STROBE is high
* One stage only. STROBE comes from a 50 ohm source, which drives 18 fF of gate in a
* picosecond, and each further stage would cost 30 ps of the decision time.
XMBP clkb STROBE VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6
XMBN clkb STROBE VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3

* tail
XMT tail clkb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8

* input pair
* 4 um2 of gate each gives 1.6 mV sigma of threshold difference from the kit's
* 2.2 mV um lv PMOS coefficient. The short wide shape carries twice the current of a
* 0.5 um gate of the same area, which the latch needs to regenerate within 1 ns at ss.
XMIA xa HOLDP tail VDD sg13_lv_pmos w=20u l=0.3u ng=8
XMIB xb HOLDN tail VDD sg13_lv_pmos w=20u l=0.3u ng=8

* latch
XMLA outa outb xa VDD sg13_lv_pmos w=6u l=0.2u ng=2
XMLB outb outa xb VDD sg13_lv_pmos w=6u l=0.2u ng=2
XMNA outa outb VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2
XMNB outb outa VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2

* reset to ground
* The tail is reset too. Left floating it drains through the input pair for
* nanoseconds and holds the HOLD nodes high when S2 closes, which pumps charge back
* into DIV and REF.
XMRT tail clkb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMRA outa clkb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMRB outb clkb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMRC xa clkb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMRD xb clkb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* output inverters and NAND set-reset latch
* Both StrongARM outputs sit low in reset, so both inverters sit high, which the NAND
* latch takes as hold. The inverters give outa and outb the same load whatever the
* latch holds. A NOR latch straight on the outputs loaded them by its state and
* turned each decision near threshold against the one before.
XMIAP na outa VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMIAN na outa VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIBP nb outb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMIBN nb outb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQ1P q nb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMQ2P q qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMQ1N q nb nq VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMQ2N nq qb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMR1P qb na VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMR2P qb q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMR1N qb na nr VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMR2N nr q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* output driver from qb, so FLAG follows q
XMFP FLAG qb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMFN FLAG qb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* wire loads
XWA outa VSS cparasitic c=1f
XWB outb VSS cparasitic c=1f
XWF FLAG VSS cparasitic c=5f
.ends

ZVS flag threshold at the drain
.include circuits/ravtrim.spice

* supplies
VVDD vdd 0 {vdd}
VVBIAS vbias 0 {vbias}

* clock and strobe through 50 ohm
VCLK clksrc 0 pulse(0 {vdd} 0.5n 30p 30p 170p 400p)
RCLK clksrc clk 50
VSTROBE strobesrc 0 pulse(0 {vdd} 1.0n 30p 30p 1.57n 3.2n)
RSTROBE strobesrc strobe 50

* reset code on the pins
VCODE3 code3 0 {vdd}

* slow drain level from 5 to 17 % of VDD through 5 ohm
* The level changes by 0.7 % of VDD between strobes, and the switch pulls
* the drain down only while it is on, so the sample at turn-on reads the level.
VRAMP rampsrc 0 pwl(0 {0.05*vdd} 3n {0.05*vdd} 57n {0.17*vdd})
RRAMP rampsrc drain 5
Xdut clk strobe vdd 0 0 0 code3 flag drain vdd vbias 0 ravtrim
CFLAG flag 0 10f

* copy of the switch for its threshold
VTHG thg 0 0
VTHD thd 0 0.1
XTH thd thg 0 0 sg13_lv_nmos w=192u l=0.13u ng=48

.options method=gear reltol=1e-4 rshunt=1e12
.nodeset v(xdut.tg0)=0 v(xdut.tg1)=0 v(xdut.tg2)=0 v(xdut.tg3)={vbias} v(flag)=0
.save v(drain) v(xdut.gate) v(strobe) v(flag) i(vthd)
.control
dc VTHG 0 1.2 2m
wrdata threshold.txt i(vthd)
tran 2p 58n 0 2p
wrdata levels.txt v(drain) v(xdut.gate) v(strobe) v(flag)
.endc
.end

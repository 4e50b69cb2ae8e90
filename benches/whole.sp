whole ravtrim macro at one trim code
.include circuits/ravtrim.spice
.include benches/network.sp
.param code=8 strobe_delay=1.0n clock_start=0.5n sense=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supplies
* The DC feed takes a source of its own, at the same value as VDD.
VVDD vdd 0 {vdd}
VVBIAS vbias 0 {vbias}
VFEED feed 0 {vdd}

* carrier clock, sense strobe and sense enable through real source impedances
* The clock starts at rest, low, so the first off phase starts from the DC
* operating point. At 11.4 ns past the start the phase reverses the only way the ports
* allow, with CLK held low for one extra half period, so the stress figures
* cover a stretched off phase. The power window starts 8 ns later.
VCLKA clksrc clkmid pulse(0 {vdd} {clock_start} 30p 30p 170p 400p 29)
VCLKB clkmid 0 pulse(0 {vdd} {clock_start+11.8n} 30p 30p 170p 400p)
RCLK clksrc clk 50
* With sense=0 the macro is in transmission: SENSE_EN and STROBE stay low.
VSTROBE strobesrc 0 pulse(0 {vdd*sense} {strobe_delay} 30p 30p 1.57n 3.2n)
RSTROBE strobesrc strobe 50
VSENSE sensesrc 0 {vdd*sense}
RSENSE sensesrc sense_en 1k

* trim code pins
VCODE0 code0src 0 {vdd*bit0}
VCODE1 code1src 0 {vdd*bit1}
VCODE2 code2src 0 {vdd*bit2}
VCODE3 code3src 0 {vdd*bit3}
RCODE0 code0src code0 1k
RCODE1 code1src code1 1k
RCODE2 code2src code2 1k
RCODE3 code3src code3 1k

* macro, external network and 50 ohm load
Xdut clk strobe sense_en code0 code1 code2 code3 flag drain vdd vbias 0 ravtrim
Xnetwork drain feed out 0 network
RLOAD out 0 50
CFLAG flag 0 10f

* copy of the switch for its threshold (100 nA W/L at 0.1 V)
VTHG thg 0 0
VTHD thd 0 0.1
XTH thd thg 0 0 sg13_lv_nmos w=192u l=0.13u ng=48

.options method=gear reltol=1e-4 rshunt=1e12

* operating-point hints for the latches
* Without them, and without the 1 Tohm node shunt above for the sampler's
* floating hold capacitors, the operating point fails at -20 C and 1.26 V.
.nodeset v(xdut.tg0)={vbias*bit0} v(xdut.tg1)={vbias*bit1} v(xdut.tg2)={vbias*bit2} v(xdut.tg3)={vbias*bit3}
.nodeset v(flag)=0
.save v(out) v(drain) v(clk) v(clksrc) v(flag) v(strobe) i(vfeed) i(vvdd) i(vvbias)
.save v(xdut.gate) v(xdut.xstage.mid) v(xdut.casg) v(xdut.holdp) v(xdut.holdn) v(xdut.sample)
.save v(xdut.xbank.p0) v(xdut.xbank.p1) v(xdut.xbank.p2) v(xdut.xbank.p3) v(xdut.div) i(vthd)
.control
* Sweep only 0.2 to 0.7 V in 2 mV steps, which holds the threshold at every corner
* and temperature. Each point solves the whole circuit, and the threshold moves
* by under 0.01 mV against a 1 mV sweep from zero.
dc VTHG 0.2 0.7 2m
wrdata threshold.txt i(vthd)
* A 2 ps maximum step reads the drain at turn-on 0.1 % of VDD, the output 0.001 dB
* and PAE 0.003 points off a 1 ps run at code 8 at tt on the extracted core, in
* two thirds of the time.
tran 1p 24n 0 2p
wrdata whole.txt v(out) v(drain) v(xdut.gate) v(xdut.xstage.mid) v(xdut.casg) i(vfeed) i(vvdd) i(vvbias) v(clk) v(clksrc) v(flag) v(strobe) v(xdut.holdp) v(xdut.holdn) v(xdut.sample) v(xdut.xbank.p0) v(xdut.xbank.p1) v(xdut.xbank.p2) v(xdut.xbank.p3) v(xdut.div)
.endc
.end

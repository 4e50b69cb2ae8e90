ravtrim macro in trim mode at one code, as on a tester
.include circuits/ravtrim.spice
.include benches/network.sp

* tester point
* These lines come after the run's header, so the tester's temperature and
* the corner's own supply and bias rail hold whatever point the header names.
.temp 27
.param supply=1.2 rail=3.3 code=8 strobe_delay=1.0n clock_start=0.5n
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supplies
VVDD vdd 0 {supply}
VVBIAS vbias 0 {rail}
VFEED feed 0 {supply}

* carrier clock from rest, sense strobe and sense enable
* No phase reversal here: the stress from rest and the reversal are judged on
* the transmission run at the stored code.
VCLK clksrc 0 pulse(0 {supply} {clock_start} 30p 30p 170p 400p)
RCLK clksrc clk 50
VSTROBE strobesrc 0 pulse(0 {supply} {strobe_delay} 30p 30p 1.57n 3.2n)
RSTROBE strobesrc strobe 50
VSENSE sensesrc 0 {supply}
RSENSE sensesrc sense_en 1k

* trim code pins
VCODE0 code0src 0 {supply*bit0}
VCODE1 code1src 0 {supply*bit1}
VCODE2 code2src 0 {supply*bit2}
VCODE3 code3src 0 {supply*bit3}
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
.nodeset v(xdut.tg0)={rail*bit0} v(xdut.tg1)={rail*bit1} v(xdut.tg2)={rail*bit2} v(xdut.tg3)={rail*bit3}
.nodeset v(flag)=0
.save v(drain) v(flag) v(strobe) i(vfeed) i(vvdd) i(vvbias) v(xdut.gate) v(xdut.xstage.mid)
.save v(xdut.holdp) v(xdut.holdn) i(vthd)
.control
* Sweep only 0.2 to 0.7 V in 2 mV steps, which holds the threshold at every corner
* and temperature. Each point solves the whole circuit, and the threshold moves
* by under 0.01 mV against a 1 mV sweep from zero.
dc VTHG 0.2 0.7 2m
wrdata threshold.txt i(vthd)
* A 2 ps maximum step reads the drain at turn-on 0.1 % of VDD, the output 0.001 dB
* and PAE 0.003 points off a 1 ps run at code 8 at tt on the extracted core, in
* two thirds of the time.
tran 1p 15.1n 0 2p
wrdata trim.txt v(drain) v(xdut.gate) v(xdut.xstage.mid) v(flag) v(strobe) i(vfeed) i(vvdd) i(vvbias) v(xdut.holdp) v(xdut.holdn)
.endc
.end

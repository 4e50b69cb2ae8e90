driver and bias supplies for the model
.include circuits/ravtrim.spice
.param code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supplies, drain held at the supply
* The drain is held so that only the gate drive, the bias and the idle sense draw
* from VDD and VBIAS; the stage current flows from VDRAIN, which is not read.
VVDD vdd 0 {vdd}
VVBIAS vbias 0 {vbias}
VDRAIN drain 0 {vdd}

* carrier clock through 50 ohm, sense held off as in transmission
* PAE is a figure of transmission, so SENSE_EN and STROBE stay low and the
* sense's trim-mode current is kept out of the driver's power.
VCLK clksrc 0 pulse(0 {vdd} 0.5n 30p 30p 170p 400p)
RCLK clksrc clk 50
VSTROBE strobesrc 0 0
RSTROBE strobesrc strobe 50
VSENSE sensesrc 0 0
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

* macro
Xdut clk strobe sense_en code0 code1 code2 code3 flag drain vdd vbias 0 ravtrim
CFLAG flag 0 10f

* copy of the switch for its threshold (100 nA W/L at 0.1 V)
VTHG thg 0 0
VTHD thd 0 0.1
XTH thd thg 0 0 sg13_lv_nmos w=192u l=0.13u ng=48

.options method=gear reltol=1e-4 rshunt=1e12
.nodeset v(xdut.tg0)={vbias*bit0} v(xdut.tg1)={vbias*bit1} v(xdut.tg2)={vbias*bit2} v(xdut.tg3)={vbias*bit3}
.nodeset v(flag)=0
.save v(clk) v(clksrc) i(vvdd) i(vvbias) v(xdut.gate) v(xdut.stage_gate) i(vthd)
.control
* Sweep only 0.2 to 0.7 V in 2 mV steps, which holds the threshold at every corner
* and temperature. Each point solves the whole circuit, and the threshold moves
* by under 0.01 mV against a 1 mV sweep from zero.
dc VTHG 0.2 0.7 2m
wrdata threshold.txt i(vthd)
destroy all

* eight carrier periods after 4 ns of settling, one strobe period
tran 1p 7.7n 4.5n 1p
wrdata drive.txt v(xdut.gate) v(xdut.stage_gate) v(clk) v(clksrc) i(vvdd) i(vvbias)
.endc
.end

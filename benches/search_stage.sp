stage search bench
* ravtrim.search prepends the corner's kit header and its own resized copies
* of pa_stage, cascode_bias, trim_bank, driver_last and the network, and
* rewrites the two parameter lines below for each run.
.param vdd=1.2 vbias=3.3 duty=0.5 edge=30p source_ohms=25
.param code=8 period=400p start=0.5n
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supplies
* The DC feed takes a source of its own, at the same value as VDD.
VVDD vdd 0 {vdd}
VVBIAS vbias 0 {vbias}
VFEED feed 0 {vdd}

* predriver output with its edges and resistance
* VIN rests high, so GATE starts low and the run starts at rest. After 29
* cycles the input is held high for one extra half period, the phase reversal
* that the ports allow, so the stress peaks cover a stretched off phase.
VINA vinsrc vinmid pulse({vdd} 0 {start} {edge} {edge} {duty*period-edge} {period} 29)
VINB vinmid 0 pulse(0 {-vdd} {start+29.5*period} {edge} {edge} {duty*period-edge} {period})
RIN vinsrc vin {source_ohms}

* stage, bias and trim bank
Xlast vin gate vdd 0 driver_last
Xstage drain gate casg 0 pa_stage
Xbias vbias casg 0 cascode_bias
Xbank drain tg0 tg1 tg2 tg3 vdd 0 trim_bank

* trim-switch gates at 0 or VBIAS, as the level shifters drive them
VTG0 tgsrc0 0 {vbias*bit0}
VTG1 tgsrc1 0 {vbias*bit1}
VTG2 tgsrc2 0 {vbias*bit2}
VTG3 tgsrc3 0 {vbias*bit3}
RTG0 tgsrc0 tg0 10k
RTG1 tgsrc1 tg1 10k
RTG2 tgsrc2 tg2 10k
RTG3 tgsrc3 tg3 10k

* external network and load
Xnetwork drain feed out 0 network
RLOAD out 0 50

* one switch finger for its threshold (100 nA W/L at 0.1 V)
VTHG thg 0 0
VTHD thd 0 0.1
XTH thd thg 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

.options method=gear reltol=1e-4 rshunt=1e12
.save v(out) v(drain) v(gate) v(xstage.mid) v(casg) i(vfeed) i(vvdd) i(vvbias)
.save v(xbank.p0) v(xbank.p1) v(xbank.p2) v(xbank.p3) i(vthd)
.control
set num_threads=1
dc VTHG 0 1.0 2m
wrdata threshold.txt i(vthd)
tran 1p 24n 0 1p
wrdata stage.txt v(out) v(drain) v(gate) v(xstage.mid) v(casg) i(vfeed) i(vvdd) i(vvbias) v(xbank.p0) v(xbank.p1) v(xbank.p2) v(xbank.p3)
.endc
.end

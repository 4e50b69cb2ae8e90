level shifter bench
* ramp both supplies from zero together in 100 ns
VDD vdd 0 pwl(0 0 100n {vdd})
VBIAS vbias 0 pwl(0 0 100n {vbias})

* split the supplies to read the rest current of each instance
VDDL vddl vdd 0
VDDH vddh vdd 0
VBL vbl vbias 0
VBH vbh vbias 0

* drive one code low and one high through 50 ohm, the high one rising with VDD, and toggle each once after rest
VCL codel_s 0 pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
RCL codel_s codel 50
VCH codeh_s 0 pwl(0 0 100n {vdd} 300n {vdd} 300.1n 0 400n 0 400.1n {vdd})
RCH codeh_s codeh 50

XLOW codel tgl vddl vbl 0 level_shift
XHIGH codeh tgh vddh vbh 0 level_shift

* load each output with a trim switch gate
XLL xl tgl 0 0 sg13_hv_nmos w=40u l=0.45u ng=8
XLH xh tgh 0 0 sg13_hv_nmos w=40u l=0.45u ng=8
VXL xl 0 0
VXH xh 0 0

.tran 10p 500n
.save v(tgl) v(tgh) v(codel) v(codeh) i(vddl) i(vddh) i(vbl) i(vbh) v(vbias) v(vdd)

.control
run

* read the state after power-up and the rest currents
meas tran tg_powerup_low find v(tgl) at=290n > meas.log
meas tran tg_powerup_high find v(tgh) at=290n > meas.log
meas tran vbias_rest find v(vbias) at=290n > meas.log
meas tran ivbias_low avg i(vbl) from=250n to=290n > meas.log
meas tran ivbias_high avg i(vbh) from=250n to=290n > meas.log
meas tran ivdd_low avg i(vddl) from=250n to=290n > meas.log
meas tran ivdd_high avg i(vddh) from=250n to=290n > meas.log
meas tran tg_high find v(tgl) at=395n > meas.log
meas tran tg_low find v(tgh) at=395n > meas.log

* time both TG edges from the code toggles
let vhalf = vbias_rest/2
let chalf = v(vdd)[length(v(vdd))-1]/2
meas tran code_rise when v(codel)=$&chalf rise=1 from=299n > meas.log
meas tran tg_rise when v(tgl)=$&vhalf rise=1 from=299n > meas.log
meas tran code_fall when v(codeh)=$&chalf fall=1 from=299n > meas.log
meas tran tg_fall when v(tgh)=$&vhalf fall=1 from=299n > meas.log

* report
let powerup_low_mv = tg_powerup_low*1000
let powerup_high_v = tg_powerup_high
let powerup_ok = (tg_powerup_low lt 0.1) * (tg_powerup_high gt (vbias_rest - 0.1))
let tg_high_v = tg_high
let tg_low_v = tg_low
let ibias_low_na = abs(ivbias_low)*1e9
let ibias_high_na = abs(ivbias_high)*1e9
let idd_low_na = abs(ivdd_low)*1e9
let idd_high_na = abs(ivdd_high)*1e9
let tg_rise_ns = (tg_rise-code_rise)*1e9
let tg_fall_ns = (tg_fall-code_fall)*1e9
print powerup_ok powerup_low_mv powerup_high_v tg_high_v tg_low_v
print ibias_low_na ibias_high_na idd_low_na idd_high_na
print tg_rise_ns tg_fall_ns
.endc
.end

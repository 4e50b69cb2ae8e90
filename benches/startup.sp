cascode bias start-up from the bias rail
* The rail ramps from 0 to its corner value in 100 ns. The bias is loaded by
* the real stack, its drain held at VDD through the feed and its switch off.
VRAIL vbiassrc 0 pwl(0 0 100n {vbias})
RRAIL vbiassrc vbias 1
VVDD vdd 0 {vdd}
Xbias vbias casg 0 cascode_bias
Xstage drain gate casg 0 pa_stage
LFEED vdd drain 2.9n
RFEED drain 0 1meg
RGATE gate 0 1k

.options method=gear reltol=1e-4
.save v(casg) v(vbias) i(vrail)
.control
tran 1n 10u 0 5n
meas tran casg_final find v(casg) at=10u
let error = abs(v(casg) - casg_final) - 0.01*casg_final
meas tran t_settle when error=0 cross=last
let settle_us = t_settle*1e6
let casg_v = casg_final
meas tran ibias avg i(vrail) from=9u to=10u
let bias_current_ua = -ibias*1e6
print settle_us casg_v bias_current_ua
.endc
.end

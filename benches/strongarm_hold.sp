StrongARM decisions held through a parked strobe

* supply
VDD vdd 0 {vdd}

* held inputs: 1 mV either way about a 35 mV common mode, through the hold capacitance
* HOLDP steps from +1 mV to -1 mV while STROBE is parked, between the two decisions.
VINP inp0 0 pwl(0 {0.035+0.001} 5n {0.035+0.001} 5.1n {0.035-0.001})
VINN inn0 0 {0.035}
RINP inp0 holdp 100k
RINN inn0 holdn 100k
XCHP holdp 0 cap_cmim w=4u l=4u
XCHN holdn 0 cap_cmim w=4u l=4u

* strobe: a decision at 2 ns, parked low for 10 ns, a decision at 13.6 ns, parked again
VSTB stb0 0 pwl(0 0 2n 0 2.03n {vdd} 3.6n {vdd} 3.63n 0 13.6n 0 13.63n {vdd} 15.2n {vdd}
+ 15.23n 0 26n 0)
RSTB stb0 stb 50

XSA holdp holdn stb flag vdd 0 strongarm
CFL flag 0 10f

.options method=gear reltol=1e-4

.control
save vdd stb flag
tran 1p 26n
meas tran vsup find v(vdd) at=1n
meas tran flag_a find v(flag) at=13.5n
meas tran flag_b find v(flag) at=25.9n
let flag_high_held = floor(flag_a/vsup + 0.5)
let flag_low_held = floor(flag_b/vsup + 0.5)
print flag_high_held flag_low_held

* decision time from STROBE at the pin to FLAG crossing half the supply
meas tran tstb_a when v(stb)=0.6 rise=1
meas tran tflag_a when v(flag)=0.6 rise=1 from=2n
meas tran tstb_b when v(stb)=0.6 rise=2
meas tran tflag_b when v(flag)=0.6 fall=1 from=13.6n
let decision_high_ps = 1e12*(tflag_a - tstb_a)
let decision_low_ps = 1e12*(tflag_b - tstb_b)
print decision_high_ps decision_low_ps
.endc
.end

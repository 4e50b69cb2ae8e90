StrongARM decisions held through a parked strobe

* Ramp the supply from zero
* The operating point is taken with VDD at zero, so the latch state before the first
* strobe comes from the transient alone.
VDD vdd 0 pwl(0 0 0.2n 0 0.7n {vdd})

* Hold 1 mV either way about a 0.3 V common mode, where the sampler holds them
* HOLDP is -1 mV for a first decision that resets the latch, +1 mV for the second,
* and -1 mV again for the third, stepped while STROBE is parked. The 25 fF
* capacitors stand in for C2 and the 10 kohm for the followers that refill it.
VINP inp0 0 pwl(0 0.299 6n 0.299 6.1n 0.301 11n 0.301 11.1n 0.299)
VINN inn0 0 0.3
RINP inp0 holdp 10k
RINN inn0 holdn 10k
XCHP holdp 0 cap_cmim w=4u l=4u
XCHN holdn 0 cap_cmim w=4u l=4u

* Strobe at 5 ns and 8.2 ns, parked low for 10 ns, at 19.8 ns, parked again
VSTB stb0 0 pwl(0 0 5n 0 5.03n {vdd} 6.6n {vdd} 6.63n 0 8.2n 0 8.23n {vdd} 9.8n {vdd}
+ 9.83n 0 19.8n 0 19.83n {vdd} 21.4n {vdd} 21.43n 0 31.6n 0)
RSTB stb0 stb 50

XSA holdp holdn stb vdd flag vdd 0 strongarm
CFL flag 0 10f

.options method=gear reltol=1e-4 rshunt=1e12

.control
save vdd stb flag
tran 1p 31.6n

* Read FLAG after power-up, before the first strobe
meas tran vsup find v(vdd) at=4n
meas tran flag_up find v(flag) at=4.9n
let flag_powerup_low = 1 - floor(flag_up/vsup + 0.5)
print flag_powerup_low

* Read FLAG at the end of each parked stretch
meas tran flag_a find v(flag) at=19.7n
meas tran flag_b find v(flag) at=31.5n
let flag_high_held = floor(flag_a/vsup + 0.5)
let flag_low_held = floor(flag_b/vsup + 0.5)
print flag_high_held flag_low_held

* Time each decision from STROBE at the pin to FLAG at half the supply
meas tran tstb_a when v(stb)=0.6 rise=2
meas tran tflag_a when v(flag)=0.6 rise=1 from=8.2n
meas tran tstb_b when v(stb)=0.6 rise=3
meas tran tflag_b when v(flag)=0.6 fall=1 from=19.8n
let decision_high_ps = 1e12*(tflag_a - tstb_a)
let decision_low_ps = 1e12*(tflag_b - tstb_b)
print decision_high_ps decision_low_ps
.endc
.end

ZVS comparator offset, StrongARM with its sampler, buffers and reference

* Time the carrier, SAMPLE falling at t0 + k*tper and VIN_LAST one driver_last
* delay ahead of it
.param tper=400p t0=1n lead=30p
.param tsam={t0-12.5p} tlast={t0-lead-12.5p}

* Supply and enable
VDD vdd 0 {vdd}
VEN en 0 {vdd}

* Ramp DRAIN slowly, so that DIV sweeps 30 mV either side of REF in 90 ns
VDRN drv 0 pwl(0 {vdd/10-0.12} 5n {vdd/10-0.12} 95n {vdd/10+0.12})
RDRN drv drain 5
XDIV drain div vdd 0 zvs_divider
XREF en vdd ref 0 zvs_ref
XBUFP div bufp en vdd 0 zvs_buffer
XBUFN ref bufn en vdd 0 zvs_buffer
XSAM bufp bufn sample vin_last strobe en holdp holdn vdd 0 zvs_sampler
XSA holdp holdn strobe en flag vdd 0 strongarm
CFL flag 0 10f

* Clock the sampler and the StrongARM
VSAM sample0 0 pulse({vdd} 0 {tsam} 25p 25p {tper/2-25p} {tper})
RSAM sample0 sample 200
VLAST vin_last0 0 pulse({vdd} 0 {tlast} 25p 25p {tper/2-25p} {tper})
RLAST vin_last0 vin_last 200
VSTB strobe0 0 pulse(0 {vdd} 1.13n 30p 30p 1.57n 3.2n)
RSTB strobe0 strobe 50

.options method=gear reltol=1e-4 rshunt=1e12

* Start the hold capacitors empty, as at power-up
.ic v(holdp)=0 v(holdn)=0

.control
set num_threads=1
save div ref flag strobe
tran 1p 98n
wrdata offset.txt v(div) v(ref) v(strobe) v(flag)
.endc
.end

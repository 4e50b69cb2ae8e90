ZVS comparator offset, StrongARM with its sampler and reference

* carrier timing: SAMPLE falls at k*tper, PHB leads it by 50 ps
.param tper=400p t0=1n lead=50p
.param tsam={t0-12.5p} tphb={t0-lead-12.5p}

* supply
VDD vdd 0 {vdd}

* slow ramp on DRAIN, so DIV sweeps 12 mV either side of REF in 90 ns
VDRN drv 0 pwl(0 {vdd/10-0.048} 5n {vdd/10-0.048} 95n {vdd/10+0.048})
RDRN drv drain 5
XDIV drain div 0 zvs_divider
XREF vdd ref 0 zvs_ref
XSAM div ref sample phb strobe holdp holdn vdd 0 zvs_sampler
XSA holdp holdn strobe flag vdd 0 strongarm
CFL flag 0 10f

* clocks
VSAM sample0 0 pulse({vdd} 0 {tsam} 25p 25p {tper/2-25p} {tper})
RSAM sample0 sample 200
VPHB phb0 0 pulse({vdd} 0 {tphb} 25p 25p {tper/2-25p} {tper})
RPHB phb0 phb 200
VSTB strobe0 0 pulse(0 {vdd} 1.13n 30p 30p 1.57n 3.2n)
RSTB strobe0 strobe 50

.options method=gear reltol=1e-4

* power-up state of the hold capacitors
.ic v(holdp)=0 v(holdn)=0

.control
save div ref flag
tran 1p 98n

* FLAG toggles a few hundred ps after the strobe that decides; DIV and REF are
* averaged over the strobe period before that strobe
meas tran t_toggle when v(flag)=0.6 rise=last
let t_end = t_toggle - 0.5n
let t_start = t_end - 3.2n
meas tran div_level avg v(div) from=$&t_start to=$&t_end
meas tran ref_level avg v(ref) from=$&t_start to=$&t_end
let offset_mv = 1000*(div_level - ref_level)
print offset_mv
.endc
.end

ZVS divider against DC and the carrier harmonics, loaded by the sampler

* Time the carrier, the switch turning on at t0 + k*tper
.param tper=400p t0=1n lead=30p
.param tsam={t0-12.5p} tlast={t0-lead-12.5p}

* Supply
VDD vdd 0 {vdd}

* Load an AC copy, drain at the threshold, S1 tracking, S2 off
VDRA drva 0 dc {vdd/10} ac 1
RDRA drva drna 5
VSNS drna drnia 0
XDIVA drnia diva 0 zvs_divider
XREFA vdd refa 0 zvs_ref
XSAMA diva refa sama lasta stba hpa hna vdd 0 zvs_sampler
VSAMA sama0 0 {vdd}
RSAMA sama0 sama 200
VLASTA lasta0 0 {vdd}
RLASTA lasta0 lasta 200
VSTBA stba0 0 0
RSTBA stba0 stba 50
IDIVA 0 diva dc 0 ac 0
IREFA 0 refa dc 0 ac 0

* Drive copy H with a half-sine hump, 0 V at turn-on
BDRH drvh 0 V = time < t0 ? vdd : (((time-t0)/tper - floor((time-t0)/tper)) < 0.5 ? 0 :
+ 3.58*vdd*sin(pi*(2*((time-t0)/tper - floor((time-t0)/tper)) - 1)))
RDRH drvh drnh 5
XDIVH drnh divh 0 zvs_divider
XREFH vdd refh 0 zvs_ref
XSAMH divh refh samh lasth stbh hph hnh vdd 0 zvs_sampler
XSAH hph hnh stbh flagh vdd 0 strongarm
CFLH flagh 0 10f

* Drive copy E with the ideal class-E hump plus a linear rise to VDD/10 at turn-on
BDRE drve 0 V = time < t0 ? vdd : (((time-t0)/tper - floor((time-t0)/tper)) < 0.5 ?
+ 0.1*vdd*max(0, 1 - ((time-t0)/tper - floor((time-t0)/tper))/0.04) :
+ vdd*pi*(2*pi*((time-t0)/tper - floor((time-t0)/tper)) - 1.5*pi
+ - 0.5*pi*cos(2*pi*((time-t0)/tper - floor((time-t0)/tper)))
+ - sin(2*pi*((time-t0)/tper - floor((time-t0)/tper))))
+ + 0.1*vdd*(2*((time-t0)/tper - floor((time-t0)/tper)) - 1))
RDRE drve drne 5
XDIVE drne dive 0 zvs_divider
XREFE vdd refe 0 zvs_ref
XSAME dive refe same laste stbe hpe hne vdd 0 zvs_sampler
XSAE hpe hne stbe flage vdd 0 strongarm
CFLE flage 0 10f

* Clock the samplers, SAMPLE falling at turn-on and VIN_LAST one driver_last
* delay ahead of it
VSAMH samh0 0 pulse({vdd} 0 {tsam} 25p 25p {tper/2-25p} {tper})
RSAMH samh0 samh 200
VLASTH lasth0 0 pulse({vdd} 0 {tlast} 25p 25p {tper/2-25p} {tper})
RLASTH lasth0 lasth 200
VSTBH stbh0 0 pulse(0 {vdd} 1.13n 30p 30p 1.57n 3.2n)
RSTBH stbh0 stbh 50
VSAME same0 0 pulse({vdd} 0 {tsam} 25p 25p {tper/2-25p} {tper})
RSAME same0 same 200
VLASTE laste0 0 pulse({vdd} 0 {tlast} 25p 25p {tper/2-25p} {tper})
RLASTE laste0 laste 200
VSTBE stbe0 0 pulse(0 {vdd} 1.13n 30p 30p 1.57n 3.2n)
RSTBE stbe0 stbe 50

.options method=gear reltol=1e-4 rshunt=1e12

.control
save vdd drna diva refa i(vsns) drnh divh drne dive hpe hne

* Measure the ratio at DC and at the first five harmonics
ac lin 1 1 1
let ratio_dc = vm(diva)/vm(drna)
print ratio_dc
set ratio_dc_value = "$&ratio_dc"
ac lin 5 2.5e9 12.5e9
let ratio_dc = $ratio_dc_value
let ratio = vm(diva)/vm(drna)
let ratio_f1 = ratio[0]
let ratio_f2 = ratio[1]
let ratio_f3 = ratio[2]
let ratio_f4 = ratio[3]
let ratio_f5 = ratio[4]
let worst = abs(ratio_dc/0.25 - 1)
let k = 0
while k < 5
  if abs(ratio[k]/0.25 - 1) > worst
    let worst = abs(ratio[k]/0.25 - 1)
  end
  let k = k + 1
end
let ratio_error_pct = 100*worst
let ratio_mismatch_pct = 100*abs(ratio_f1/ratio_dc - 1)
let ratio_shift_pct = 100*(ratio_f1/ratio_dc - 1)
let cdrain = imag(i(vsns))/(2*pi*frequency*vm(drna))
let cdrain_ff = 1e15*abs(cdrain[0])
print ratio_f1 ratio_f2 ratio_f3 ratio_f4 ratio_f5
print ratio_error_pct ratio_mismatch_pct ratio_shift_pct cdrain_ff

* Measure the source impedance of DIV and of REF
alter @vdra[acmag] = 0
alter @idiva[acmag] = 1
ac lin 1 2.5e9 2.5e9
let cdiv_ff = 1e15*abs(imag(1/v(diva)))/(2*pi*2.5e9)
print cdiv_ff
alter @idiva[acmag] = 0
alter @irefa[acmag] = 1
ac lin 1 2.5e9 2.5e9
let cref_ff = 1e15*abs(imag(1/v(refa)))/(2*pi*2.5e9)
print cref_ff
alter @irefa[acmag] = 0
alter @idiva[acmag] = 1
ac lin 1 1 1
let rdiv_kohm = 1e-3*vm(diva)
print rdiv_kohm
alter @idiva[acmag] = 0
alter @irefa[acmag] = 1
ac lin 1 1 1
let rref_kohm = 1e-3*vm(refa)
print rref_kohm

* Compare DIV at turn-on with drain/4, late in the run
tran 1p 15n
meas tran vsup find v(vdd) at=14.6n
meas tran divh_on find v(divh) at=14.6n
meas tran drnh_on find v(drnh) at=14.6n
meas tran dive_on find v(dive) at=14.6n
meas tran drne_on find v(drne) at=14.6n
let halfsine_on_error_mv = 1000*(divh_on - drnh_on/4)
let classe_div_on_mv = 1000*dive_on
let classe_drain_on_mv = 1000*drne_on
let classe_on_error_mv = 1000*(dive_on - drne_on/4)
let classe_on_error_pct = 100*4*(dive_on - drne_on/4)/vsup
print halfsine_on_error_mv classe_div_on_mv classe_drain_on_mv classe_on_error_mv classe_on_error_pct

* Compare the held difference with the drain at turn-on, as the comparator sees it
meas tran drne_last find v(drne) at=13.8n
meas tran hpe_held find v(hpe) at=13.92n
meas tran hne_held find v(hne) at=13.92n
let sampled_on_error_pct = 100*(4*(hpe_held - hne_held) - (drne_last - vsup/10))/vsup
let sampled_on_error_abs_pct = abs(sampled_on_error_pct)
print sampled_on_error_pct sampled_on_error_abs_pct
.endc
.end

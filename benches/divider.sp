ZVS divider into its buffer, and the sampled turn-on error on a class-E drain

* Time the carrier, the switch turning on at t0 + k*tper
* SAMPLE falls at turn-on and VIN_LAST one driver_last delay ahead of it, from
* bench sources through 200 ohm. The drain's turn-on level is VDD/10 up to tstep
* and 2% of VDD higher after it, which gives the gain to the hold nodes.
.param tper=400p t0=1n lead=30p
.param tsam={t0-12.5p} tlast={t0-lead-12.5p} tstep=17n
.param von={vdd/10} vstep={vdd/50}

* Supply and enable
VDD vdd 0 {vdd}
VEN en 0 {vdd}

* Load an AC copy of the divider with its buffer, S1 tracking
VDRA drva 0 dc {vdd/10} ac 1
RDRA drva drna 5
VSNS drna drnia 0
XDIVA drnia diva vdd 0 zvs_divider
XBUFA diva bufa en vdd 0 zvs_buffer
XREFA en vdd refa 0 zvs_ref
XBUFRA refa bufra en vdd 0 zvs_buffer
XSAMA bufa bufra vdd 0 0 en hpa hna vdd 0 zvs_sampler

* Drive copy E with a class-E hump that stands at the turn-on level at turn-on
* The drain falls smoothly to that level 20 ps before turn-on and holds it for 30 ps
* after, then falls to zero as the switch pulls it down.
BDRE drve 0 V = time < t0 ? vdd : (((time-t0)/tper - floor((time-t0)/tper)) < 0.5 ?
+ (von + vstep*(time > tstep))*min(1, max(0, (0.125 - ((time-t0)/tper - floor((time-t0)/tper)))/0.05)) :
+ vdd*pi*(2*pi*((time-t0)/tper - floor((time-t0)/tper)) - 1.5*pi
+ - 0.5*pi*cos(2*pi*((time-t0)/tper - floor((time-t0)/tper)))
+ - sin(2*pi*((time-t0)/tper - floor((time-t0)/tper))))
+ + 0.5*(von + vstep*(time > tstep))*(1 - cos(pi*(2*((time-t0)/tper - floor((time-t0)/tper)) - 1))))
RDRE drve drne 5
XDIVE drne dive vdd 0 zvs_divider
XREFE en vdd refe 0 zvs_ref
XBUFE dive bufe en vdd 0 zvs_buffer
XBUFRE refe bufre en vdd 0 zvs_buffer
XSAME bufe bufre same laste stbe en hpe hne vdd 0 zvs_sampler
XSAE hpe hne stbe en flage vdd 0 strongarm
CFLE flage 0 10f

* Clock the sampler from bench sources
VSAME same0 0 pulse({vdd} 0 {tsam} 25p 25p {tper/2-25p} {tper})
RSAME same0 same 200
VLASTE laste0 0 pulse({vdd} 0 {tlast} 25p 25p {tper/2-25p} {tper})
RLASTE laste0 laste 200
VSTBE stbe0 0 pulse(0 {vdd} 1.13n 30p 30p 1.57n 3.2n)
RSTBE stbe0 stbe 50

.options method=gear reltol=1e-4 rshunt=1e12
.ic v(hpe)=0 v(hne)=0

.control
set num_threads=1
save vdd drna diva i(vsns) drne dive refe hpe hne

* Measure the ratio into the buffer at DC and at the first five harmonics
ac lin 1 1 1
let ratio_dc = vm(diva)/vm(drna)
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
let cdrain = imag(i(vsns))/(2*pi*frequency*vm(drna))
let cdrain_ff = 1e15*abs(cdrain[0])
print ratio_dc ratio_f1 ratio_f2 ratio_f3 ratio_f4 ratio_f5
print ratio_error_pct cdrain_ff

* Run the class-E copy
tran 1p 23.6n
meas tran vsup find v(vdd) at=10n

* Compare DIV with REF at the last turn-on before each step
meas tran drne_a find v(drne) at=16.6n
meas tran dive_a find v(dive) at=16.6n
meas tran refe_a find v(refe) at=16.6n
let divider_on_error_pct = 100*(4*(dive_a - refe_a) - (drne_a - vsup/10))/vsup
print divider_on_error_pct

* Take the gain to the held difference from the step, read before the strobes
meas tran drne_b find v(drne) at=23.4n
meas tran hpe_a find v(hpe) at=17.11n
meas tran hne_a find v(hne) at=17.11n
meas tran hpe_b find v(hpe) at=23.51n
meas tran hne_b find v(hne) at=23.51n
let gain = ((hpe_b - hne_b) - (hpe_a - hne_a))/((drne_b - drne_a)/4)
print gain

* Refer the held difference to the drain
let sampled_on_error_pct = 100*(4*(hpe_a - hne_a)/gain - (drne_a - vsup/10))/vsup
let sampled_on_error_abs_pct = abs(sampled_on_error_pct)
print sampled_on_error_pct sampled_on_error_abs_pct
.endc
.end

ZVS sampler with divider, reference and StrongARM

* carrier timing: the switch turns on at t0 + k*tper, strobe rises at tstb + k*3.2n
.param tper=400p t0=1n lead=50p tstb=1.13n
.param tsam={t0-12.5p} tphb={t0-lead-12.5p}
.param von={vdd/8}

* supplies, one for each copy
VDDL vddl 0 {vdd}
VDDS vdds 0 {vdd}

* copy L: ideal class-E hump rising smoothly to von, held for 30 ps after turn-on
BDRL drvl 0 V = time < t0 ? vdd : (((time-t0)/tper - floor((time-t0)/tper)) < 0.5 ?
+ von*min(1, max(0, (0.125 - ((time-t0)/tper - floor((time-t0)/tper)))/0.05)) :
+ vdd*pi*(2*pi*((time-t0)/tper - floor((time-t0)/tper)) - 1.5*pi
+ - 0.5*pi*cos(2*pi*((time-t0)/tper - floor((time-t0)/tper)))
+ - sin(2*pi*((time-t0)/tper - floor((time-t0)/tper))))
+ + 0.5*von*(1 - cos(pi*(2*((time-t0)/tper - floor((time-t0)/tper)) - 1))))
VSNL drvl drvl2 0
RDRL drvl2 drnl 5
XDIVL drnl divl 0 zvs_divider
XREFL vddl refl 0 zvs_ref
XSAML divl refl saml phbl stbl hpl hnl vddl 0 zvs_sampler
XSAL hpl hnl stbl flagl vddl 0 strongarm
CFLL flagl 0 10f

* copy S: as L, but falling through von at 3 mV/ps around turn-on
BDRS drvs 0 V = time < t0 ? vdd : (((time-t0)/tper - floor((time-t0)/tper)) < 0.5 ?
+ von*max(0, 1 - ((time-t0)/tper - floor((time-t0)/tper))/0.125) :
+ vdd*pi*(2*pi*((time-t0)/tper - floor((time-t0)/tper)) - 1.5*pi
+ - 0.5*pi*cos(2*pi*((time-t0)/tper - floor((time-t0)/tper)))
+ - sin(2*pi*((time-t0)/tper - floor((time-t0)/tper))))
+ + 0.5*von*(1 - cos(pi*(2*((time-t0)/tper - floor((time-t0)/tper)) - 1)))
+ + von*max(0, min(((time-t0)/tper - floor((time-t0)/tper) - 0.75)/0.125,
+ (1 - ((time-t0)/tper - floor((time-t0)/tper)))/0.125)))
RDRS drvs drns 5
XDIVS drns divs 0 zvs_divider
XREFS vdds refs 0 zvs_ref
XSAMS divs refs sams phbs stbs hps hns vdds 0 zvs_sampler
XSAS hps hns stbs flags vdds 0 strongarm
CFLS flags 0 10f

* clocks: SAMPLE falls at turn-on, PHB leads it by 50 ps, STROBE at a free phase
VSAML saml0 0 pulse({vdd} 0 {tsam} 25p 25p {tper/2-25p} {tper})
RSAML saml0 saml 200
VPHBL phbl0 0 pulse({vdd} 0 {tphb} 25p 25p {tper/2-25p} {tper})
RPHBL phbl0 phbl 200
VSTBL stbl0 0 pulse(0 {vdd} {tstb} 30p 30p 1.57n 3.2n)
RSTBL stbl0 stbl 50
VSAMS sams0 0 pulse({vdd} 0 {tsam} 25p 25p {tper/2-25p} {tper})
RSAMS sams0 sams 200
VPHBS phbs0 0 pulse({vdd} 0 {tphb} 25p 25p {tper/2-25p} {tper})
RPHBS phbs0 phbs 200
VSTBS stbs0 0 pulse(0 {vdd} {tstb} 30p 30p 1.57n 3.2n)
RSTBS stbs0 stbs 50

.options method=gear reltol=1e-4

* power-up state of the hold capacitors
.ic v(hpl)=0 v(hnl)=0 v(hps)=0 v(hns)=0

.control
save vddl i(vddl) i(vsnl) drnl refl hpl hnl flagl hps hns
tran 1p 20.5n

* held levels at the strobe rise before the last decision
meas tran vsup find v(vddl) at=17n
meas tran drain_on find v(drnl) at=16.6n
meas tran hold_p find v(hpl) at=17.145n
meas tran hold_n find v(hnl) at=17.145n
meas tran hold_s find v(hps) at=17.145n
meas tran hold_sn find v(hns) at=17.145n
meas tran ref_level avg v(refl) from=13.945n to=17.145n
let hold_error_mv = 1000*(4*hold_p - drain_on)
let diff_error_mv = 1000*(4*(hold_p - hold_n) - (drain_on - 4*ref_level))
let pedestal_mv = 1000*(hold_n - ref_level)
let aperture_ps = -4*((hold_s - hold_sn) - (hold_p - hold_n))/(drain_on/50)
print hold_error_mv diff_error_mv pedestal_mv aperture_ps

* FLAG in the strobe-low half after the last decision
meas tran flag_level find v(flagl) at=20.4n
let flag = floor(flag_level/vsup + 0.5)
print flag

* sense power over whole strobe periods: supply and drain divider
meas tran isup avg i(vddl) from=7.53n to=20.33n
let pdrain = v(drnl)*i(vsnl)
meas tran pdiv avg pdrain from=7.53n to=20.33n
let p_sense_mw = 1000*(-isup*vsup + pdiv)
let p_divider_mw = 1000*pdiv
print p_sense_mw p_divider_mw

* HOLDP settling, read at every strobe rise on a 1 ps grid
linearize v(hpl)
let final = v(hpl)[17145]
let settle_ns = 0
let k = 0
while k < 5
  let index = 1145 + 3200*k
  if abs(v(hpl)[index] - final) > 1m
    let settle_ns = 1e-3*(index + 3200) - 1
  end
  let k = k + 1
end
print settle_ns
.endc
.end

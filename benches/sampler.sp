ZVS sampler on the real driver, replica and switch gate

* Time the carrier and the strobe
* t0 is the first turn-on of the switch. The control block measures it on a short
* first run and sets it before the long one, so the drain below stays in phase with
* GATE at every corner.
.param tper=400p t0=0.5n tstb=1.13n
.param von={vdd/10}

* Supply the driver, the sense and the cascode bias
VDD vdd 0 {vdd}
VBIAS vbias 0 {vbias}
VFEED feed 0 {vdd}

* Drive the carrier clock through 50 ohm with 30 ps edges, and the strobe likewise
VCLK clks 0 pulse(0 {vdd} 100p 30p 30p 170p 400p)
RCLK clks clk 50
VSTB stbs 0 pulse(0 {vdd} {tstb} 30p 30p 1.57n 3.2n)
RSTB stbs strobe 50

* Drive the switch gate through the real chain, with the replica on the same taps
XCHAIN clk phb ph vin_last vdd 0 driver_chain
XLAST vin_last gate vdd 0 driver_last
XREP ph sample vdd 0 timing_replica
XPA pdrain gate casg 0 pa_stage
XBIAS vbias casg 0 cascode_bias
RFEED feed pdrain 60

* Drive the divider with a class-E hump that stands at von at turn-on
* The drain rises smoothly to von before turn-on and holds it for 30 ps after, then
* falls to zero as the switch pulls it down. 5 ohm stands for the stage's output.
BDRN drv 0 V = time < t0 ? vdd : (((time-t0)/tper - floor((time-t0)/tper)) < 0.5 ?
+ von*min(1, max(0, (0.125 - ((time-t0)/tper - floor((time-t0)/tper)))/0.05)) :
+ vdd*pi*(2*pi*((time-t0)/tper - floor((time-t0)/tper)) - 1.5*pi
+ - 0.5*pi*cos(2*pi*((time-t0)/tper - floor((time-t0)/tper)))
+ - sin(2*pi*((time-t0)/tper - floor((time-t0)/tper))))
+ + 0.5*von*(1 - cos(pi*(2*((time-t0)/tper - floor((time-t0)/tper)) - 1))))
RDRN drv drain 5

* Sense the drain with the divider, reference, sampler and comparator
XDIV drain div 0 zvs_divider
XREF vdd ref 0 zvs_ref
XSAM div ref sample vin_last strobe holdp holdn vdd 0 zvs_sampler
XCMP holdp holdn strobe flag vdd 0 strongarm
CFLAG flag 0 10f

* Copy the switch device for its threshold
* The threshold is read at a current density, so this width need not follow pa_stage.
VTD vtd 0 0.1
VTG vtg 0 0
XVT vtd vtg 0 0 sg13_lv_nmos w=192u l=0.13u ng=48

.options method=gear reltol=1e-4 rshunt=1e12

* Start the hold capacitors empty, as at power-up
.ic v(holdp)=0 v(holdn)=0

.control
save vdd gate sample vin_last strobe drain div ref holdp holdn xsam.s2g vtg i(vtd)

* Find the switch threshold at 100 nA x W/L and VDS = 0.1 V
dc VTG 0 1 1m
let idrain = -i(vtd)
meas dc vth find v(vtg) when idrain=147.7u
set vthv = "$&vth"

* Find the turn-on phase on a short run and put the drain in step with it
tran 1p 2.5n
meas tran first_on when v(gate)=$vthv rise=4
let start = first_on - 3*400p
alterparam t0 = $&start
reset
tran 1p 20.5n

* Measure S2 turning off ahead of S1 tracking, at every turn-off in the run
let half = v(vdd)[0]/2
set halfv = "$&half"
let gap_min = 1
let k = 20
while k <= 45
  meas tran s2_off when v(xsam.s2g)=$halfv fall=1 from=$&k*400p
  meas tran s1_on when v(sample)=$halfv rise=1 from=s2_off
  if s1_on - s2_off < gap_min
    let gap_min = s1_on - s2_off
  end
  let k = k + 1
end
let s2_gap_ps = 1e12*gap_min
print s2_gap_ps

* Compare 4 x HOLDP with the drain at the last turn-on before each strobe after 15 ns
* The differential error takes HOLDN against VDD/40 as well, which is what the
* comparator sees once the pedestal common to both paths cancels.
meas tran vsup find v(vdd) at=10n
let worst = 0
let worst_diff = 0
let k = 5
while k <= 6
  let tstrobe = 1.13n + k*3.2n
  meas tran turn_on when v(gate)=$vthv rise=last to=$&tstrobe
  meas tran drain_on find v(drain) at=$&turn_on
  meas tran hold_at find v(holdp) at=$&tstrobe
  meas tran hold_n_at find v(holdn) at=$&tstrobe
  let error = abs(4*hold_at - drain_on)
  let error_diff = abs(4*(hold_at - hold_n_at) - (drain_on - vsup/10))
  if error > worst
    let worst = error
  end
  if error_diff > worst_diff
    let worst_diff = error_diff
  end
  let k = k + 1
end
let hold_error_pct_vdd = 100*worst/vsup
let hold_diff_error_pct_vdd = 100*worst_diff/vsup
print hold_error_pct_vdd hold_diff_error_pct_vdd

* Find when HOLDP comes within 1 mV of its final value, read at every strobe rise
meas tran hold_final find v(holdp) at=20.33n
let settle_ns = 0
let k = 0
while k < 6
  let tstrobe = 1.13n + k*3.2n
  meas tran hold_at find v(holdp) at=$&tstrobe
  if abs(hold_at - hold_final) > 1m
    let settle_ns = 1e9*(tstrobe + 3.2n)
  end
  let k = k + 1
end
let hold_settle_ns = settle_ns
meas tran hold_late find v(holdp) at=17.13n
let hold_settle_error_mv = 1000*abs(hold_late - hold_final)
print hold_settle_ns hold_settle_error_mv
.endc
.end

ZVS sampler on the real driver, replica and switch gate

* Time the carrier and the strobe
* t0 is the first turn-on of the switch. The control block measures it on a short
* first run and sets it before the long one, so the drain below stays in phase with
* GATE at every corner. The drain's turn-on level is VDD/10 up to tstep and 2% of
* VDD higher after it, which gives the gain from the drain to the hold nodes.
.param tper=400p t0=0.5n tstb=1.13n tstep=21n
.param von={vdd/10} vstep={vdd/50}

* Supply the driver, the sense and the cascode bias
VDD vdd 0 {vdd}
VBIAS vbias 0 {vbias}
VFEED feed 0 {vdd}
VEN en 0 {vdd}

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

* Drive the divider with a class-E hump that stands at the turn-on level at turn-on
* The drain falls smoothly to that level 20 ps before turn-on and holds it for 30 ps
* after, then falls to zero as the switch pulls it down. 5 ohm stands for the stage.
BDRN drv 0 V = time < t0 ? vdd : (((time-t0)/tper - floor((time-t0)/tper)) < 0.5 ?
+ (von + vstep*(time > tstep))*min(1, max(0, (0.125 - ((time-t0)/tper - floor((time-t0)/tper)))/0.05)) :
+ vdd*pi*(2*pi*((time-t0)/tper - floor((time-t0)/tper)) - 1.5*pi
+ - 0.5*pi*cos(2*pi*((time-t0)/tper - floor((time-t0)/tper)))
+ - sin(2*pi*((time-t0)/tper - floor((time-t0)/tper))))
+ + 0.5*(von + vstep*(time > tstep))*(1 - cos(pi*(2*((time-t0)/tper - floor((time-t0)/tper)) - 1))))
RDRN drv drain 5

* Sense the drain with the divider, reference, buffers, sampler and comparator
XDIV drain div vdd 0 zvs_divider
XREF en vdd ref 0 zvs_ref
XBUFP div bufp en vdd 0 zvs_buffer
XBUFN ref bufn en vdd 0 zvs_buffer
XSAM bufp bufn sample vin_last strobe en holdp holdn vdd 0 zvs_sampler
XCMP holdp holdn strobe en flag vdd 0 strongarm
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
set num_threads=1
save vdd gate sample vin_last strobe drain div ref bufp bufn holdp holdn xsam.s2g vtg i(vtd) i(vdd)

* Find the switch threshold at 100 nA x W/L and VDS = 0.1 V
* Sweep only 0.2 to 0.7 V in 2 mV steps, which holds the threshold at every corner
* and temperature. Each point solves the whole circuit, and the threshold moves
* by under 0.01 mV against a 1 mV sweep from zero.
dc VTG 0.2 0.7 2m
let idrain = -i(vtd)
meas dc vth find v(vtg) when idrain=147.7u
set vthv = "$&vth"

* Find the turn-on phase on a short run and put the drain in step with it
tran 1p 2.5n
meas tran first_on when v(gate)=$vthv rise=4
let start = first_on - 3*400p
alterparam t0 = $&start
reset
tran 1p 27n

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

* Read the held difference just before each strobe, after S2 has copied
meas tran vsup find v(vdd) at=10n
let k = 0
while k < 9
  let tstrobe = 1.13n + k*3.2n - 20p
  meas tran hp_k find v(holdp) at=$&tstrobe
  meas tran hn_k find v(holdn) at=$&tstrobe
  let held_mv = 1000*(hp_k - hn_k)
  echo "strobe $&k held difference $&held_mv mV"
  let k = k + 1
end

* Take the gain from the drain's step to the held difference
meas tran turn_a when v(gate)=$vthv rise=last to=20.31n
meas tran drain_a find v(drain) at=turn_a
meas tran turn_b when v(gate)=$vthv rise=last to=26.71n
meas tran drain_b find v(drain) at=turn_b
meas tran hp_a find v(holdp) at=20.31n
meas tran hn_a find v(holdn) at=20.31n
meas tran hp_b find v(holdp) at=26.71n
meas tran hn_b find v(holdn) at=26.71n
let gain = ((hp_b - hn_b) - (hp_a - hn_a))/((drain_b - drain_a)/4)
print gain

* Split the error at the last turn-on before the step into divider and buffer parts
meas tran div_a find v(div) at=turn_a
meas tran ref_a find v(ref) at=turn_a
meas tran bufp_a find v(bufp) at=turn_a
meas tran bufn_a find v(bufn) at=turn_a
let divider_on_error_pct_vdd = 100*(4*(div_a - ref_a) - (drain_a - vsup/10))/vsup
let buffer_on_difference_mv = 1000*(bufp_a - bufn_a)
print divider_on_error_pct_vdd buffer_on_difference_mv

* Refer the held difference at each strobe after 15 ns to the drain
* At VDD/10 on the drain the held difference should be zero, so what it holds,
* divided by the path gain and times 4, is the sense's error at the drain.
let worst_diff = 0
let k = 5
while k <= 6
  let tstrobe = 1.13n + k*3.2n - 20p
  meas tran turn_on when v(gate)=$vthv rise=last to=$&tstrobe
  meas tran drain_on find v(drain) at=$&turn_on
  meas tran hold_at find v(holdp) at=$&tstrobe
  meas tran hold_n_at find v(holdn) at=$&tstrobe
  let error_diff = abs(4*(hold_at - hold_n_at)/gain - (drain_on - vsup/10))
  if error_diff > worst_diff
    let worst_diff = error_diff
  end
  let k = k + 1
end
let hold_diff_error_pct_vdd = 100*worst_diff/vsup
print hold_diff_error_pct_vdd

* Compare HOLDN with what HOLDP holds for a drain at exactly VDD/10
let holdn_error_pct_vdd = 100*4*(hn_a - hp_a)/gain/vsup
print holdn_error_pct_vdd

* Find when HOLDP comes within 1 mV of its final value, read before every strobe
meas tran hold_final find v(holdp) at=20.31n
meas tran hold_late find v(holdp) at=17.11n
let hold_settle_error_mv = 1000*abs(hold_late - hold_final)
print hold_settle_error_mv

* Read the sense's supply current over the last two strobe periods
meas tran isense avg i(vdd) from=20.33n to=26.73n
.endc
.end

ZVS flag threshold on a class-E drain

* Time the carrier and the strobe
* t0 is the first turn-on of the switch, measured on a short first run. The drain's
* turn-on level steps by vstep at every strobe from index 2 on and holds vlo before,
* so the first two strobes fill the hold nodes. A coarse staircase finds the strobe
* where FLAG turns high, and a fine one crosses that step again.
.param tper=400p t0=0.5n tstb=1.13n tstrobe=3.2n
.param vlo={0.02*vdd} vstep={0.02*vdd}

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

* Drive the divider with a class-E hump that stands at the stepped level at turn-on
* The level changes 0.1 ns after each strobe rises, while S2 is held open, so each
* strobe decides on copies of one level. 5 ohm stands for the stage's output.
BDRN drv 0 V = time < t0 ? vdd : (((time-t0)/tper - floor((time-t0)/tper)) < 0.5 ?
+ (vlo + vstep*max(0, floor((time - tstb - 0.1n)/tstrobe))*(time > tstb + 0.1n))
+ *min(1, max(0, (0.125 - ((time-t0)/tper - floor((time-t0)/tper)))/0.05)) :
+ vdd*pi*(2*pi*((time-t0)/tper - floor((time-t0)/tper)) - 1.5*pi
+ - 0.5*pi*cos(2*pi*((time-t0)/tper - floor((time-t0)/tper)))
+ - sin(2*pi*((time-t0)/tper - floor((time-t0)/tper))))
+ + 0.5*(vlo + vstep*max(0, floor((time - tstb - 0.1n)/tstrobe))*(time > tstb + 0.1n))
+ *(1 - cos(pi*(2*((time-t0)/tper - floor((time-t0)/tper)) - 1))))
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
VTD vtd 0 0.1
VTG vtg 0 0
XVT vtd vtg 0 0 sg13_lv_nmos w=192u l=0.13u ng=48

.options method=gear reltol=1e-4 rshunt=1e12
.ic v(holdp)=0 v(holdn)=0

.control
set num_threads=1
save vdd gate strobe drain flag holdp holdn vtg i(vtd)

* Find the switch threshold at 100 nA x W/L and VDS = 0.1 V
dc VTG 0 1 1m
wrdata threshold.txt i(vtd)
let idrain = -i(vtd)
meas dc vth find v(vtg) when idrain=147.7u
set vthv = "$&vth"

* Find the turn-on phase on a short run and put the drain in step with it
tran 1p 2.5n
meas tran first_on when v(gate)=$vthv rise=4
let start = first_on - 3*400p
alterparam t0 = $&start
reset

* Climb from 4 to 22 % of VDD in steps of 2 %
* The staircases take 2 ps steps, which halves the cost of the 30 mismatch
* samples. At tt they read 12.62% of VDD against 12.20% with 1 ps steps, one
* step of the fine staircase.
tran 2p 38.5n 0 2p
wrdata coarse.txt v(drain) v(gate) v(strobe) v(flag) v(holdp) v(holdn)
meas tran vsup find v(vdd) at=1n
let first_high = 0
let k = 2
while k <= 11
  let tread = 1.13n + k*3.2n + 1.2n
  meas tran flag_k find v(flag) at=$&tread
  if first_high = 0
    if flag_k > vsup/2
      let first_high = k
    end
  end
  let k = k + 1
end
if first_high = 0
  let first_high = 11
end
if first_high = 2
  let first_high = 3
end

* Cross the same 2 % again in steps of 0.4 %, starting two steps under it
* The first two strobes of a run fill the hold nodes and are not judged, so the
* first judged strobe sits one step under the coarse low level.
let fine_start = 0.02*vsup*(first_high - 1) - 0.008*vsup
let fine_step = 0.004*vsup
alterparam vlo = $&fine_start
alterparam vstep = $&fine_step
reset
tran 2p 28.3n 0 2p
wrdata fine.txt v(drain) v(gate) v(strobe) v(flag) v(holdp) v(holdn)
.endc
.end

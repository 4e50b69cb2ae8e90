ZVS flag threshold on a class-E drain

* Time the carrier and the strobe
* t0 is the first turn-on of the switch, measured on a short first run. VLEV sets
* the drain's turn-on level, which the control section moves strobe by strobe.
.param tper=400p t0=0.5n tstb=1.13n tstrobe=3.2n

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

* Drive the divider with a class-E hump that stands at v(lev) at turn-on
* 5 ohm stands for the stage's output.
VLEV lev 0 {0.036*vdd}
BDRN drv 0 V = time < t0 ? vdd : (((time-t0)/tper - floor((time-t0)/tper)) < 0.5 ?
+ v(lev)*min(1, max(0, (0.125 - ((time-t0)/tper - floor((time-t0)/tper)))/0.05)) :
+ vdd*pi*(2*pi*((time-t0)/tper - floor((time-t0)/tper)) - 1.5*pi
+ - 0.5*pi*cos(2*pi*((time-t0)/tper - floor((time-t0)/tper)))
+ - sin(2*pi*((time-t0)/tper - floor((time-t0)/tper))))
+ + 0.5*v(lev)*(1 - cos(pi*(2*((time-t0)/tper - floor((time-t0)/tper)) - 1))))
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
* Sweep only 0.2 to 0.7 V in 2 mV steps, which holds the threshold at every corner
* and temperature. Each point solves the whole circuit, and the threshold moves
* by under 0.01 mV against a 1 mV sweep from zero.
dc VTG 0.2 0.7 2m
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

* Choose the turn-on level strobe by strobe by successive approximation
* Strobes 0 and 1 fill the hold nodes at the bottom level, 3.6 % of VDD, and
* strobe 2 is read there. Then the top, 22 %, is read and six halvings bring the
* bracket to 0.29 % of VDD.
* Each stop falls 1.2 ns after a strobe rises, when FLAG has decided and S2 is
* still open, and the next level is set there. A run that is not bracketed after
* the top stops.
* The held difference keeps about 13 % of a level change at the first strobe after
* it and under 1 % at the second. A read that points away from the level before
* is safe, since that remainder pulls the other way, and so is a read after a
* change of at most 0.6 % of VDD. Any other read is repeated at the same level,
* and the repeat is the one the Python post judges.
* The run takes 2 ps steps to halve the cost of the 30 mismatch samples. At tt a
* staircase of 0.4 % steps read 12.62 % of VDD with them against 12.20 % with 1 ps.
* The counters live in the const plot, which the transient's plot can read.
setplot const
let k = 2
let accepted = 0
let repeat = 0
let tstop = 1.13n + 1.225n + k*3.2n
stop when time > $&tstop
tran 2p 47.2n 0 2p
let n = length(time)
let vsup = v(vdd)[n-1]
let lowlev = 0.036*vsup
let highlev = 0.22*vsup
let top = highlev
let small = 0.006*vsup
let level = lowlev
let before = lowlev
while k <= 14
  let n = length(time)
  let high = v(flag)[n-1] gt vsup/2
  let away = high*(level gt before) + (1 - high)*(level lt before)
  let near = abs(level - before) le small
  let pct = 100*level/vsup
  echo "strobe $&k: level $&pct % of VDD, FLAG $&high"

  * Take the read, or repeat the level
  if (accepted eq 0) + away + near + repeat gt 0
    if high
      let highlev = level
    else
      let lowlev = level
    end
    if accepted eq 0
      let bottomhigh = high
    end
    let accepted = accepted + 1
    if accepted eq 8
      break
    end
    if accepted eq 2
      if bottomhigh + (1 - high) gt 0
        echo "FLAG is not low at the bottom and high at the top, run stopped"
        break
      end
    end
    let before = level
    if accepted eq 1
      let level = top
    else
      let level = (lowlev + highlev)/2
    end
    alter VLEV dc = $&level
    let repeat = 0
  else
    let repeat = 1
  end

  * Run to the next read
  delete all
  let k = k + 1
  let tstop = 1.13n + 1.225n + k*3.2n
  stop when time > $&tstop
  resume
end
wrdata bisect.txt v(drain) v(gate) v(strobe) v(flag) v(holdp) v(holdn)
.endc
.end

ZVS comparator offset, StrongARM with its sampler, buffers and reference

* Time the carrier, SAMPLE falling at t0 + k*tper and VIN_LAST one driver_last
* delay ahead of it
.param tper=400p t0=1n lead=30p
.param tsam={t0-12.5p} tlast={t0-lead-12.5p}

* Supply and enable
VDD vdd 0 {vdd}
VEN en 0 {vdd}

* Hold DRAIN at DC levels 120 mV either side of VDD/10, 30 mV at DIV
* The control section sets the level strobe by strobe.
VDRN drv 0 {vdd/10-0.12}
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
save vdd drain div ref flag strobe

* Choose the drain level strobe by strobe by successive approximation
* Strobes 0 and 1 fill the hold nodes at the bottom level and strobe 2 is read
* there, then the top is read and eight halvings bring the bracket to 0.94 mV at
* the drain, 0.23 mV at DIV. Each stop falls 1.2 ns after a strobe rises, when
* FLAG has decided and S2 is still open, and the next level is set there. A run
* that is not bracketed after the top stops.
* Seven halvings are not enough, because DIV overshoots a drain step by a few
* percent for about 2 ns, which widened their 0.47 mV bracket to 0.52 mV on two
* mismatch samples.
* On the threshold bench the held difference keeps about 13 % of a level change
* at the first strobe after it and under 1 % at the second. A read that points
* away from the level before is safe, since that remainder pulls the other way,
* and so is a read after a change of at most 4 mV at the drain. Any other read is
* repeated at the same level, and the repeat is the one the Python post judges.
* On a slow ramp, 2 ps steps read the same offset as 1 ps within 0.001 mV on one
* mismatch sample.
* The counters live in the const plot, which the transient's plot can read.
setplot const
let k = 2
let accepted = 0
let repeat = 0
let tstop = 1.13n + 1.225n + k*3.2n
stop when time > $&tstop
tran 2p 56.8n 0 2p
let n = length(time)
let vsup = v(vdd)[n-1]
let lowlev = vsup/10 - 0.12
let highlev = vsup/10 + 0.12
let top = highlev
let small = 4m
let level = lowlev
let before = lowlev
while k <= 17
  let n = length(time)
  let high = v(flag)[n-1] gt vsup/2
  let away = high*(level gt before) + (1 - high)*(level lt before)
  let near = abs(level - before) le small
  let mv = 1e3*level
  echo "strobe $&k: drain $&mv mV, FLAG $&high"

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
    if accepted eq 10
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
    alter VDRN dc = $&level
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
wrdata offset.txt v(drain) v(div) v(ref) v(strobe) v(flag)
.endc
.end

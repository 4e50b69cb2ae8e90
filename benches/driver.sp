switch driver bench
VDD vdd 0 {vdd}
VFEED feed 0 {vdd}
VCAS casgs 0 2.9

* drive the clock through 50 ohm with 30 ps edges, parked low for the first 5 ns
VCLK clks 0 pulse(0 {vdd} 5.1n 30p 30p 170p 400p)
RCLK clks clk 50

* load the driver with the replica and the stage
XCHAIN clk phb ph vin_last vdd 0 driver_chain
XLAST vin_last gate vdd 0 driver_last
XREP ph sample vdd 0 timing_replica
Xpa drain gate casg 0 pa_stage
RFEED feed drain 60
RCAS casgs casg 1k
XCAS casg 0 cap_cmim w=80u l=80u

* load SAMPLE and VIN_LAST with the sampler, its buffers, divider, reference and comparator
* The sense takes a supply of its own, so the driver's power excludes it.
VDDS vdds 0 {vdd}
VSTB stbs 0 pulse(0 {vdd} 1.13n 30p 30p 1.57n 3.2n)
RSTB stbs stb 50
XDIV drain div vdds 0 zvs_divider
XREF vdds vdds ref 0 zvs_ref
XBUFP div bufp vdds vdds 0 zvs_buffer
XBUFN ref bufn vdds vdds 0 zvs_buffer
XSAM bufp bufn sample vin_last stb vdds holdp holdn vdds 0 zvs_sampler
XCMP holdp holdn stb vdds flag vdds 0 strongarm
CFLAG flag 0 10f

* copy the switch for its threshold, keeping it equal to XSW in pa_stage
VTD vtd 0 0.1
VTG vtg 0 0
XVT vtd vtg 0 0 sg13_lv_nmos w=192u l=0.13u ng=48

.options method=gear reltol=1e-4
.save v(gate) v(clk) v(clks) v(vdd) v(vtg) i(vtd) i(vdd) i(vfeed)

.control
* find the switch threshold at 100 nA x W/L and VDS = 0.1 V
* Sweep only 0.2 to 0.7 V in 2 mV steps, which holds the threshold at every corner
* and temperature. Each point solves the whole circuit, and the threshold moves
* by under 0.01 mV against a 1 mV sweep from zero.
dc VTG 0.2 0.7 2m
let idrain = -i(vtd)
meas dc vth find v(vtg) when idrain=147.7u > meas.log
set vthv = "$&vth"

* A 1 ps maximum step moves the GATE edges by 0.02 ps against 0.5 ps at tt
tran 0.5p 13.4n 0 1p
let vd = v(vdd)[0]
let v10 = 0.1*vd
let v90 = 0.9*vd
let vhalf = 0.5*vd
set v10v = "$&v10"
set v90v = "$&v90"
set vhv = "$&vhalf"

* check GATE and the feed while the clock is parked
meas tran gate_parked max v(gate) from=1n to=5n > meas.log
meas tran feed_parked avg i(vfeed) from=1n to=5n > meas.log
let gate_parked_mv = gate_parked*1000
let feed_parked_ua = abs(feed_parked)*1e6
print gate_parked_mv feed_parked_ua

* average edges and duty over the last 10 cycles
let rise_sum = 0
let fall_sum = 0
let duty_sum = 0
let mid_sum = 0
let k = 11
while k <= 20
  meas tran t_rise trig v(gate) val=$v10v rise=$&k targ v(gate) val=$v90v rise=$&k > meas.log
  meas tran t_fall trig v(gate) val=$v90v fall=$&k targ v(gate) val=$v10v fall=$&k > meas.log
  meas tran on_th when v(gate)=$vthv rise=$&k > meas.log
  meas tran off_th when v(gate)=$vthv fall=$&k > meas.log
  meas tran on_mid when v(gate)=$vhv rise=$&k > meas.log
  meas tran off_mid when v(gate)=$vhv fall=$&k > meas.log
  let rise_sum = rise_sum + t_rise
  let fall_sum = fall_sum + t_fall
  let duty_sum = duty_sum + (off_th - on_th)/400p
  let mid_sum = mid_sum + (off_mid - on_mid)/400p
  let k = k + 1
end
let gate_rise_ps = rise_sum/10*1e12
let gate_fall_ps = fall_sum/10*1e12
let gate_duty_pct = duty_sum/10*100
let gate_duty_mid_pct = mid_sum/10*100
print gate_rise_ps gate_fall_ps gate_duty_pct gate_duty_mid_pct

* take the clock input capacitance from the charge through the 50 ohm source
let iclk = (v(clks) - v(clk))/50
meas tran q_up integ iclk from=9.08n to=9.28n > meas.log
meas tran q_down integ iclk from=9.28n to=9.48n > meas.log
let clk_cap_ff = (q_up - q_down)/2/vd*1e15
print clk_cap_ff

* average the driver supply power over the same 10 cycles
meas tran idrv avg i(vdd) from=9.1n to=13.1n > meas.log
let driver_power_mw = abs(idrv)*vd*1000
print driver_power_mw
.endc
.end

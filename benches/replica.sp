timing replica bench
VDD vdd 0 {vdd}
VFEED feed 0 {vdd}
VBIAS vbias 0 {vbias}

* drive the 2.5 GHz clock through 50 ohm with 30 ps edges
VCLK clks 0 pulse(0 {vdd} 100p 30p 30p 170p 400p)
RCLK clks clk 50

* load the driver with the replica and the stage
XCHAIN clk phb ph vin_last vdd 0 driver_chain
XLAST vin_last gate vdd 0 driver_last
XREP ph sample vdd 0 timing_replica
Xpa drain gate casg 0 pa_stage
RFEED feed drain 60

* bias the cascode from its own block on the bias rail
* A fixed 2.9 V CASG put the switch node higher than the macro does and moved the
* skew by 0.18 ps at tt and 85 C.
XBIAS vbias casg 0 cascode_bias

* load SAMPLE and VIN_LAST with the sampler, its buffers, divider, reference and comparator
VSTB stbs 0 pulse(0 {vdd} 1.13n 30p 30p 1.57n 3.2n)
RSTB stbs stb 50
XDIV drain div vdd 0 zvs_divider
XREF vdd vdd ref 0 zvs_ref
XBUFP div bufp vdd vdd 0 zvs_buffer
XBUFN ref bufn vdd vdd 0 zvs_buffer
XSAM bufp bufn sample vin_last stb vdd holdp holdn vdd 0 zvs_sampler
XCMP holdp holdn stb vdd flag vdd 0 strongarm
CFLAG flag 0 10f

* copy the switch for its threshold, keeping it equal to XSW in pa_stage
VTD vtd 0 0.1
VTG vtg 0 0
XVT vtd vtg 0 0 sg13_lv_nmos w=192u l=0.13u ng=48

.options method=gear reltol=1e-4
.save v(gate) v(sample) v(vdd) v(vtg) i(vtd)

.control
* find the switch threshold at 100 nA x W/L and VDS = 0.1 V
* Sweep only 0.2 to 0.7 V in 2 mV steps, which holds the threshold at every corner
* and temperature. Each point solves the whole circuit, and the threshold moves
* by under 0.01 mV against a 1 mV sweep from zero.
dc VTG 0.2 0.7 2m
let idrain = -i(vtd)
meas dc vth find v(vtg) when idrain=147.7u > meas.log
let switch_vth_mv = vth*1000
print switch_vth_mv
set vthv = "$&vth"

* 1 ps steps halve the run time and move the skew by 0.016 ps (tt, 85 C)
tran 1p 8.6n 0 1p
let vhalf = v(vdd)[0]/2
set vhv = "$&vhalf"

* average both skews over the last 10 cycles
let on_sum = 0
let off_sum = 0
let k = 11
while k <= 20
  meas tran gate_on when v(gate)=$vthv rise=$&k > meas.log
  meas tran sample_fall when v(sample)=$vhv fall=$&k > meas.log
  meas tran gate_off when v(gate)=$vthv fall=$&k > meas.log
  meas tran sample_rise when v(sample)=$vhv rise=$&k > meas.log
  let on_sum = on_sum + sample_fall - gate_on
  let off_sum = off_sum + sample_rise - gate_off
  let k = k + 1
end
let skew_ps = on_sum/10*1e12
let skew_abs_ps = abs(skew_ps)
let skew_off_ps = off_sum/10*1e12
print skew_ps skew_abs_ps skew_off_ps

* read how far SAMPLE swings over the same cycles
meas tran sample_top max v(sample) from=4.6n to=8.6n
meas tran sample_bottom min v(sample) from=4.6n to=8.6n
let sample_high_pct = 100*sample_top/v(vdd)[0]
let sample_low_pct = 100*abs(sample_bottom)/v(vdd)[0]
print sample_high_pct sample_low_pct
.endc
.end

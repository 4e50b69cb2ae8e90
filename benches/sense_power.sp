ZVS sense supply power in trim mode and in transmission

* Time the carrier and the strobe
.param tper=400p t0=0.5n tstb=1.13n
.param von={vdd/10} venable={vdd} vstrobe={vdd}

* Supply the driver and the bias from their own sources, the sense from VSENSE
VDD vdd 0 {vdd}
VSENSE vsense 0 {vdd}
VBIAS vbias 0 {vbias}
VFEED feed 0 {vdd}
VEN ensrc 0 {venable}
REN ensrc en 1k

* Drive the carrier clock through 50 ohm with 30 ps edges, and the strobe likewise
VCLK clks 0 pulse(0 {vdd} 100p 30p 30p 170p 400p)
RCLK clks clk 50
VSTB stbs 0 pulse(0 {vstrobe} {tstb} 30p 30p 1.57n 3.2n)
RSTB stbs strobe 50

* Drive the switch gate through the real chain, with the replica on the same taps
XCHAIN clk phb ph vin_last vdd 0 driver_chain
XLAST vin_last gate vdd 0 driver_last
XREP ph sample vdd 0 timing_replica
XPA pdrain gate casg 0 pa_stage
XBIAS vbias casg 0 cascode_bias
RFEED feed pdrain 60

* Drive the divider with a class-E hump at VDD/10 at turn-on, in step with GATE
BDRN drv 0 V = time < t0 ? vdd : (((time-t0)/tper - floor((time-t0)/tper)) < 0.5 ?
+ von*min(1, max(0, (0.125 - ((time-t0)/tper - floor((time-t0)/tper)))/0.05)) :
+ vdd*pi*(2*pi*((time-t0)/tper - floor((time-t0)/tper)) - 1.5*pi
+ - 0.5*pi*cos(2*pi*((time-t0)/tper - floor((time-t0)/tper)))
+ - sin(2*pi*((time-t0)/tper - floor((time-t0)/tper))))
+ + 0.5*von*(1 - cos(pi*(2*((time-t0)/tper - floor((time-t0)/tper)) - 1))))
RDRN drv drain 5

* Sense blocks on VSENSE
XDIV drain div vsense 0 zvs_divider
XREF en vsense ref 0 zvs_ref
XBUFP div bufp en vsense 0 zvs_buffer
XBUFN ref bufn en vsense 0 zvs_buffer
XSAM bufp bufn sample vin_last strobe en holdp holdn vsense 0 zvs_sampler
XCMP holdp holdn strobe en flag vsense 0 strongarm
CFLAG flag 0 10f

* Copy the switch device for its threshold
VTD vtd 0 0.1
VTG vtg 0 0
XVT vtd vtg 0 0 sg13_lv_nmos w=192u l=0.13u ng=48

.options method=gear reltol=1e-4 rshunt=1e12
.ic v(holdp)=0 v(holdn)=0

.control
set num_threads=1
save gate i(vsense) i(vbias) vtg i(vtd)

* Find the switch threshold and put the drain in step with GATE
* Sweep only 0.2 to 0.7 V in 2 mV steps, which holds the threshold at every corner
* and temperature. Each point solves the whole circuit, and the threshold moves
* by under 0.01 mV against a 1 mV sweep from zero.
dc VTG 0.2 0.7 2m
let idrain = -i(vtd)
meas dc vth find v(vtg) when idrain=147.7u
set vthv = "$&vth"
tran 1p 2.5n
meas tran first_on when v(gate)=$vthv rise=4
let start = first_on - 3*400p
alterparam t0 = $&start
reset

* Trim mode, SENSE_EN high and the strobe running, over the last two strobe periods
* A 2 ps maximum step gives both powers within 0.005 % of 1 ps at tt.
tran 1p 14n 0 2p
let psense = -v(vsense)*i(vsense)
meas tran sense_trim avg psense from=7.53n to=13.93n
let trim_mw = 1000*sense_trim
print trim_mw

* Transmission, SENSE_EN and STROBE low, with the bias rail counted
alterparam venable = 0
alterparam vstrobe = 0
reset
tran 1p 14n 0 2p
let pidle = -v(vsense)*i(vsense) - v(vbias)*i(vbias)
meas tran idle avg pidle from=7.53n to=13.93n
let psense_idle = -v(vsense)*i(vsense)
meas tran sense_idle avg psense_idle from=7.53n to=13.93n
let transmission_mw = 1000*idle
let sense_idle_mw = 1000*sense_idle
print transmission_mw sense_idle_mw
.endc
.end

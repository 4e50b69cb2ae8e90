driver_last edges into the switch gate
VDD vdd 0 {vdd}

* drive VIN_LAST with 30 ps edges at 2.5 GHz, 50% duty at mid-rail
VIN vin 0 pulse(0 {vdd} 0.1n 30p 30p 170p 400p)
XDUT vin gate vdd 0 driver_last

* load GATE with a copy of the switch, its drain held at 0.1 V
VSD sd 0 0.1
XSW sd gate 0 0 sg13_lv_nmos w=192u l=0.13u ng=48

.save v(gate) v(vin) v(vdd)

.control
tran 0.5p 2.1n 0 0.5p
let vd = v(vdd)[0]
let v10 = 0.1*vd
let v90 = 0.9*vd
set v10v = "$&v10"
set v90v = "$&v90"

* average the last three edges each way
let rise_sum = 0
let fall_sum = 0
let k = 3
while k <= 5
  meas tran t_rise trig v(gate) val=$v10v rise=$&k targ v(gate) val=$v90v rise=$&k
  meas tran t_fall trig v(gate) val=$v90v fall=$&k targ v(gate) val=$v10v fall=$&k
  let rise_sum = rise_sum + t_rise
  let fall_sum = fall_sum + t_fall
  let k = k + 1
end
let gate_rise_ps = rise_sum/3*1e12
let gate_fall_ps = fall_sum/3*1e12
let gate_edge_ps = max(gate_rise_ps, gate_fall_ps)
print gate_rise_ps gate_fall_ps gate_edge_ps
.endc
.end

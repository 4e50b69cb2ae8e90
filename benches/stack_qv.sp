stack charge against drain voltage
* Switch off, cascode gate on its own bias. The capacitance is read with a
* small-signal source at each drain level and integrated into charge.
VVBIAS vbias 0 {vbias}
Xbias vbias casg 0 cascode_bias
VD drain 0 dc 0 ac 1
Xstage drain 0 casg 0 pa_stage
.control
let levels = vector(46)*0.1
let cap = vector(46)*0
let k = 0
while k < 46
  alter VD dc = levels[k]
  ac lin 1 1e8 1e8
  let cap[k] = -imag(i(vd))/(2*3.14159265*1e8)
  destroy
  let k = k + 1
end
let charge = 0
let knee = 0
let k = 1
while k < 46
  let charge = charge + 0.5*(cap[k] + cap[k-1])*0.1
  if k = 10
    let knee = charge
  end
  let k = k + 1
end
let q_knee_fc = knee*1e15
let q_peak_fc = charge*1e15
let c_zero_ff = cap[0]*1e15
let c_high_ff = cap[30]*1e15
let c_equivalent_ff = charge/4.5*1e15
op
let casg_v = v(casg)
print q_knee_fc q_peak_fc c_zero_ff c_high_ff c_equivalent_ff casg_v
.endc
.end

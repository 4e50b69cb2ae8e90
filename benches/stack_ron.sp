stack on-resistance with the switch and cascode on
* DC point with the drain 50 mV above ground, the switch gate at the supply
* and the cascode gate at its typical bias.
VG gate 0 {vdd}
VC casg 0 1.29
VD drain 0 0.05
Xstage drain gate casg 0 pa_stage
.control
op
let ron_ohm = 0.05/(-i(vd))
let mid_mv = v(xstage.mid)*1000
print ron_ohm mid_mv
.endc
.end

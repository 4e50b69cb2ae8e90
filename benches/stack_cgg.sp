stack small-signal capacitance at the carrier
* Each node of the stack is driven in turn by a unit AC source in series with
* its DC level, the other nodes held at theirs, and its capacitance is read at
* 100 MHz and at the carrier. CASG sits on its own bias, whose decoupling is
* an AC ground at both frequencies.
.param vdd=1.2 vbias=3.3 switch_on=0
VVBIAS vbias 0 {vbias}
Xbias vbias casg_bias 0 cascode_bias
VCAS casg_bias casg dc 0 ac 0
VGATE gate gate_dc dc 0 ac 0
VGATEDC gate_dc 0 {vdd*switch_on}
VDRAIN drain 0 dc 0.1 ac 0
Xstage drain gate casg 0 pa_stage
.options method=gear reltol=1e-4
.control
set num_threads=1

* cascode gate, switch off, drain at 0.1 V
alter VCAS ac = 1
ac lin 1 1e8 1e8
let cgg_cascode_low_pf = abs(imag(i(vcas)))/(2*3.14159265*1e8)*1e12
print cgg_cascode_low_pf
ac lin 1 2.5e9 2.5e9
let cgg_cascode_pf = abs(imag(i(vcas)))/(2*3.14159265*2.5e9)*1e12
print cgg_cascode_pf
alter VCAS ac = 0

* drain, switch off, drain at 0.1 V
alter VDRAIN ac = 1
ac lin 1 1e8 1e8
let cdrain_low_pf = abs(imag(i(vdrain)))/(2*3.14159265*1e8)*1e12
print cdrain_low_pf
ac lin 1 2.5e9 2.5e9
let cdrain_pf = abs(imag(i(vdrain)))/(2*3.14159265*2.5e9)*1e12
print cdrain_pf
alter VDRAIN ac = 0

* switch gate, switch on at VDD, drain at 0.1 V
alterparam switch_on=1
reset
alter VGATE ac = 1
ac lin 1 1e8 1e8
let cgg_switch_low_pf = abs(imag(i(vgate)))/(2*3.14159265*1e8)*1e12
print cgg_switch_low_pf
ac lin 1 2.5e9 2.5e9
let cgg_switch_pf = abs(imag(i(vgate)))/(2*3.14159265*2.5e9)*1e12
print cgg_switch_pf
.endc
.end

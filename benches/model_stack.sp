stack currents and node capacitances for the model
* The wiring resistance of the macro's stage strap stands in series, with the
* values of the macro's top level, so the model sees the same stack.
.param rdrain=0.19 rsource=0.43

* bias and stack
VVBIAS vbias 0 {vbias}
Xbias vbias casg 0 cascode_bias

* cascode gate at AC ground for the capacitance runs
* The bias's own decoupling is about 80 ohm at the 100 MHz of the capacitance
* runs, so a conducting cascode would read its transconductance as a negative
* capacitance through it. The capacitor is open for the DC sweeps.
CACG casg 0 1u
VD drain 0 dc 0 ac 1
VG gate 0 0
Rdrain drain stage_drain {rdrain}
Rsource stage_vss 0 {rsource}
Xstage stage_drain gate casg stage_vss pa_stage

* switch node held from outside
* ngspice names the stage's internal node xstage.mid once it flattens the
* subcircuit, so a source on that name at the top level reaches it.
VM xstage.mid 0 dc 0 ac 0

.control
* cascode current against drain and switch node, switch off
dc VD -0.5 4.0 0.05 VM -0.3 1.5 0.05
wrdata cascode_iv.txt i(vd)
destroy all

* switch current against switch node and gate, drain at 1 V
alter VD dc = 1.0
dc VM -0.3 1.5 0.05 VG 0 1.32 0.06
wrdata switch_iv.txt i(vm) i(vd)
destroy all

* drain capacitance, switch off
* The switch node is held at the drain's level up to 0.5 V and at 0.5 V above
* it, so that no DC current flows in the cascode. A cascode that carries
* current reads its transconductance's phase as a negative capacitance.
alter VG dc = 0
let level = -0.5
while level < 4.0001
  alter VD dc = $&level
  let hold = level
  if level > 0.5
    let hold = 0.5
  end
  alter VM dc = $&hold
  ac lin 1 1e8 1e8
  let cap = -imag(i(vd))/(2*3.14159265*1e8)
  echo "drain_cap $&level $&cap"
  destroy
  let level = level + 0.1
end

* switch-node capacitance, switch off
* The drain is held at the switch node's level up to 0.5 V and at 1.2 V above
* it, again with no DC current in the cascode.
alter @vd[acmag] = 0
alter @vm[acmag] = 1
let level = -0.3
while level < 1.5001
  alter VM dc = $&level
  let hold = level
  if level > 0.5
    let hold = 1.2
  end
  alter VD dc = $&hold
  ac lin 1 1e8 1e8
  let cap = -imag(i(vm))/(2*3.14159265*1e8)
  echo "mid_cap $&level $&cap"
  destroy
  let level = level + 0.1
end
.endc
.end

* ravtrim macro
.subckt ravtrim CLK STROBE SENSE_EN CODE0 CODE1 CODE2 CODE3 FLAG DRAIN VDD VBIAS VSS

* driver
Xchain CLK phb ph vin_last VDD VSS driver_chain
Xlast vin_last gate VDD VSS driver_last
Xreplica ph sample VDD VSS timing_replica

* power stage and bias
* The stage is simulated from its capacitance-only extraction, because the
* 2,100 resistors of its full extraction slow a whole-circuit transient about
* fourfold. Its wiring resistance stands here instead, split by a DC point of
* that extraction at tt (stack_ron bench, 0.62 ohm in all) and by its gate
* impedance at the carrier: drain strap, switch node and source straps, and
* the spread of GATE over the 48 switch fingers.
Rdrain DRAIN stage_drain 0.19
Rsource stage_vss VSS 0.43
Rgate gate stage_gate 2.0
Xstage stage_drain stage_gate casg stage_vss pa_stage
Xbias VBIAS casg VSS cascode_bias

* shunt trim
Xshift0 CODE0 tg0 VDD VBIAS VSS level_shift
Xshift1 CODE1 tg1 VDD VBIAS VSS level_shift
Xshift2 CODE2 tg2 VDD VBIAS VSS level_shift
Xshift3 CODE3 tg3 VDD VBIAS VSS level_shift
Xbank DRAIN tg0 tg1 tg2 tg3 VDD VSS trim_bank

* ZVS sense
Xdivider DRAIN div VDD VSS zvs_divider
Xreference SENSE_EN VDD ref VSS zvs_ref
Xbuffer_div div bufp SENSE_EN VDD VSS zvs_buffer
Xbuffer_ref ref bufn SENSE_EN VDD VSS zvs_buffer
Xsampler bufp bufn sample vin_last STROBE SENSE_EN holdp holdn VDD VSS zvs_sampler
Xcomparator holdp holdn STROBE SENSE_EN FLAG VDD VSS strongarm
.ends

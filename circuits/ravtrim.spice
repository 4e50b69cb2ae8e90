* ravtrim macro
.subckt ravtrim CLK STROBE CODE0 CODE1 CODE2 CODE3 FLAG DRAIN VDD VBIAS VSS

* driver
Xchain CLK phb ph vin_last VDD VSS driver_chain
Xlast vin_last gate VDD VSS driver_last
Xreplica ph sample VDD VSS timing_replica

* power stage and bias
Xstage DRAIN gate casg VSS pa_stage
Xbias VBIAS casg VSS cascode_bias

* shunt trim
Xshift0 CODE0 tg0 VDD VBIAS VSS level_shift
Xshift1 CODE1 tg1 VDD VBIAS VSS level_shift
Xshift2 CODE2 tg2 VDD VBIAS VSS level_shift
Xshift3 CODE3 tg3 VDD VBIAS VSS level_shift
Xbank DRAIN tg0 tg1 tg2 tg3 VDD VSS trim_bank

* ZVS sense
Xdivider DRAIN div VSS zvs_divider
Xreference VDD ref VSS zvs_ref
Xsampler div ref sample vin_last STROBE holdp holdn VDD VSS zvs_sampler
Xcomparator holdp holdn STROBE FLAG VDD VSS strongarm
.ends

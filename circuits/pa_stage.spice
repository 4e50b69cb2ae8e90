* class-E cascode stack
.subckt pa_stage DRAIN GATE CASG VSS

* lv switch, about 3.4 ohm on at 1.2 V gate
* Halved from 384 um by the stage search. At the CASG that the 1.32 V
* switch-node row allows, the cascode limits the current, so a wider switch
* only adds gate charge and driver power. One 48-finger instance matches the
* extracted gate capacitance at the carrier within 1%; 48 one-finger
* instances read 23% high, because the lv card's fringe term scales as 1/ng.
XSW mid GATE VSS VSS sg13_lv_nmos w=192u l=0.13u ng=48

* hv cascode, 864 um as 144 one-finger instances
* The kit's hv card puts 35 ohm of gate resistance on every instance whatever
* its ng, so one 144-finger instance shows half its channel charge at the
* carrier. The fingers are written one by one, as the extraction lists them,
* with the drawn shared-diffusion area and perimeter, because a lone finger
* would otherwise get two unshared junctions.
XCAS000 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS001 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS002 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS003 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS004 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS005 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS006 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS007 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS008 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS009 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS010 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS011 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS012 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS013 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS014 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS015 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS016 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS017 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS018 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS019 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS020 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS021 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS022 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS023 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS024 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS025 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS026 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS027 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS028 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS029 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS030 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS031 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS032 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS033 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS034 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS035 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS036 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS037 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS038 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS039 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS040 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS041 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS042 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS043 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS044 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS045 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS046 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS047 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS048 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS049 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS050 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS051 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS052 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS053 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS054 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS055 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS056 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS057 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS058 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS059 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS060 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS061 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS062 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS063 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS064 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS065 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS066 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS067 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS068 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS069 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS070 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS071 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS072 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS073 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS074 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS075 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS076 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS077 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS078 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS079 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS080 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS081 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS082 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS083 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS084 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS085 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS086 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS087 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS088 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS089 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS090 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS091 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS092 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS093 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS094 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS095 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS096 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS097 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS098 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS099 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS100 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS101 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS102 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS103 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS104 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS105 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS106 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS107 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS108 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS109 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS110 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS111 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS112 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS113 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS114 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS115 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS116 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS117 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS118 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS119 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS120 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS121 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS122 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS123 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS124 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS125 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS126 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS127 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS128 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS129 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS130 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS131 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS132 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS133 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS134 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS135 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS136 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS137 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS138 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS139 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS140 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS141 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS142 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XCAS143 DRAIN CASG mid VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u

* fixed shunt, about 0.2 pF
* The fourth stage search's chosen point asks for 200 fF on top of the stack
* and the bank. It runs hard-switched, and the extra shunt slows the drain's
* rise, which lowers its peak and the turn-off loss.
XCSH DRAIN VSS cap_cmim w=11.49u l=11.49u
.ends

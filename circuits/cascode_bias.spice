* cascode gate bias
.subckt cascode_bias VBIAS CASG VSS

* feed from the bias rail, about 30 uA at tt
XRT VBIAS CASG VSS rppd w=0.5u l=137u b=0

* diode replica of the off cascode
* Same length as the cascode and a low current density, because the off
* cascode conducts little more than leakage while the drain is high.
XMR CASG CASG rep VSS sg13_hv_nmos w=8u l=0.45u ng=2

* switch-node replica drop, shortened from 93 um by the stage search
* CASG sits near 1.29 V at tt, so the switch node peaks at 1.23 V at ff,
* 1.26 V and -20 C, its worst case, against the 1.32 V limit.
XRD rep VSS VSS rppd w=0.5u l=30u b=0

* decoupling against the cascode's gate-drain coupling
XCD1 CASG VSS cap_cmim w=58u l=58u
XCD2 CASG VSS cap_cmim w=58u l=58u
XCD3 CASG VSS cap_cmim w=58u l=58u
XCD4 CASG VSS cap_cmim w=58u l=58u
.ends

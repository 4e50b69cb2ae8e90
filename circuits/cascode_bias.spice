* cascode gate bias
.subckt cascode_bias VBIAS CASG VSS

* feed from the bias rail, about 30 uA at tt
XRT VBIAS CASG VSS rppd w=0.5u l=137u b=0

* diode replica of the off cascode
* Same length as the cascode and a low current density, because the off
* cascode conducts little more than leakage while the drain is high.
XMR CASG CASG rep VSS sg13_hv_nmos w=8u l=0.45u ng=2

* switch-node replica drop, shortened from 93 um by the stage search and
* from 30 um on the extracted core: at 30 um the cascode peaked at 3.63 V at
* ff, 1.26 V and -20 C (code 0) against 3.6 V; 28 um gives 3.54 V there and
* keeps a one-code FLAG-low window at tt (26 um loses it). The switch node
* stays under 1 V at every corner, well inside 1.32 V.
XRD rep VSS VSS rppd w=0.5u l=28u b=0

* decoupling against the cascode's gate-drain coupling
XCD1 CASG VSS cap_cmim w=58u l=58u
XCD2 CASG VSS cap_cmim w=58u l=58u
XCD3 CASG VSS cap_cmim w=58u l=58u
XCD4 CASG VSS cap_cmim w=58u l=58u
.ends

* cascode gate bias
.subckt cascode_bias VBIAS CASG VSS

* feed from the bias rail, about 26 uA at tt
XRT VBIAS CASG VSS rppd w=0.5u l=137u b=0

* diode replica of the off cascode
* Same length as the cascode and a low current density, because the off
* cascode conducts little more than leakage while the drain is high. Its gate
* sits on the decoupled CASG, so the hv card's fixed gate resistance does not matter.
XMR CASG CASG rep VSS sg13_hv_nmos w=8u l=0.45u ng=2

* switch-node replica drop, lengthened from 28 um by the fourth stage search
* CASG near 1.49 V at tt puts the switch-node peak at 1.13 V at worst (ff,
* 1.26 V, -20 C), near the 1.1 V split that the stack is meant to run at, and
* lets the cascode carry the on-phase current. The cascode then peaks near
* 2 V, far under 3.6 V.
XRD rep VSS VSS rppd w=0.5u l=50u b=0

* decoupling against the cascode's gate-drain coupling
XCD1 CASG VSS cap_cmim w=58u l=58u
XCD2 CASG VSS cap_cmim w=58u l=58u
XCD3 CASG VSS cap_cmim w=58u l=58u
XCD4 CASG VSS cap_cmim w=58u l=58u
.ends

Trim switch as one multi-finger instance against its drawn fingers at the carrier

* Compare bit 3's switch as the schematic writes it (one ng=4 instance) with the
* four one-finger devices that the extraction lists, with their drawn junctions:
* the gate admittance with drain and source at AC ground, and the drain
* admittance with the gate held through 1 kohm, as the level shifter holds it.
.param vg=3.3

* gate admittance
VGA ga 0 dc {vg} ac 1
VGB gb 0 dc {vg} ac 1
XA 0 ga 0 0 sg13_hv_nmos w=19u l=0.45u ng=4
XB1 0 gb 0 0 sg13_hv_nmos w=4.75u l=0.45u ng=1 ad=0.9025p pd=5.13u as=0.9025p ps=5.13u
XB2 0 gb 0 0 sg13_hv_nmos w=4.75u l=0.45u ng=1 ad=0.9025p pd=5.13u as=0.9025p ps=5.13u
XB3 0 gb 0 0 sg13_hv_nmos w=4.75u l=0.45u ng=1 ad=0.9025p pd=5.13u as=1.615p ps=10.18u
XB4 0 gb 0 0 sg13_hv_nmos w=4.75u l=0.45u ng=1 ad=0.9025p pd=5.13u as=1.615p ps=10.18u

* drain admittance
VDA da 0 dc 0 ac 1
VDB db 0 dc 0 ac 1
VGC gc0 0 dc {vg}
RGC gc0 gc 1k
VGD gd0 0 dc {vg}
RGD gd0 gd 1k
XC da gc 0 0 sg13_hv_nmos w=19u l=0.45u ng=4
XD1 db gd 0 0 sg13_hv_nmos w=4.75u l=0.45u ng=1 ad=0.9025p pd=5.13u as=0.9025p ps=5.13u
XD2 db gd 0 0 sg13_hv_nmos w=4.75u l=0.45u ng=1 ad=0.9025p pd=5.13u as=0.9025p ps=5.13u
XD3 db gd 0 0 sg13_hv_nmos w=4.75u l=0.45u ng=1 ad=0.9025p pd=5.13u as=1.615p ps=10.18u
XD4 db gd 0 0 sg13_hv_nmos w=4.75u l=0.45u ng=1 ad=0.9025p pd=5.13u as=1.615p ps=10.18u

.control
set num_threads=1

* switch on
ac lin 1 2.5g 2.5g
let cgg_on_single_ff = imag(-i(vga))/(2*pi*2.5g)*1e15
let cgg_on_fingers_ff = imag(-i(vgb))/(2*pi*2.5g)*1e15
let gon_single_ms = real(-i(vda))*1e3
let gon_fingers_ms = real(-i(vdb))*1e3
print cgg_on_single_ff cgg_on_fingers_ff gon_single_ms gon_fingers_ms

* switch off
alterparam vg = 0
reset
ac lin 1 2.5g 2.5g
let cgg_off_single_ff = imag(-i(vga))/(2*pi*2.5g)*1e15
let cgg_off_fingers_ff = imag(-i(vgb))/(2*pi*2.5g)*1e15
let cdd_off_single_ff = imag(-i(vda))/(2*pi*2.5g)*1e15
let cdd_off_fingers_ff = imag(-i(vdb))/(2*pi*2.5g)*1e15
print cgg_off_single_ff cgg_off_fingers_ff cdd_off_single_ff cdd_off_fingers_ff
.endc
.end

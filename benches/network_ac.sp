external network loss at the carrier
* The drain is driven from a source equal to the network's drain load, and
* each element's series resistor is read for its share of the loss.
.include benches/network.sp
.param rdrain=50
VSRC src 0 dc 0 ac 1
RSRC src drain {rdrain}
VFEED feed 0 0
Xnetwork drain feed out 0 network
RLOAD out 0 50
.control
ac lin 1 2.5e9 2.5e9
let pin = 0.5*real(v(drain)*conj(-i(vsrc)))
let pload = 0.5*mag(v(out))^2/50
let rf = @r.xnetwork.rfeed[resistance]
let rtl = @r.xnetwork.rtankl[resistance]
let rtc = @r.xnetwork.rtankc[resistance]
let feed_loss = 0.5*mag(v(xnetwork.feed_r) - v(drain))^2/rf
let tank_loss = 0.5*(mag(v(xnetwork.tank_a) - v(xnetwork.tank_b))^2/rtl + mag(v(xnetwork.tank_c) - v(out))^2/rtc)
let feed_loss_pct = 100*feed_loss/pin
let tank_loss_pct = 100*tank_loss/pin
let network_efficiency_pct = 100*pload/pin
let zin = v(drain)/(-i(vsrc))
let input_resistance_ohm = real(zin)
let input_reactance_ohm = imag(zin)
print feed_loss_pct tank_loss_pct network_efficiency_pct input_resistance_ohm input_reactance_ohm
.endc
.end

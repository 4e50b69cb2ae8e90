# driver_last layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import db  # noqa: E402

CELL = "driver_last"

# all geometry in nm
PITCH = 510
FINGER = 4000
HALF = FINGER // 2
NMOS_FINGERS = 10
PMOS_FINGERS = 25

NMOS_X = 2600
PMOS_X = 9000
PTAP_X = 1000
NTAP_X = 22850
TAP_WIDTH = 1000
VIN_X = (0, 600)

GATE_BAND = 800
SUPPLY_BAND = (1050, 2300)
POLY_BAR = (2250, 2610)
VIN_BAR = (2250, 2850)
RAIL_REACH = 2850
GATE_END = 24800

VIA = 190
VIA_SPACE = 220
ARRAY_SPACE = 290
CONT = 160

# typical sheet resistance in ohm per square, as in the kit's Magic extraction rules
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088}

layout, top = kit.new_layout(CELL)
ACTIV = kit.layer(layout, 1)
POLY = kit.layer(layout, 5)
CONT_LAYER = kit.layer(layout, 6)
PSD = kit.layer(layout, 14)
NWELL = kit.layer(layout, 31)
METAL1 = kit.layer(layout, 8)
METAL1_PIN = kit.layer(layout, 8, 2)
VIA1 = kit.layer(layout, 19)
METAL2 = kit.layer(layout, 10)
METAL2_PIN = kit.layer(layout, 10, 2)
VIA2 = kit.layer(layout, 29)
METAL3 = kit.layer(layout, 30)
METAL3_PIN = kit.layer(layout, 30, 2)


def box(layer_index, x1, y1, x2, y2):
    top.shapes(layer_index).insert(db.Box(x1, y1, x2, y2))


def mirrored(layer_index, x1, y1, x2, y2):
    """Draw a box above the axis and its mirror image below."""
    box(layer_index, x1, y1, x2, y2)
    box(layer_index, x1, -y2, x2, -y1)


def cuts(layer_index, x1, y1, x2, y2, size=VIA, space=VIA_SPACE, column_space=VIA_SPACE):
    """Fill a box with as many cuts as fit, centred on a 5 nm grid."""
    column_pitch = size + column_space
    row_pitch = size + space
    columns = max(1, (x2 - x1 - size) // column_pitch + 1)
    rows = max(1, (y2 - y1 - size) // row_pitch + 1)
    left = (x1 + x2 - (columns - 1) * column_pitch - size) // 2 // 5 * 5
    bottom = (y1 + y2 - (rows - 1) * row_pitch - size) // 2 // 5 * 5
    for column in range(columns):
        for row in range(rows):
            x = left + column * column_pitch
            y = bottom + row * row_pitch
            box(layer_index, x, y, x + size, y + size)
    return columns * rows


def pin(metal, pin_layer, name, x1, y1, x2, y2):
    box(metal, x1, y1, x2, y2)
    box(pin_layer, x1, y1, x2, y2)
    top.shapes(pin_layer).insert(db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


def strip_centre(origin, region):
    return origin + 150 + region * PITCH


def gate_centre(origin, finger):
    return origin + 405 + finger * PITCH


# place the transistors and taps, active centred on the axis
# The cell is mirror-symmetric about y = 0, which carries the GATE strap. Every
# finger crosses the axis, is contacted at both ends by VIN_LAST bars of equal
# length, and has its supply vias above and below the strap.
print("placing the PCells")
nmos = kit.pcell(layout, "nmos", w="40u", l="0.13u", ng=str(NMOS_FINGERS))
pmos = kit.pcell(layout, "pmos", w="100u", l="0.13u", ng=str(PMOS_FINGERS))
ptap = kit.pcell(layout, "ptap1", w="1u", l="4u")
ntap = kit.pcell(layout, "ntap1", w="1u", l="4u")
for device, x in ((nmos, NMOS_X), (pmos, PMOS_X), (ptap, PTAP_X), (ntap, NTAP_X)):
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(x, -HALF)))

nmos_end = NMOS_X + NMOS_FINGERS * PITCH + 300
pmos_end = PMOS_X + PMOS_FINGERS * PITCH + 300

# sort the source and drain strips; the outer NMOS strips and the PMOS strip next to the ntap are sources
nmos_drains = [strip_centre(NMOS_X, r) for r in range(NMOS_FINGERS + 1) if r % 2]
nmos_sources = [strip_centre(NMOS_X, r) for r in range(NMOS_FINGERS + 1) if not r % 2]
pmos_drains = [strip_centre(PMOS_X, r) for r in range(PMOS_FINGERS + 1) if not r % 2]
pmos_sources = [strip_centre(PMOS_X, r) for r in range(PMOS_FINGERS + 1) if r % 2]

# widen every strip to hold a Via1
for x in nmos_drains + nmos_sources + pmos_drains + pmos_sources:
    box(METAL1, x - 105, -HALF, x + 105, HALF)

# drains to the GATE band on Metal2
via1_count = 0
for x in nmos_drains + pmos_drains:
    via1_count += cuts(VIA1, x - 95, -GATE_BAND + 50, x + 95, GATE_BAND - 50)
gate_left = nmos_drains[0] - 300
gate_right = pmos_drains[-1] + 300
box(METAL2, gate_left, -GATE_BAND, gate_right, GATE_BAND)

# sources to the supply bands above and below the axis
for x in nmos_sources + pmos_sources:
    via1_count += cuts(VIA1, x - 95, SUPPLY_BAND[0] + 50, x + 95, HALF - 50)
    via1_count += cuts(VIA1, x - 95, -HALF + 50, x + 95, -SUPPLY_BAND[0] - 50)
mirrored(METAL2, PTAP_X, SUPPLY_BAND[0], nmos_sources[-1] + 300, SUPPLY_BAND[1])
mirrored(METAL2, pmos_sources[0] - 300, SUPPLY_BAND[0], NTAP_X + TAP_WIDTH, SUPPLY_BAND[1])

# gate fingers to poly bars at both ends, one contact per finger
for origin, fingers in ((NMOS_X, NMOS_FINGERS), (PMOS_X, PMOS_FINGERS)):
    for finger in range(fingers):
        x = gate_centre(origin, finger)
        mirrored(POLY, x - 65, HALF, x + 65, POLY_BAR[0] + 50)
        contact_y = (POLY_BAR[0] + POLY_BAR[1]) // 2 - CONT // 2
        mirrored(CONT_LAYER, x - CONT // 2, contact_y, x + CONT // 2, contact_y + CONT)
    first = gate_centre(origin, 0) - 150
    last = gate_centre(origin, fingers - 1) + 150
    mirrored(POLY, first, POLY_BAR[0], last, POLY_BAR[1])

# keep the PMOS poly bars inside pSD, so that no gate is half doped
mirrored(PSD, PMOS_X - 180, 0, pmos_end + 180, VIN_BAR[1] - 100)

# VIN_LAST bars on Metal1, joined on the axis at the left edge
mirrored(METAL1, VIN_X[0], VIN_BAR[0], gate_centre(PMOS_X, PMOS_FINGERS - 1) + 300, VIN_BAR[1])
pin(METAL1, METAL1_PIN, "VIN_LAST", VIN_X[0], -VIN_BAR[1], VIN_X[1], VIN_BAR[1])

# one NWell over the PMOS and its ntap
box(NWELL, PMOS_X - 310, -HALF - 310, NTAP_X + TAP_WIDTH + 240, HALF + 310)

# supply rails on Metal2 over the taps
tap_via = (PTAP_X + 80, -HALF + 170, PTAP_X + TAP_WIDTH - 80, HALF - 170)
via1_count += cuts(VIA1, *tap_via)
via1_count += cuts(VIA1, tap_via[0] - PTAP_X + NTAP_X, tap_via[1], tap_via[2] - PTAP_X + NTAP_X, tap_via[3])
pin(METAL2, METAL2_PIN, "VSS", PTAP_X, -RAIL_REACH, PTAP_X + TAP_WIDTH, RAIL_REACH)
pin(METAL2, METAL2_PIN, "VDD", NTAP_X, -RAIL_REACH, NTAP_X + TAP_WIDTH, RAIL_REACH)

# GATE strap doubled on Metal3, leaving over the VDD rail
# The Via2 columns stand 0.29 um apart because a large array needs that space in one direction (V2.b1).
via2_count = cuts(VIA2, gate_left + 50, -GATE_BAND + 50, gate_right - 50, GATE_BAND - 50, column_space=ARRAY_SPACE)
box(METAL3, gate_left, -GATE_BAND, GATE_END, GATE_BAND)
pin(METAL3, METAL3_PIN, "GATE", GATE_END - 800, -GATE_BAND, GATE_END, GATE_BAND)
print(f"{via1_count} Via1 on strips and taps, {via2_count} Via2 in the GATE strap")

# report the drawn strap resistance along the main current paths
width_um = 2 * GATE_BAND / 1000
gate_squares = (GATE_END - gate_left) / (2 * GATE_BAND)
gate_ohm = 1 / (1 / (SHEET["Metal2"] * (gate_right - gate_left) / (2 * GATE_BAND))
                + 1 / (SHEET["Metal3"] * gate_squares))
band_squares = (NTAP_X - pmos_sources[0]) / (SUPPLY_BAND[1] - SUPPLY_BAND[0])
vdd_ohm = SHEET["Metal2"] * band_squares / 2
band_squares = (nmos_sources[-1] - PTAP_X - TAP_WIDTH) / (SUPPLY_BAND[1] - SUPPLY_BAND[0])
vss_ohm = SHEET["Metal2"] * band_squares / 2
print(f"GATE strap {width_um:.1f} um wide, end to end {gate_ohm:.2f} ohm (Metal2 and Metal3 in parallel)")
print(f"VDD bands, rail to far source: {vdd_ohm:.2f} ohm; VSS bands: {vss_ohm:.2f} ohm")

kit.save(layout, top, CELL)

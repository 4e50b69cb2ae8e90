# Trim bank layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import db  # noqa: E402

layout, top = kit.new_layout("trim_bank")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "TopMetal1": (126, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def um(value):
    return int(round(value * 1000))


def rect(name, x1, y1, x2, y2):
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(kit.layer(layout, *LAYERS[name])).insert(box)


def cuts(name, x1, y1, x2, y2, size=0.19, space=0.29):
    """Fill a box with as many square cuts as fit, centred."""
    columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    rows = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(name, x, y, x + size, y + size)


def stack(low, high, x1, y1, x2, y2):
    """Pads on every metal from low to high over one box, with the vias between them."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        cuts(CUTS[METALS[level]], x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


def place(cell, x, y, rotation=db.Trans.R0):
    trans = db.Trans(um(x), um(y)) * rotation
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    return trans


def pin_centres(cell, trans):
    """Centres of the Metal1 pins of a placed PCell in um, left to right."""
    boxes = [shape.bbox().transformed(trans) for shape in cell.shapes(kit.layer(layout, 8, 2)).each()]
    return sorted(((b.left + b.right) / 2000, (b.bottom + b.top) / 2000) for b in boxes)


def label(name, text, x1, y1, x2, y2):
    index = kit.layer(layout, *PINS[name])
    top.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    top.shapes(index).insert(db.Text(text, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


# Unit array: seven columns by five rows, the outer ring dummies
UNIT = 2.5
PITCH_X = 5.7
PITCH_Y = 4.5
COLUMNS = 7
ROWS = 5
ARRAY_RIGHT = (COLUMNS - 1) * PITCH_X + UNIT
ARRAY_TOP = (ROWS - 1) * PITCH_Y + UNIT

# Bit of each active unit, top row first, point-symmetric about the centre unit
BITS = [
    [3, 3, 1, 2, 3],
    [2, 3, 0, 3, 2],
    [3, 2, 1, 3, 3],
]
# Plate line that each active column takes on its left and on its right.
# Neighbouring columns meet on one shared bit 2 line, so no channel carries
# bits 2 and 3 side by side.
SIDES = [(3, 2), (2, 3), (1, 0), (3, 2), (2, 3)]

# Cell outline, inside the substrate ring
RING_LEFT = -2.5
RING_RIGHT = 62.0
RING_TOP = ARRAY_TOP + 1.8

print("placing the unit capacitors")
unit = kit.pcell(layout, "cmim", w="2.5u", l="2.5u")
for column in range(COLUMNS):
    for row in range(ROWS):
        place(unit, column * PITCH_X, row * PITCH_Y)


def rows_of(column, bit):
    return [3 - position for position, bits in enumerate(BITS) if bits[column - 1] == bit]


# Plate lines run down the channels between columns on Metal4. A column's
# units reach the line on their own side only, so no plate line passes under
# a plate of another bit.
lines = []
for channel in range(COLUMNS - 1):
    left_bit = SIDES[channel - 1][1] if channel >= 1 else None
    right_bit = SIDES[channel][0] if channel < len(SIDES) else None
    edge = channel * PITCH_X + UNIT
    if left_bit == right_bit:
        taps = [(channel, "right"), (channel + 1, "left")]
        lines.append({"bit": left_bit, "x": edge + (PITCH_X - UNIT) / 2, "taps": taps})
        continue
    if left_bit is not None:
        lines.append({"bit": left_bit, "x": edge + 1.15, "taps": [(channel, "right")]})
    if right_bit is not None:
        lines.append({"bit": right_bit, "x": edge + PITCH_X - UNIT - 1.1, "taps": [(channel + 1, "left")]})

# Tab each plate over its line with Via4
for line in lines:
    line["top"] = 0.0
    for column, side in line["taps"]:
        for row in rows_of(column, line["bit"]):
            middle = row * PITCH_Y + UNIT / 2
            line["top"] = max(line["top"], middle + 0.5)
            if side == "right":
                rect("Metal5", column * PITCH_X + UNIT, middle - 0.5, line["x"] + 0.3, middle + 0.5)
            else:
                rect("Metal5", line["x"] - 0.3, middle - 0.5, column * PITCH_X, middle + 0.5)
            cuts("Via4", line["x"] - 0.2, middle - 0.4, line["x"] + 0.2, middle + 0.4, space=0.22)

# Trunks of bits 3 and 2 on Metal3 under the array
TRUNK = {3: (-2.2, -1.4), 2: (-4.4, -3.6)}
JOG = -5.0

for bit, (bottom, upper) in TRUNK.items():
    xs = [line["x"] for line in lines if line["bit"] == bit]
    rect("Metal3", min(xs) - 0.3, bottom, max(xs) + 0.3, upper)

print("drawing", len(lines), "plate lines")
for line in lines:
    if line["bit"] in TRUNK:
        bottom, upper = TRUNK[line["bit"]]
        rect("Metal4", line["x"] - 0.25, bottom, line["x"] + 0.25, line["top"])
        cuts("Via3", line["x"] - 0.2, bottom + 0.05, line["x"] + 0.2, upper - 0.05, space=0.22)
    else:
        rect("Metal4", line["x"] - 0.25, JOG - 0.3, line["x"] + 0.25, line["top"])

# Drain plate over the active top plates
drain_plate = (PITCH_X - 0.1, PITCH_Y - 0.1, 5 * PITCH_X + UNIT + 0.1, 3 * PITCH_Y + UNIT + 0.1)
rect("TopMetal1", *drain_plate)
label("TopMetal1", "DRAIN", *drain_plate)

print("tying the dummy ring to VSS")
# TopMetal1 and Metal5 bands over the dummies. TopMetal1 covers each dummy
# with 0.1 um to spare, so no TopMetal1 edge lies on a MIM, and the row gap
# of 2 um keeps the bands 1.8 um from the drain plate.
for x1, y1, x2, y2 in [
    (0, 0, ARRAY_RIGHT, UNIT),
    (0, ARRAY_TOP - UNIT, ARRAY_RIGHT, ARRAY_TOP),
    (0, 0, UNIT, ARRAY_TOP),
    (ARRAY_RIGHT - UNIT, 0, ARRAY_RIGHT, ARRAY_TOP),
]:
    rect("TopMetal1", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    rect("Metal5", x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)
for column in (0, COLUMNS - 1):
    for row in range(ROWS - 1):
        gap = row * PITCH_Y + UNIT + (PITCH_Y - UNIT) / 2
        middle = column * PITCH_X + UNIT / 2
        cuts("TopVia1", middle - 1.0, gap - 0.21, middle + 1.0, gap + 0.21, 0.42, 0.42)

# Dummy ring over to the left substrate bar
vss_y = 2 * PITCH_Y + UNIT + (PITCH_Y - UNIT) / 2
rect("Metal5", RING_LEFT, vss_y - 0.6, 0, vss_y + 0.6)
stack("Metal1", "Metal5", RING_LEFT + 0.1, vss_y - 0.6, RING_LEFT + 0.9, vss_y + 0.6)

print("placing the switches")
# Bits 1 and 0 sit right under their plate lines, bit 2 to the left of them
# and bit 3 to the right. Each switch has its plate resistor on its right.
SWITCH_TOP = -6.0
FINGER = 0.83
SWITCHES = {
    2: {"w": "9.5u", "ng": 2, "height": 4.75, "x": 9.0, "resistor": 12.5},
    1: {"w": "4.75u", "ng": 1, "height": 4.75, "resistor": 17.7},
    0: {"w": "2.37u", "ng": 1, "height": 2.37, "resistor": 22.45},
    3: {"w": "19u", "ng": 4, "height": 4.75, "x": 24.6, "resistor": 29.75},
}
for line in lines:
    if line["bit"] in (0, 1):
        SWITCHES[line["bit"]]["x"] = line["x"] - 0.15 - FINGER

for bit, switch in SWITCHES.items():
    device = kit.pcell(layout, "nmosHV", w=switch["w"], l="0.45u", ng=str(switch["ng"]))
    x0 = switch["x"]
    y0 = SWITCH_TOP - switch["height"]
    place(device, x0, y0)
    stripes = [x0 + 0.15 + k * FINGER for k in range(switch["ng"] + 1)]
    sources = stripes[0::2]
    drains = stripes[1::2]

    # Sources up to the substrate strip
    for x in sources:
        rect("Metal1", x - 0.08, SWITCH_TOP, x + 0.08, SWITCH_TOP + 1.3)

    # Drains onto one Metal2 bar
    middle = y0 + switch["height"] / 2
    for x in drains:
        rect("Metal1", x - 0.145, middle - 0.6, x + 0.145, middle + 0.6)
        cuts("Via1", x - 0.095, middle - 0.55, x + 0.095, middle + 0.55)
    rect("Metal2", drains[0] - 0.25, middle - 0.6, drains[-1] + 0.25, middle + 0.6)
    switch["drain_x"] = drains[-1]
    switch["drain_y"] = middle

    # Gates joined by a poly strap, contacted left of the device
    gate_left = x0 - 0.56
    gate_right = x0 + 0.79 + (switch["ng"] - 1) * FINGER
    rect("GatPoly", gate_left, y0 - 0.6, gate_right, y0 - 0.18)
    cuts("Cont", gate_left + 0.07, y0 - 0.53, gate_left + 0.43, y0 - 0.25, 0.16, 0.18)
    rect("Metal1", gate_left, y0 - 0.6, gate_left + 0.45, y0 - 0.2)
    rect("Via1", gate_left + 0.13, y0 - 0.495, gate_left + 0.32, y0 - 0.305)
    rect("ThickGateOx", gate_left - 0.3, y0 - 0.9, x0 + 1.13 + (switch["ng"] - 1) * FINGER + 0.27, SWITCH_TOP + 0.52)
    switch["gate_x"] = gate_left + 0.225
    switch["gate_top"] = y0 - 0.2

# Substrate strip over the switches, clear of the divider under the bias capacitor
STRIP_RIGHT = ARRAY_RIGHT + 1.5
strip = kit.pcell(layout, "ptap1", w=f"{STRIP_RIGHT - RING_LEFT - 1.0:.2f}u", l="0.6u")
place(strip, RING_LEFT + 1.0, SWITCH_TOP + 0.95)
rect("Metal1", RING_LEFT + 0.2, SWITCH_TOP + 1.1, STRIP_RIGHT - 0.2, SWITCH_TOP + 1.4)

# Bits 1 and 0 step from their Metal4 lines to the drain bars on Metal2
for bit in (1, 0):
    x = SWITCHES[bit]["drain_x"]
    stack("Metal2", "Metal4", x - 0.25, JOG - 0.3, x + 0.25, JOG + 0.3)
    rect("Metal2", x - 0.25, SWITCHES[bit]["drain_y"], x + 0.25, JOG)

# Bits 3 and 2 rise on Metal2 to their trunks
for bit in (3, 2):
    x = SWITCHES[bit]["drain_x"]
    bottom, upper = TRUNK[bit]
    rect("Metal2", x - 0.25, SWITCHES[bit]["drain_y"], x + 0.25, upper)
    cuts("Via2", x - 0.2, bottom + 0.05, x + 0.2, upper - 0.05, space=0.22)

print("placing the plate resistors")
# Each rhigh stands beside its switch, its top end level with the drain
# bars and its bottom end on the bias line.
plate_resistor = kit.pcell(layout, "rhigh", w="0.5u", l="18u", b="0")
bottom_end, top_end = sorted(y for _, y in pin_centres(plate_resistor, db.Trans()))
resistor_top = SWITCH_TOP - 4.75 / 2
bias_y = resistor_top - (top_end - bottom_end)
bias_xs = []
for bit, switch in SWITCHES.items():
    x = switch["resistor"]
    place(plate_resistor, x - 0.25, resistor_top - top_end)

    # Top end over to the drain bar
    stack("Metal1", "Metal2", x - 0.3, resistor_top - 0.25, x + 0.3, resistor_top + 0.25)
    rect("Metal2", switch["drain_x"] - 0.25, resistor_top - 0.25, x + 0.3, resistor_top + 0.25)
    rect("Metal2", switch["drain_x"] - 0.25, resistor_top, switch["drain_x"] + 0.25, switch["drain_y"])

    # Bottom end up to the bias line
    stack("Metal1", "Metal3", x - 0.3, bias_y - 0.25, x + 0.3, bias_y + 0.25)
    bias_xs.append(x)

print("placing the divider")
# The divider is drawn as 8 and 4 stripes of 24 um, as the schematic gives
# it. Each has an even number of stripes, so both its ends lie on the bias
# line.
DIVIDER_X = ARRAY_RIGHT + 4.3
ends = {}
x = DIVIDER_X
for name, bends in (("XRB2", 7), ("XRB1", 3)):
    cell = kit.pcell(layout, "rppd", w="0.5u", l="24u", b=str(bends))
    outline = cell.bbox()
    pin_y = pin_centres(cell, db.Trans())[0][1]
    trans = place(cell, x - outline.left / 1000, bias_y - pin_y)
    ends[name] = [pin[0] for pin in pin_centres(cell, trans)]
    x += outline.width() / 1000 + 1.0
(vss_x, lower_bias_x), (upper_bias_x, vdd_x) = ends["XRB2"], ends["XRB1"]
stack("Metal1", "Metal3", lower_bias_x - 0.3, bias_y - 0.25, lower_bias_x + 0.3, bias_y + 0.25)
stack("Metal1", "Metal4", upper_bias_x - 0.3, bias_y - 0.25, upper_bias_x + 0.3, bias_y + 0.25)
rect("Metal3", min(bias_xs) - 0.3, bias_y - 0.25, upper_bias_x + 0.3, bias_y + 0.25)

print("placing the plate bias capacitor")
bias_cap = kit.pcell(layout, "cmim", w="20u", l="20u")
CAP_X = ARRAY_RIGHT + 3.3
CAP_Y = 1.25
place(bias_cap, CAP_X, CAP_Y)

# Bottom plate to the dummy ring, top plate down over its own Metal5 island
rect("Metal5", ARRAY_RIGHT + 0.6, 9.0, CAP_X - 0.6, 12.0)
rect("TopMetal1", CAP_X - 0.1, CAP_Y - 0.1, CAP_X + 20.1, CAP_Y + 20.1)
island = (upper_bias_x - 2.0, -3.5, upper_bias_x + 4.0, CAP_Y - 0.6 - 0.45)
rect("TopMetal1", island[0] - 0.2, island[1] - 0.2, island[2] + 0.2, CAP_Y)
rect("Metal5", *island)
cuts("TopVia1", island[0] + 0.45, island[1] + 0.45, island[2] - 0.45, island[3] - 0.15, 0.42, 0.42)
stack("Metal4", "Metal5", upper_bias_x - 0.3, island[1], upper_bias_x + 0.3, island[1] + 0.8)
rect("Metal4", upper_bias_x - 0.25, bias_y, upper_bias_x + 0.25, island[1] + 0.8)

print("drawing the substrate ring")
ring_bottom = round(bias_y - 2.4, 1)
for width, height, x0, y0 in [
    (RING_RIGHT - RING_LEFT, 1.0, RING_LEFT, ring_bottom),
    (RING_RIGHT - RING_LEFT, 1.0, RING_LEFT, RING_TOP),
    (1.0, RING_TOP - ring_bottom - 1.0, RING_LEFT, ring_bottom + 1.0),
    (1.0, RING_TOP - ring_bottom - 1.0, RING_RIGHT - 1.0, ring_bottom + 1.0),
]:
    bar = kit.pcell(layout, "ptap1", w=f"{width:.2f}u", l=f"{height:.2f}u")
    place(bar, x0, y0)
rect("Metal1", RING_LEFT + 0.08, ring_bottom + 0.03, RING_LEFT + 0.92, RING_TOP + 0.97)
rect("Metal1", RING_RIGHT - 0.92, ring_bottom + 0.03, RING_RIGHT - 0.08, RING_TOP + 0.97)
rect("Metal1", RING_LEFT + 0.08, ring_bottom + 0.03, RING_RIGHT - 0.08, ring_bottom + 0.97)
rect("Metal1", RING_LEFT + 0.08, RING_TOP + 0.03, RING_RIGHT - 0.08, RING_TOP + 0.97)
label("Metal1", "VSS", RING_LEFT + 0.2, ring_bottom + 2.0, RING_LEFT + 0.8, ring_bottom + 4.0)

# Divider ends to the ring and to the VDD pin
rect("Metal1", vss_x - 0.23, ring_bottom + 0.5, vss_x + 0.23, bias_y)
stack("Metal1", "Metal2", vdd_x - 0.3, bias_y - 0.25, vdd_x + 0.3, bias_y + 0.25)
rect("Metal2", vdd_x - 0.25, ring_bottom, vdd_x + 0.25, bias_y)
label("Metal2", "VDD", vdd_x - 0.25, ring_bottom, vdd_x + 0.25, ring_bottom + 1.0)

# Gate lines straight down to their pins on the bottom edge
for bit, switch in SWITCHES.items():
    x = switch["gate_x"]
    rect("Metal2", x - 0.25, ring_bottom, x + 0.25, switch["gate_top"])
    label("Metal2", f"TG{bit}", x - 0.25, ring_bottom, x + 0.25, ring_bottom + 1.0)

width = RING_RIGHT - RING_LEFT
height = RING_TOP + 1.0 - ring_bottom
print(f"cell {width:.1f} um x {height:.1f} um")
kit.save(layout, top, "trim_bank")

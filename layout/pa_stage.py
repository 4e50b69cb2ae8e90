# pa_stage layout
import kit
from kit import db

# kit layers
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
PIN = {M1: (8, 2), TM1: (126, 2)}
M2_TEXT = (10, 25)

# stack split into four switch and four cascode PCells in alternate rows
UNITS = 4
SWITCH_SIZE = dict(w="48u", l="0.13u", ng="12")
CASCODE_SIZE = dict(w="216u", l="0.45u", ng="36")
GATE_GAP = 1.0   # two rows that share one gate bar
MID_GAP = 1.2    # switch to cascode, clear of the thick oxide (TGO.b, TGO.d)
SPLIT = 0.5      # half the space between the two straps over one row
RING = 1.0       # width of the substrate tap ring

layout, top = kit.new_layout("pa_stage")


def snap(value):
    return round(value / 0.005) * 0.005


def box(spec, x1, y1, x2, y2):
    top.shapes(kit.layer(layout, *spec)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def vias(spec, x1, y1, x2, y2, size=0.19, space=0.29):
    """Fill the rectangle with a centred array of square cuts."""
    pitch = size + space
    columns = int((x2 - x1 + space) / pitch + 1e-6)
    rows = int((y2 - y1 + space) / pitch + 1e-6)
    x0 = snap((x1 + x2 - columns * pitch + space) / 2)
    y0 = snap((y1 + y2 - rows * pitch + space) / 2)
    for i in range(columns):
        for j in range(rows):
            box(spec, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(layers, cuts, x1, y1, x2, y2):
    """Draw the same rectangle on every layer and fill it with cuts between them."""
    for spec in layers:
        box(spec, x1, y1, x2, y2)
    for spec in cuts:
        vias(spec, x1 + 0.15, y1 + 0.15, x2 - 0.15, y2 - 0.15)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def pin(spec, name, x1, y1, x2, y2):
    box(PIN[spec], x1, y1, x2, y2)
    top.shapes(kit.layer(layout, *PIN[spec])).insert(db.DText(name, snap((x1 + x2) / 2), snap((y1 + y2) / 2)))


def boxes(cell, spec):
    index = kit.layer(layout, *spec)
    return sorted((shape.dbbox() for shape in cell.shapes(index).each()), key=lambda b: b.left)


# fixed shunt side, as in the schematic
SHUNT_SIDE = 11.49

# make one variant of each PCell
switch = kit.pcell(layout, "nmos", **SWITCH_SIZE)
cascode = kit.pcell(layout, "nmosHV", **CASCODE_SIZE)
shunt = kit.pcell(layout, "cmim", w=f"{SHUNT_SIDE}u", l=f"{SHUNT_SIDE}u")

SWITCH_WIDTH = max(b.right for b in boxes(switch, ACTIV))
SWITCH_HEIGHT = max(b.top for b in boxes(switch, ACTIV))
CASCODE_WIDTH = max(b.right for b in boxes(cascode, ACTIV))
CASCODE_HEIGHT = max(b.top for b in boxes(cascode, ACTIV))
SWITCH_X = snap((CASCODE_WIDTH - SWITCH_WIDTH) / 2)

# stack the rows, each unit mirrored on the one below to share gate bars and outer straps
rows = []
y = 0.0
for unit in range(UNITS):
    for kind in (("switch", "cascode") if unit % 2 == 0 else ("cascode", "switch")):
        if rows:
            y += GATE_GAP if rows[-1]["kind"] == kind else MID_GAP
        height = SWITCH_HEIGHT if kind == "switch" else CASCODE_HEIGHT
        gate_below = (kind == "switch") == (unit % 2 == 0)
        middle = y + height / 2
        outer = (y, middle - SPLIT) if gate_below else (middle + SPLIT, y + height)
        inner = (middle + SPLIT, y + height) if gate_below else (y, middle - SPLIT)
        rows.append(dict(kind=kind, y=y, top=y + height, gate_below=gate_below, outer=outer, inner=inner))
        y += height

# floor plan from left to right: switch gate spine, array, cascode gate spine, drain
# spine and shunt, all inside the tap ring
RING_BOTTOM = rows[0]["y"] - GATE_GAP - 0.6 - RING
RING_TOP = rows[-1]["top"] + GATE_GAP + 0.6 + RING
GATE_X = (-2.6, -1.6)
CASG_X = (CASCODE_WIDTH + 0.9, CASCODE_WIDTH + 1.9)
DRAIN_X = (CASG_X[1] + 1.0, CASG_X[1] + 9.0)
SHUNT_X, SHUNT_Y = DRAIN_X[1] + 1.6, 2.4   # bottom plate overlaps the lowest VSS strap
RING_LEFT = GATE_X[0] - 1.2 - RING
RING_RIGHT = SHUNT_X + SHUNT_SIDE + 0.6 + 1.0 + RING

# place the transistors and widen their strips for Via1
for row in rows:
    is_switch = row["kind"] == "switch"
    cell, x0 = (switch, SWITCH_X) if is_switch else (cascode, 0.0)
    place(cell, x0, row["y"])
    row["strips"] = []
    for index, strip in enumerate(boxes(cell, M1)):
        centre = x0 + strip.center().x
        box(M1, centre - 0.11, row["y"], centre + 0.11, row["top"])
        row["strips"].append((centre, "source" if index % 2 == 0 else "drain"))

# Over the transistors the straps are in Metal3 only, reached through a Metal2
# pad on each strip, which keeps them two levels above the other terminal's
# strips and the drain to mid capacitance low. Switch source and cascode drain
# go to the outer strap, switch drain and cascode source to mid. The switch's
# pads run the whole finger as a comb from the gaps, because its few short
# strips would otherwise leave too few vias.
for row in rows:
    is_switch = row["kind"] == "switch"
    for centre, end in row["strips"]:
        low, high = row["outer"] if (end == "source") == is_switch else row["inner"]
        pad = (low, high)
        if is_switch:
            pad = (row["y"], row["top"] - 0.3) if low == row["y"] else (row["y"] + 0.3, row["top"])
        box(M2, centre - 0.11, pad[0], centre + 0.11, pad[1])
        vias(V1, centre - 0.095, pad[0] + 0.1, centre + 0.095, pad[1] - 0.1, space=0.22)
        vias(V2, centre - 0.095, low + 0.1, centre + 0.095, high - 0.1, space=0.22)

# join the finger ends with a poly bar, contacted along its length
gates = []
for lower, upper in zip([None] + rows, rows + [None]):
    pair = [row for row in (lower, upper) if row]
    if len(pair) == 2 and lower["kind"] != upper["kind"]:
        continue
    if len(pair) == 1 and pair[0]["gate_below"] != (upper is not None):
        continue
    is_switch = pair[0]["kind"] == "switch"
    low = lower["top"] if lower else upper["y"] - GATE_GAP
    cell, x0 = (switch, SWITCH_X) if is_switch else (cascode, 0.0)
    fingers = boxes(cell, GATPOLY)
    x1, x2 = x0 + fingers[0].left, x0 + fingers[-1].right
    box(GATPOLY, x1, low + 0.18, x2, low + GATE_GAP - 0.18)
    vias(CONT, x1 + 0.07, low + 0.42, x2 - 0.07, low + 0.58, size=0.16, space=0.24)
    # run the switch's bars out to the left and the cascode's to the right
    if is_switch:
        box(M1, GATE_X[0], low + 0.24, x2, low + GATE_GAP - 0.24)
    else:
        box(M1, x1, low + 0.24, CASG_X[1], low + GATE_GAP - 0.24)
    gates.append((is_switch, low + GATE_GAP / 2))

# draw the gate spines in Metal1
switch_bars = [middle for is_switch, middle in gates if is_switch]
cascode_bars = [middle for is_switch, middle in gates if not is_switch]
box(M1, GATE_X[0], min(switch_bars) - 0.26, GATE_X[1], max(switch_bars) + 0.26)
box(M1, CASG_X[0], min(cascode_bars) - 0.26, CASG_X[1], max(cascode_bars) + 0.26)

# lay out the straps: VSS and DRAIN over the gate bars, mid between switch and cascode
bands = []
for lower, upper in zip(rows, rows[1:]):
    if lower["kind"] == upper["kind"]:
        if lower["kind"] == "switch":
            bands.append(("VSS", -0.2, lower["outer"][0], CASCODE_WIDTH + 0.2, upper["outer"][1]))
        else:
            bands.append(("DRAIN", -0.1, lower["outer"][0], DRAIN_X[0], upper["outer"][1]))
        continue
    switch_row, cascode_row = (lower, upper) if lower["kind"] == "switch" else (upper, lower)
    low = min(cascode_row["inner"][0], switch_row["top"])
    high = max(cascode_row["inner"][1], switch_row["y"])
    bands.append(("mid", -0.1, low, CASCODE_WIDTH + 0.1, high))
    bands.append(("mid", SWITCH_X - 0.2, switch_row["inner"][0], SWITCH_X + SWITCH_WIDTH + 0.2, switch_row["inner"][1]))
bands.append(("VSS", RING_LEFT, RING_BOTTOM, RING_RIGHT, rows[0]["outer"][1]))
bands.append(("VSS", RING_LEFT, rows[-1]["outer"][0], RING_RIGHT, RING_TOP))


def free_spans(low, high):
    """Return the parts of [low, high] that no transistor row covers."""
    spans = [(low, high)]
    for row in rows:
        spans = [piece for a, b in spans for piece in ((a, min(b, row["y"])), (max(a, row["top"]), b))
                 if piece[1] - piece[0] > 0.3]
    return spans


# draw Metal3 over each whole strap and Metal2 beside and between the rows
for net, x1, y1, x2, y2 in bands:
    box(M3, x1, y1, x2, y2)
    for low, high in free_spans(y1, y2):
        stack((M2,), (V2,), max(x1, -0.2), low, min(x2, CASCODE_WIDTH + 0.2), high)
    for left, right in ((x1, -0.2), (CASCODE_WIDTH + 0.2, x2)):
        if right - left > 0.5:
            stack((M2,), (V2,), left, y1, right, y2)
mids = [(y1, y2) for net, x1, y1, x2, y2 in bands if net == "mid" and x1 < 0]

# tie the mid straps of the four units together in Metal4
for centre in (CASCODE_WIDTH / 4, 3 * CASCODE_WIDTH / 4):
    box(M4, centre - 0.5, min(low for low, high in mids), centre + 0.5, max(high for low, high in mids))
    for low, high in mids:
        vias(V3, centre - 0.35, low + 0.15, centre + 0.35, high - 0.15)

# run a VSS column over the switches up to TopMetal1, tied to every VSS strap
VSS_COLUMN = (SWITCH_X - 1.0, SWITCH_X + SWITCH_WIDTH + 1.0)
stack((M4, M5), (V4,), VSS_COLUMN[0], RING_BOTTOM, VSS_COLUMN[1], RING_TOP)
box(TM1, VSS_COLUMN[0], RING_BOTTOM, VSS_COLUMN[1], RING_TOP)
vias(TV1, VSS_COLUMN[0] + 0.42, RING_BOTTOM + 0.42, VSS_COLUMN[1] - 0.42, RING_TOP - 0.42, size=0.42, space=0.42)
for net, x1, y1, x2, y2 in bands:
    if net == "VSS":
        vias(V3, VSS_COLUMN[0] + 0.15, y1 + 0.15, VSS_COLUMN[1] - 0.15, y2 - 0.15)

# stack the drain spine from Metal2 to TopMetal1
drains = [(y1, y2) for net, x1, y1, x2, y2 in bands if net == "DRAIN"]
DRAIN_Y = (min(low for low, high in drains), max(high for low, high in drains))
stack((M2, M3, M4, M5), (V2, V3, V4), DRAIN_X[0], DRAIN_Y[0], DRAIN_X[1], DRAIN_Y[1])
vias(TV1, DRAIN_X[0] + 0.42, DRAIN_Y[0] + 0.42, DRAIN_X[1] - 0.42, DRAIN_Y[1] - 0.42, size=0.42, space=0.42)

# place the fixed shunt beside the drain spine, top plate on the drain's TopMetal1
place(shunt, SHUNT_X, SHUNT_Y)
box(TM1, DRAIN_X[0], SHUNT_Y - 0.6, DRAIN_X[1], DRAIN_Y[1])
box(TM1, DRAIN_X[1] - 1.0, SHUNT_Y - 0.6, SHUNT_X + 1.0, SHUNT_Y + SHUNT_SIDE + 0.6)

# take the bottom plate down to the lowest VSS strap through Metal4
vss_low = rows[0]["outer"][1]
box(M5, SHUNT_X - 0.6, RING_BOTTOM, SHUNT_X + SHUNT_SIDE + 0.6, SHUNT_Y - 0.3)
box(M4, SHUNT_X - 0.6, RING_BOTTOM, SHUNT_X + SHUNT_SIDE + 0.6, SHUNT_Y - 0.3)
vias(V4, SHUNT_X - 0.45, RING_BOTTOM + 0.15, SHUNT_X + SHUNT_SIDE + 0.45, SHUNT_Y - 0.45)
vias(V3, SHUNT_X - 0.45, RING_BOTTOM + 0.15, SHUNT_X + SHUNT_SIDE + 0.45, vss_low - 0.15)

# put substrate taps beside each switch and a ring round the cell
for row in rows:
    if row["kind"] != "switch":
        continue
    low, high = row["y"] + 0.3, row["top"] - 0.3
    for x1, x2 in ((0.4, SWITCH_X - 1.0), (SWITCH_X + SWITCH_WIDTH + 1.0, CASCODE_WIDTH - 0.4)):
        place(kit.pcell(layout, "ptap1", w=f"{snap(x2 - x1):.3f}u", l=f"{snap(high - low):.3f}u"), x1, low)
        pad = (x1 + 0.3, max(low, row["outer"][0]) + 0.3, x2 - 0.3, min(high, row["outer"][1]) - 0.3)
        box(M2, *pad)
        vias(V1, *pad)
        vias(V2, *pad)

# Stop the ring's sides short of the corners, where two PCells' contacts would clash.
sides = [
    (RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_BOTTOM + RING),
    (RING_LEFT, RING_TOP - RING, RING_RIGHT, RING_TOP),
    (RING_LEFT, RING_BOTTOM + RING + 0.4, RING_LEFT + RING, RING_TOP - RING - 0.4),
    (RING_RIGHT - RING, RING_BOTTOM + RING + 0.4, RING_RIGHT, RING_TOP - RING - 0.4),
]
for x1, y1, x2, y2 in sides:
    place(kit.pcell(layout, "ptap1", w=f"{snap(x2 - x1):.3f}u", l=f"{snap(y2 - y1):.3f}u"), x1, y1)

# join the ring's Metal1 at the corners and tie it to the VSS straps
box(M1, RING_LEFT + 0.16, RING_BOTTOM + 0.16, RING_RIGHT - 0.16, RING_BOTTOM + RING - 0.16)
box(M1, RING_LEFT + 0.16, RING_TOP - RING + 0.16, RING_RIGHT - 0.16, RING_TOP - 0.16)
box(M1, RING_LEFT + 0.16, RING_BOTTOM + 0.16, RING_LEFT + RING - 0.16, RING_TOP - 0.16)
box(M1, RING_RIGHT - RING + 0.16, RING_BOTTOM + 0.16, RING_RIGHT - 0.16, RING_TOP - 0.16)
vias(V1, RING_LEFT + 0.4, RING_BOTTOM + 0.3, RING_RIGHT - 0.4, RING_BOTTOM + RING - 0.3)
vias(V1, RING_LEFT + 0.4, RING_TOP - RING + 0.3, RING_RIGHT - 0.4, RING_TOP - 0.3)

# label the ports, and name the switch node for probes
pin(M1, "GATE", GATE_X[0], cascode_bars[0] - 0.5, GATE_X[1], cascode_bars[0] + 0.5)
pin(M1, "CASG", CASG_X[0], switch_bars[1] - 0.5, CASG_X[1], switch_bars[1] + 0.5)
pin(TM1, "VSS", VSS_COLUMN[0] + 1.0, switch_bars[1] - 3.0, VSS_COLUMN[1] - 1.0, switch_bars[1] + 3.0)
pin(TM1, "DRAIN", DRAIN_X[0] + 1.0, sum(DRAIN_Y) / 2 - 3.0, DRAIN_X[1] - 1.0, sum(DRAIN_Y) / 2 + 3.0)
gap = (rows[0]["top"] + rows[1]["y"]) / 2
top.shapes(kit.layer(layout, *M2_TEXT)).insert(db.DText("mid", snap(CASCODE_WIDTH / 2), snap(gap)))

size = top.dbbox()
print(f"pa_stage: {len(rows)} rows, {size.width():.2f} x {size.height():.2f} um")
kit.save(layout, top, "pa_stage")

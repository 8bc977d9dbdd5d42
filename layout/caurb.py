import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS, TEXT, label, new_layout, rect, via  # noqa: E402

OUT = globals().get("out", "build/gds/caurb.gds")
GDS = os.path.dirname(OUT)

# FLOORPLAN
# The core sits at the origin. Its ports leave its left edge at CORE_EXIT_X (layout/core.py,
# PORT EXITS). A bus of vertical Metal4 trunks runs beside it, and the other leaves stand in
# a column left of the bus, turned by 270 degrees so that the pins of their top edge face
# the bus. Metal3 and Metal5 cross the bus horizontally; nothing else uses Metal4 there.
CORE_EXIT_X = -61.0
BUS_RIGHT = CORE_EXIT_X - 2.0
TRUNK_PITCH = 2.5              # 1.5 um between trunks, room for via landings
SIGNAL_W = 1.0                 # vrd, the largest signal, carries 480 uA
SUPPLY_W = 5.0                 # by hand, about 5 mV from the vdd port down to the core at 0.48 mA
SUPPLIES = ("vdd", "vss")
# left to right; the supplies take a wider pitch
TRUNKS = ["vdd", "vss", "rng", "vp", "iota", "vref", "vgr", "vrd", "ota_a", "ota_b", "ota_t",
          "m0", "m1", "m2", "m3", "g", "d"]
GAP = 4.0                      # between the bus and the leaves, and between leaves

# layer, centre y and height of each exit of the core, as layout/core.py draws them
CORE_EXITS = {
    "d": ("m5", 81.5, 2.0),
    "g": ("m3", 71.13, 1.2),
    "ota_b": ("m5", 28.3, 0.6),
    "ota_a": ("m5", 26.3, 0.8),
    "ota_t": ("m3", 20.475, 0.75),
    "vref": ("m3", 18.9, 0.8),
    "vrd": ("m3", 10.0, 0.8),
    "vss": ("m3", 0.4, 1.2),
    "m3": ("m5", -53.5, 0.8),
    "m2": ("m5", -55.5, 0.8),
    "m1": ("m5", -57.5, 0.8),
    "vgr": ("m3", -58.78, 0.8),
    "m0": ("m5", -59.5, 0.8),
    "vdd": ("m3", -68.0, 3.2),
    "vp": ("m3", -84.2, 0.8),
}

# leaves from the top of the column down, with the nets of the pins whose names differ
COLUMN = [
    ("caurb_feed", {}),
    ("caurb_ota", {"ibias": "iota"}),
    ("caurb_switch", {}),
    ("caurb_ref", {}),
]
COLUMN_TOP = 170.0


def read_leaves(layout):
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.RenameCell
    cells = {}
    for name in ["caurb_core"] + [leaf for leaf, _ in COLUMN]:
        path = os.path.join(GDS, name + ".gds")
        if not os.path.exists(path):
            raise RuntimeError("%s is missing: draw the leaves first (make gds)" % path)
        layout.read(path, options)
        cell = layout.cell(name)
        if cell is None:
            raise RuntimeError("%s holds no cell %s" % (path, name))
        cells[name] = cell
    return cells


def pins(cell):
    """Metal3 pins of a leaf: name, centre x and width along its top edge."""
    layout = cell.layout()
    metal = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["m3"]))).merged()
    top_y = cell.dbbox().top
    found = {}
    for shape in cell.shapes(layout.layer(*TEXT["m3"])).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        hit = metal.interacting(pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        edge = hit & pya.Region(pya.DBox(cell.dbbox().left, top_y - 0.5, cell.dbbox().right, top_y).to_itype(layout.dbu))
        if edge.is_empty():
            raise RuntimeError("pin %s of %s does not reach the top edge" % (shape.text.string, cell.name))
        box = edge.bbox().to_dtype(layout.dbu)
        found[shape.text.string] = (box.center().x, box.width())
    return found


layout, top = new_layout("caurb")
leaves = read_leaves(layout)
top.insert(pya.DCellInstArray(leaves["caurb_core"].cell_index(), pya.DTrans()))

trunk_x, x = {}, BUS_RIGHT
for net in reversed(TRUNKS):
    width = SUPPLY_W if net in SUPPLIES else SIGNAL_W
    trunk_x[net] = (x - width, x)
    x -= width + TRUNK_PITCH - SIGNAL_W
BUS_LEFT = x

taps = {net: [] for net in TRUNKS}
segments = []                  # (layer, net, box) of every horizontal drawn
CLEARANCE = 0.3


def planned(layer, net, x_from, y, height):
    x1, x2 = trunk_x[net]
    return layer, net, (min(x_from, x1), y - height / 2, max(x_from, x2), y + height / 2)


def clashes(plan):
    layer, net, a = plan
    for other_layer, other, b in segments:
        if layer == other_layer and net != other and a[0] < b[2] + CLEARANCE \
                and b[0] < a[2] + CLEARANCE and a[1] < b[3] + CLEARANCE and b[1] < a[3] + CLEARANCE:
            return True
    return False


def draw(plan):
    layer, net, box = plan
    x1, x2 = trunk_x[net]
    rect(top, layer, *box)
    via(top, "m3" if layer == "m3" else "m4", x1, box[1], x2, box[3])
    segments.append(plan)
    taps[net].append((box[1], box[3]))


# CORE EXITS
for net, (layer, y, height) in CORE_EXITS.items():
    draw(planned(layer, net, CORE_EXIT_X + 0.5, y, height))

# LEAF COLUMN
# Each leaf is lowered in steps of STEP until none of its pin lines comes near another
# net's line on Metal3, for at most STEPS steps.
STEP, STEPS = 0.25, 400
placed = {}
y_top = COLUMN_TOP
for name, renamed in COLUMN:
    cell = leaves[name]
    box = cell.dbbox()
    if box.left < -0.001 or box.bottom < -0.001:
        raise RuntimeError("%s does not start at its origin" % name)
    width, height = box.right, box.top
    x_right = BUS_LEFT - GAP
    leaf_pins = [(renamed.get(pin, pin), pin_x, pin_w) for pin, (pin_x, pin_w) in pins(cell).items()]
    for step in range(STEPS):
        plans = [planned("m3", net, x_right - 0.5, y_top - pin_x,
                         pin_w if net in SUPPLIES else min(pin_w, 2.0))
                 for net, pin_x, pin_w in leaf_pins if net in trunk_x]
        if not any(clashes(plan) for plan in plans):
            break
        y_top -= STEP
    else:
        raise RuntimeError("no free height for %s within %d steps" % (name, STEPS))
    # R270 takes (x, y) to (y, -x): the top edge becomes the right edge
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(3, False, x_right - height, y_top)))
    placed[name] = (x_right - height, y_top - width, x_right, y_top)
    for plan in plans:
        draw(plan)
    y_top -= width + GAP

# TRUNKS
for net, spans in taps.items():
    if len(spans) < 2:
        raise RuntimeError("net %s reaches the bus only once" % net)
    x1, x2 = trunk_x[net]
    rect(top, "m4", x1, min(s[0] for s in spans), x2, max(s[1] for s in spans))

# PORTS OF THE IP
# vdd, vss and rng at the top ends of their trunks; g on its exit; s, d and sr on the
# core's bars
top_edge = max(max(s[1] for s in taps[net]) for net in ("vdd", "vss", "rng"))
for net in ("vdd", "vss", "rng"):
    x1, x2 = trunk_x[net]
    rect(top, "m4", x1, max(s[1] for s in taps[net]), x2, top_edge)
    label(top, "m4", net, (x1 + x2) / 2, top_edge - 0.5)
label(top, "m3", "g", CORE_EXIT_X - 0.5, CORE_EXITS["g"][1])
for net, layer, x, y in (("s", "m4", 56.0, -9.5), ("d", "m4", 56.0, 81.5), ("sr", "m5", -43.0, -28.5)):
    rect(top, layer, x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    label(top, layer, net, x, y)

# the outline starts at the origin, as the LEF has it
bbox = top.dbbox()
top.transform(pya.DTrans(-bbox.left, -bbox.bottom))

# REPORT
print("size %.2f %.2f, area %.0f um2" % (bbox.width(), bbox.height(), bbox.width() * bbox.height()))
for name, (x1, y1, x2, y2) in placed.items():
    print("%s at x %.2f to %.2f, y %.2f to %.2f" % (name, x1 - bbox.left, x2 - bbox.left,
                                                      y1 - bbox.bottom, y2 - bbox.bottom))
layout.write(OUT)

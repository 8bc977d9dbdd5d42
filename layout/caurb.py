import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS, TEXT, label, new_layout, rect, snap, stack, via  # noqa: E402

OUT = globals().get("out", "build/gds/caurb.gds")
GDS = os.path.dirname(OUT)
TRIM = globals().get("trim", "build/trim/flow/results/ihp-sg13g2/trim/base/6_final.gds")

# FLOORPLAN
# The core sits at the origin. Its ports leave its left edge at CORE_EXIT_X (layout/core.py,
# PORT EXITS). A bus of vertical Metal4 trunks runs beside it, and the other leaves stand in
# a column left of the bus, turned by 270 degrees so that the pins of their top edge face
# the bus. Metal3 and Metal5 cross the bus horizontally; nothing else uses Metal4 there.
# The trim stage stands right of the bus under the core, turned by 90 degrees, and the
# trim register sits beside its th edge at the right edge of the IP.
CORE_EXIT_X = -61.0
BUS_RIGHT = CORE_EXIT_X - 2.0
TRUNK_PITCH = 2.5              # 1.5 um between trunks, room for via landings
SIGNAL_W = 1.0                 # vrd, the largest signal, carries 480 uA
SUPPLY_W = 5.0                 # by hand, about 5 mV from the vdd port down to the core at 0.48 mA
SUPPLIES = ("vdd", "vss")
# left to right; the supplies take a wider pitch
TRUNKS = ["vdd", "vss", "rng", "vp", "vp2", "iota", "vref", "vgr", "vrd", "ota_a", "ota_b", "ota_t",
          "m0", "m1", "m2", "m3", "g", "d"]
GAP = 4.0                      # between the bus and the leaves, and between leaves

# layer, centre y and height of each exit of the core, as layout/core.py draws them; the
# core's vp exit carries the trimmed vp2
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
    "vp2": ("m3", -84.2, 0.8),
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
    for name in ["caurb_core", "caurb_scale"] + [leaf for leaf, _ in COLUMN]:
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
    """Metal3 pins of a leaf on its top and bottom edges: name, centre x and width."""
    layout = cell.layout()
    metal = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["m3"]))).merged()
    box = cell.dbbox()
    edges = {"top": (box.top - 0.5, box.top), "bottom": (box.bottom, box.bottom + 0.5)}
    found = {edge: {} for edge in edges}
    for shape in cell.shapes(layout.layer(*TEXT["m3"])).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        hit = metal.interacting(pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        for edge, (y1, y2) in edges.items():
            strip = hit & pya.Region(pya.DBox(box.left, y1, box.right, y2).to_itype(layout.dbu))
            if not strip.is_empty():
                pin = strip.bbox().to_dtype(layout.dbu)
                found[edge][shape.text.string] = (pin.center().x, pin.width())
                break
        else:
            raise RuntimeError("pin %s of %s reaches neither the top nor the bottom edge"
                               % (shape.text.string, cell.name))
    return found


def read_trim(layout):
    """The routed trim register from the flow's GDS and the boxes of its labelled pins."""
    if not os.path.exists(TRIM):
        raise RuntimeError("%s is missing: run the trim flow first (make trim-flow)" % TRIM)
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.RenameCell
    layout.read(TRIM, options)
    cell = layout.cell("caurb_trim")
    if cell is None:
        raise RuntimeError("%s holds no cell caurb_trim" % TRIM)
    found = {}
    for metal in ("m3", "m4"):
        # unmerged, so that a pin is not taken together with the route that leaves it
        shapes = pya.Region(cell.shapes(layout.layer(*LAYERS[metal])))
        shapes.merged_semantics = False
        for shape in cell.shapes(layout.layer(*TEXT[metal])).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            hit = shapes.interacting(pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            if hit.is_empty():
                raise RuntimeError("label %s of caurb_trim lies over no %s" % (shape.text.string, metal))
            found[shape.text.string] = hit.bbox().to_dtype(layout.dbu)
    # The flow labels its ports t[0] and VDD where the netlist has t0 and vdd. The top's
    # ports are labelled in the top cell only, so the register keeps no port text.
    for index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)
    return cell, found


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
    leaf_pins = [(renamed.get(pin, pin), pin_x, pin_w) for pin, (pin_x, pin_w) in pins(cell)["top"].items()]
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

# TRIM STAGE
# caurb_scale under the core, right of the bus, turned by 90 degrees: its top edge faces
# the bus and its th edge faces right. It is lowered as the column leaves are.
scale = leaves["caurb_scale"]
scale_box = scale.dbbox()
scale_pins = pins(scale)
X_EDGE = leaves["caurb_core"].dbbox().right
PORT_LENGTH = 2.0              # register's input pins to the IP's right edge
TRACK_W, TRACK_PITCH = 0.5, 1.2
FIRST_TRACK = 2.5              # th stacks lie between the stage and the first track
CHANNEL = FIRST_TRACK + 14 * TRACK_PITCH + TRACK_W + 1.7    # 1.7 um from the last track to the register
trim, trim_pins = read_trim(layout)
trim_box = trim.dbbox()
trim_x = X_EDGE - PORT_LENGTH - trim_box.width()
scale_right = trim_x - CHANNEL
scale_left = scale_right - scale_box.top
y_low = leaves["caurb_core"].dbbox().bottom - GAP - scale_box.right
for step in range(STEPS):
    plans = [planned("m3", net, scale_left + 0.5, y_low + pin_x,
                     pin_w if net in SUPPLIES else min(pin_w, 2.0))
             for net, (pin_x, pin_w) in scale_pins["top"].items()]
    if not any(clashes(plan) for plan in plans):
        break
    y_low -= STEP
else:
    raise RuntimeError("no free height for caurb_scale within %d steps" % STEPS)
# R90 takes (x, y) to (-y, x): the top edge becomes the left edge, the th edge the right one
top.insert(pya.DCellInstArray(scale.cell_index(), pya.DTrans(1, False, scale_right, y_low)))
placed["caurb_scale"] = (scale_left, y_low, scale_right, y_low + scale_box.right)
for plan in plans:
    draw(plan)

# TRIM REGISTER
# Mirrored in x, so that out0 to out14 face the stage's th pins across a channel and the
# six inputs reach the IP's right edge. The span of its out pins is centred on that of
# the th pins.
th_pins = {name: y_low + pin_x for name, (pin_x, _) in scale_pins["bottom"].items()}
outs = [trim_pins["out[%d]" % k].center().y for k in range(15)]
trim_y = snap((min(th_pins.values()) + max(th_pins.values()) - min(outs) - max(outs)) / 2)
top.insert(pya.DCellInstArray(trim.cell_index(), pya.DTrans(2, True, trim_x + trim_box.width(), trim_y)))
placed["caurb_trim"] = (trim_x, trim_y, trim_x + trim_box.width(), trim_y + trim_box.height())

# out_k to th_k: Metal3 from the register, a Metal4 track in the channel, Metal5 to a
# stack on the th pin's end. The Metal3 lines overlap the register's pins by 0.5 um.
for k in range(15):
    pin = trim_pins["out[%d]" % k]
    y_out, y_th = trim_y + pin.center().y, th_pins["th%d" % k]
    x = scale_right + FIRST_TRACK + k * TRACK_PITCH
    rect(top, "m3", x, y_out - 0.2, trim_x + 0.5, y_out + 0.2)
    via(top, "m3", x, y_out - 0.25, x + TRACK_W, y_out + 0.25)
    rect(top, "m4", x, min(y_out, y_th) - 0.25, x + TRACK_W, max(y_out, y_th) + 0.25)
    via(top, "m4", x, y_th - 0.25, x + TRACK_W, y_th + 0.25)
    rect(top, "m5", scale_right + 0.7, y_th - 0.25, x + TRACK_W, y_th + 0.25)
    rect(top, "m3", scale_right - 0.5, y_th - 0.25, scale_right + 1.5, y_th + 0.25)
    stack(top, "m3", "m5", scale_right + 0.7, y_th - 0.4, scale_right + 1.5, y_th + 0.4)

# The ring takes vdd and vss from the ends of the stage's Metal3 trunks. The ring is
# symmetric, so the piece labelled on the flow's west side lands on the channel side.
ring_x = {}
for net, name in (("vdd", "VDD"), ("vss", "VSS")):
    piece = trim_pins[name]
    mirrored = pya.DBox(trim_box.width() - piece.right, piece.bottom, trim_box.width() - piece.left, piece.top)
    if pya.Region(trim.shapes(layout.layer(*LAYERS["m4"]))).interacting(
            pya.Region(mirrored.to_itype(layout.dbu))).is_empty():
        raise RuntimeError("the %s ring of caurb_trim is not symmetric" % name)
    ring_x[net] = (trim_x + piece.left, trim_x + piece.right, trim_y + piece.bottom, trim_y + piece.top)
for net, (pin_x, pin_w) in scale_pins["top"].items():
    if net not in SUPPLIES:
        continue
    x1, x2, ring_bottom, ring_top = ring_x[net]
    y1, y2 = y_low + pin_x - pin_w / 2, y_low + pin_x + pin_w / 2
    rect(top, "m3", scale_right - 0.5, y1, x2, y2)
    via(top, "m3", x1, y1, x2, y2)
    if net == "vdd":
        rect(top, "m4", x1, y1, x2, ring_bottom + 1.0)
    else:
        rect(top, "m4", x1, ring_top - 1.0, x2, y2)

# inputs to the right edge
TRIM_PORTS = {"t[0]": "t0", "t[1]": "t1", "t[2]": "t2", "t[3]": "t3", "ld": "ld", "rst_n": "rst_n"}
trim_right = trim_x + trim_box.width()
for name, port in TRIM_PORTS.items():
    pin = trim_pins[name]
    y = trim_y + pin.center().y
    rect(top, "m3", trim_right - 0.5, y - 0.2, X_EDGE, y + 0.2)
    label(top, "m3", port, X_EDGE - 0.5, y)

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

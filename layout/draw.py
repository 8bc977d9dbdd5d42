# Drawing helpers shared by the block scripts: boxes, cut arrays, via stacks, labels,
# the kit's PCells and a fingered MOS with its gate contacts.
import pya

# LAYERS
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]

# RULES USED (um)
CONT, CONT_SPACE = 0.16, 0.18
VIA, VIA_SPACE, VIA_ENC = 0.19, 0.29, 0.05       # array spacing (V2.b1) everywhere
POLY_ENC_CONT = 0.07

# SHEET RESISTANCE AND VIAS, typical corner of the kit's Magic extraction rules (ohm)
RSHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088}
RVIA = 9.0


def new_layout(name):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[name])
    cell.shapes(index).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                       snap(max(x1, x2)), snap(max(y1, y2))))


def fill(cell, cut, x1, y1, x2, y2, size, space):
    # centred array of cuts in the box, at least one
    pitch = size + space
    nx = max(1, int((x2 - x1 + space) / pitch + 1e-6))
    ny = max(1, int((y2 - y1 + space) / pitch + 1e-6))
    x0 = (x1 + x2 - (nx * pitch - space)) / 2
    y0 = (y1 + y2 - (ny * pitch - space)) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
            rect(cell, cut, x, y, x + size, y + size)
    return nx * ny


def via(cell, lower, x1, y1, x2, y2):
    # vias between metal `lower` and the next one up, both metals drawn over the box
    upper = METALS[METALS.index(lower) + 1]
    cut = "via%d" % (METALS.index(lower) + 1)
    rect(cell, lower, x1, y1, x2, y2)
    rect(cell, upper, x1, y1, x2, y2)
    e = VIA_ENC + 0.01
    return fill(cell, cut, x1 + e, y1 + e, x2 - e, y2 - e, VIA, VIA_SPACE)


def stack(cell, lower, upper, x1, y1, x2, y2):
    for index in range(METALS.index(lower), METALS.index(upper)):
        via(cell, METALS[index], x1, y1, x2, y2)


def label(cell, metal, name, x, y):
    index = cell.layout().layer(*TEXT[metal])
    cell.shapes(index).insert(pya.DText(name, pya.DTrans(snap(x), snap(y))))


def pcell(layout, name, **params):
    variant = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if variant is None:
        raise RuntimeError("PCell %s not found; is KLAYOUT_PATH set to the kit?" % name)
    return variant


def place(parent, child, x, y, rotation=0, mirror=False):
    parent.insert(pya.DCellInstArray(child.cell_index(),
                                     pya.DTrans(rotation, mirror, snap(x), snap(y))))


# FINGERED MOS
# The kit's nmos and pmos PCells stop at the poly ends. Each device here gets a poly
# bar with contacts at both gate ends, Metal1 straps over the bars joined by a Metal1
# line on the right, and Metal1 strips widened to 0.3 um to carry Via1.
class Mos:
    def __init__(self, layout, kind, finger_w, length, fingers):
        self.kind, self.fw, self.l, self.ng = kind, finger_w, length, fingers
        self.pitch = length + 0.38
        self.width = 0.3 + fingers * self.pitch
        self.cell = pcell(layout, kind, w="%gu" % (finger_w * fingers), l="%gu" % length, ng=fingers)

    def strip_x(self, j):
        return 0.15 + j * self.pitch

    def bands(self):
        half = self.fw / 2
        if self.fw >= 4:
            return (0.4, half - 0.4), (half + 0.4, self.fw - 0.4)
        return (0.1, half - 0.15), (half + 0.15, self.fw - 0.1)

    def gate_x(self):
        return self.width + 0.2, self.width + 0.45

    def draw(self, cell, x, y, source_pad=True, drain_pad=True):
        place(cell, self.cell, x, y)
        for j in range(self.ng + 1):
            c = x + self.strip_x(j)
            rect(cell, "m1", c - 0.15, y, c + 0.15, y + self.fw)
        poly_x1, poly_x2 = x + 0.34, x + 0.34 + (self.ng - 1) * self.pitch + self.l
        gx1, gx2 = self.gate_x()
        for y1, y2 in ((y - 0.56, y - 0.18), (y + self.fw + 0.18, y + self.fw + 0.56)):
            rect(cell, "gatpoly", poly_x1, y1, poly_x2, y2)
            fill(cell, "cont", poly_x1 + POLY_ENC_CONT, y1 + 0.11, poly_x2 - POLY_ENC_CONT, y2 - 0.11,
                 CONT, CONT_SPACE)
            rect(cell, "m1", poly_x1, y1 + 0.06, x + gx2, y2 - 0.06)
        rect(cell, "m1", x + gx1, y - 0.50, x + gx2, y + self.fw + 0.50)
        low, high = self.bands()
        cuts = {}
        if source_pad:
            cuts["s"] = self.pad(cell, x, y, low, range(0, self.ng + 1, 2))
        if drain_pad:
            cuts["d"] = self.pad(cell, x, y, high, range(1, self.ng + 1, 2))
        return cuts

    def pad(self, cell, x, y, band, strips):
        # Metal2 pad over one band, Via1 on the chosen strips only
        rect(cell, "m2", x - 0.05, y + band[0], x + self.width + 0.05, y + band[1])
        count = 0
        for j in strips:
            c = x + self.strip_x(j)
            count += fill(cell, "via1", c - 0.095, y + band[0] + 0.1, c + 0.095, y + band[1] - 0.1,
                          VIA, VIA_SPACE)
        return count

    def gate_pad(self, x, y):
        # Metal1 point on the upper gate strap, returned as a box
        gx1, gx2 = self.gate_x()
        return (x + gx1 - 0.7, y + self.fw + 0.24, x + gx2, y + self.fw + 0.50)

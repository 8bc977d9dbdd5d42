import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya  # noqa: E402
from draw import LAYERS, Mos, label, new_layout, pcell, place, rect, snap, stack, via  # noqa: E402

OUT = globals().get("out", "build/gds/caurb_ota.gds")
layout, top = new_layout("caurb_ota")

# TOP METAL OF THE MIM
LAYERS.setdefault("topvia1", (125, 0))
LAYERS.setdefault("topmetal1", (126, 0))

TRACK_W = 0.4                  # channel tracks on Metal2
TRACK_PITCH = 0.8
STUB_W = 0.5                   # Metal3 stubs from the device pads
LINE_W = 1.0                   # Metal3 spine lines of the signal ports
SUPPLY_W = 4.0                 # Metal3 spine lines and pins of vdd and vss
GAP = 0.5                      # between device footprints
M3_SPACE = 0.3


# DEVICES
# A device is a Mos in a cell of its own, so that a pair can be placed as mirror images.
# The footprint runs from the left Metal2 pad edge to the gate line on the right.
CELLS = {}


def device_cell(kind, finger_w, length, fingers, dummy=False):
    key = (kind, finger_w, length, fingers, dummy)
    if key not in CELLS:
        mos = Mos(layout, kind, finger_w, length, fingers)
        cell = layout.create_cell("%s%s_%gx%g_%d" % ("dummy_" if dummy else "", kind, finger_w,
                                                      length, fingers))
        if dummy:
            mos.draw(cell, 0, 0, source_pad=False, drain_pad=False)
            rect(cell, "m1", -0.15, -0.5, mos.width + 0.45, finger_w + 0.5)
        else:
            mos.draw(cell, 0, 0)
        CELLS[key] = (mos, cell)
    return CELLS[key]


class Device:
    def __init__(self, name, kind, finger_w, length, fingers, dummy=False):
        self.name, self.kind = name, kind
        self.mos, self.cell = device_cell(kind, finger_w, length, fingers, dummy)
        self.w, self.fw = self.mos.width, finger_w
        self.span = self.w + 0.65

    def at(self, x, y, mirror=False):
        # x is the footprint's left edge
        self.x, self.y, self.mirror = x, y, mirror
        if mirror:
            origin = x + self.span - 0.15
            top.insert(pya.DCellInstArray(self.cell.cell_index(),
                                          pya.DTrans(pya.DTrans.M90, pya.DVector(snap(origin), snap(y)))))
        else:
            origin = x + 0.15
            place(top, self.cell, origin, y)
        self.origin = origin
        return self

    def gx(self, lx1, lx2):
        if self.mirror:
            return self.origin - lx2, self.origin - lx1
        return self.origin + lx1, self.origin + lx2

    def centre(self):
        return self.x + 0.15 + self.w / 2 if not self.mirror else self.x + self.span - 0.15 - self.w / 2

    def band(self, terminal):
        low, high = self.mos.bands()
        y1, y2 = low if terminal == "s" else high
        return self.y + y1, self.y + y2

    def stub_x(self, terminal):
        if terminal == "s":
            return self.gx(0.2, 0.2 + STUB_W)
        return self.gx(self.w - 0.2 - STUB_W, self.w - 0.2)

    def riser_x(self):
        return self.gx(self.w - 0.25, self.w + 0.45)

    def top_y(self):
        return self.y + self.fw + 0.56


# WIRING BOOKKEEPING
# Every Metal3 vertical and Metal1 riser is kept with its net, and the script stops on two
# nets that come closer than the spacing, before DRC and LVS are run.
verticals = {"m1": [], "m3": []}
channels = {}                  # channel name -> {net: y}
spans = {}                     # (channel, net) -> [x1, x2]


def keep(metal, net, x1, y1, x2, y2):
    verticals[metal].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))


def channel(name, base, nets):
    channels[name] = {net: base + 0.5 + TRACK_PITCH * k for k, net in enumerate(nets)}
    return base + 0.5 + TRACK_PITCH * (len(nets) - 1) + TRACK_W / 2


def attach(chan, net, x1, x2):
    span = spans.setdefault((chan, net), [x1, x2])
    span[0], span[1] = min(span[0], x1), max(span[1], x2)


def m3_drop(net, x1, x2, y_from, y_to):
    rect(top, "m3", x1, y_from, x2, y_to)
    keep("m3", net, x1, y_from, x2, y_to)


def to_track(dev, terminal, chan, net):
    ty = channels[chan][net]
    if terminal == "g":
        x1, x2 = dev.riser_x()
        y1 = dev.y + dev.fw + 0.24
        rect(top, "m1", x1, y1, x2, ty + TRACK_W / 2)
        keep("m1", net, x1, y1, x2, ty + TRACK_W / 2)
        via(top, "m1", x1, ty - TRACK_W / 2, x2, ty + TRACK_W / 2)
    else:
        x1, x2 = dev.stub_x(terminal)
        b1, b2 = dev.band(terminal)
        via(top, "m2", x1, b1, x2, b2)
        y_far = ty + TRACK_W / 2 if ty > b2 else ty - TRACK_W / 2
        y_near = b1 if ty > b2 else b2
        m3_drop(net, x1, x2, y_near, y_far)
        via(top, "m2", x1, ty - TRACK_W / 2, x2, ty + TRACK_W / 2)
    attach(chan, net, x1, x2)


def to_rail(dev, rail, net):
    x1, x2 = dev.stub_x("s")
    b1, b2 = dev.band("s")
    via(top, "m2", x1, b1, x2, b2)
    via(top, "m2", x1, rail[0], x2, rail[1])
    m3_drop(net, x1, x2, rail[0], b2)


def link(net, x, chan_low, chan_high, width=STUB_W, y_high=None):
    # Metal3 between the net's tracks in two channels, or up to y_high
    x1, x2 = x - width / 2, x + width / 2
    y1 = channels[chan_low][net] - TRACK_W / 2
    via(top, "m2", x1, y1, x2, y1 + TRACK_W)
    attach(chan_low, net, x1, x2)
    if chan_high is not None:
        y2 = channels[chan_high][net] + TRACK_W / 2
        via(top, "m2", x1, y2 - TRACK_W, x2, y2)
        attach(chan_high, net, x1, x2)
    else:
        y2 = y_high
    rect(top, "m3", x1, y1, x2, y2)
    keep("m3", net, x1, y1, x2, y2)


def draw_tracks():
    for (chan, net), (x1, x2) in spans.items():
        y = channels[chan][net]
        rect(top, "m2", x1, y - TRACK_W / 2, x2, y + TRACK_W / 2)


def check_verticals():
    for metal, shapes in verticals.items():
        for i, a in enumerate(shapes):
            for b in shapes[i + 1:]:
                if a[4] == b[4]:
                    continue
                space = M3_SPACE if metal == "m3" else 0.25
                if a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space:
                    raise RuntimeError("%s of %s and %s too close: %s %s" % (metal, a[4], b[4], a[:4], b[:4]))


# RAILS
# A tie strip under every row, with a Metal2 rail over it joined by Via1
def rail(kind, x1, x2, y):
    height = 0.8 if kind == "ptap1" else 1.0
    place(top, pcell(layout, kind, w="%gu" % (x2 - x1), l="%gu" % height), x1, y)
    box = (y + 0.15, y + height - 0.15)
    via(top, "m1", x1 + 0.3, box[0], x2 - 0.3, box[1])
    return box


# LOAD ROW
# The 21:1 loads and their copies in one common-centroid row: the copies in the middle,
# the loads in eight pieces placed as mirror images about them with the sides swapped, and
# a one-finger dummy at each end. The gap between the copies is set so that the centroid
# of xload_a falls on xcopy_a, and by the mirror that of xload_b on xcopy_b.
LOAD_PIECES = [("a", 5), ("b", 8), ("a", 5), ("b", 3)]     # from the row end inwards
ROW_LEFT = 1.0

pieces = LOAD_PIECES + [("ca", 1), ("cb", 1)] + [("a" if s == "b" else "b", n) for s, n in reversed(LOAD_PIECES)]
load_devices = [(side, Device("load_" + side, "pmos", 2.0, 2.0, n)) for side, n in pieces]
dummy_left = Device("dummy", "pmos", 2.0, 2.0, 1, dummy=True)
dummy_right = Device("dummy", "pmos", 2.0, 2.0, 1, dummy=True)


def copy_gap():
    # centres from the left edge of xcopy_a's footprint; the mirror axis is at half the gap
    # beyond xcopy_a, and the right half is the left half mirrored with the sides swapped
    x, centres = 0.0, []
    for k in reversed(range(len(LOAD_PIECES))):
        side, dev = load_devices[k]
        x -= GAP + dev.span
        centres.append((side, dev.mos.ng, x + 0.15 + dev.w / 2))
    copy = load_devices[len(LOAD_PIECES)][1]
    moment_a = sum(n * c for side, n, c in centres if side == "a")
    moment_b = sum(n * c for side, n, c in centres if side == "b")
    count_b = sum(n for side, n, c in centres if side == "b")
    axis = (21 * (0.15 + copy.w / 2) - moment_a + moment_b) / (2 * count_b)
    return 2 * (axis - copy.span)


CENTRE_GAP = 2 * snap(copy_gap() / 2)
if CENTRE_GAP < GAP:
    raise RuntimeError("load pieces leave no room between the copies: %.3f um" % CENTRE_GAP)
load_x = []
x = ROW_LEFT + dummy_left.span + GAP
for side, dev in load_devices:
    load_x.append(x)
    x += dev.span + (CENTRE_GAP if side == "ca" else GAP)
ROW_RIGHT = x + dummy_right.span
COPY_A_X = load_x[len(LOAD_PIECES)]
AX = COPY_A_X + load_devices[len(LOAD_PIECES)][1].span + CENTRE_GAP / 2

# ROWS, FROM THE BOTTOM
# N1: ibias mirror bank and the cascode sink's lower pair
# N2: slew-boost pair with xdegen, the cascode pair, the up_n devices
# P1: threshold sources with xpbias_p, and xdrive
# P2: the boost diodes and copies
# P3: the load row
# N1
y = 0.3
n1_rail = rail("ptap1", 0.5, ROW_RIGHT, y)
n1_y = y + 1.6
tail_up = Device("xtail_up", "nmos", 2.0, 2.0, 4)
tail_down = Device("xtail_down", "nmos", 2.0, 2.0, 4)
tail_up.at(AX - 0.25 - tail_up.span, n1_y)
tail_down.at(AX + 0.25, n1_y, mirror=True)
pbias_n = Device("xpbias_n", "nmos", 2.0, 2.0, 2)
tail = Device("xtail", "nmos", 2.0, 2.0, 1)
bias = Device("xbias", "nmos", 2.0, 2.0, 4)
mir_out = Device("xmir_out", "nmos", 1.0, 4.0, 1)
mir_in = Device("xmir_in", "nmos", 1.0, 4.0, 1)
x = tail_up.x
for dev in (pbias_n, tail, bias, mir_out, mir_in):
    x -= GAP + dev.span
    dev.at(x, n1_y)
sink = Device("xsink", "nmos", 2.0, 2.0, 12)
sink.at(tail_down.x + tail_down.span + GAP, n1_y)
n1_top = max(d.top_y() for d in (tail_up, sink))
C1 = ["ibias", "vgr", "ota_t", "pbias", "up_src", "down_src", "nmir", "nmid"]
c1_top = channel("c1", n1_top + 0.4, C1)

# N2
y = c1_top + 0.4
n2_rail = rail("ptap1", 0.5, ROW_RIGHT, y)
n2_y = y + 1.6
aux_up = Device("xaux_up", "nmos", 2.0, 1.0, 4)
aux_down = Device("xaux_down", "nmos", 2.0, 1.0, 4)
DEGEN_HALF = 5.5
aux_up.at(AX - DEGEN_HALF - aux_up.span, n2_y)
aux_down.at(AX + DEGEN_HALF, n2_y, mirror=True)
cas_in = Device("xcas_in", "nmos", 1.0, 4.0, 1).at(mir_in.x, n2_y)
cas_out = Device("xcas_out", "nmos", 1.0, 4.0, 1).at(mir_out.x, n2_y)
x = aux_down.x + aux_down.span + GAP + 0.5
n2_right = []
for name in ("xdiode_up_n", "xboost_up", "xhold"):
    dev = Device(name, "nmos", 1.0, 8.0, 1).at(x, n2_y)
    n2_right.append(dev)
    x += dev.span + GAP
diode_up_n, boost_up, hold = n2_right
# xdegen lies across the axis; rotated, its heads face up_src and down_src
degen = pcell(layout, "rppd", w="1u", l="8u", b="0")
DEGEN_Y = n2_y + 0.5
place(top, degen, AX + 4.0, DEGEN_Y, rotation=1)
degen_heads = {"up_src": (AX - 4.43, AX - 4.0), "down_src": (AX + 4.0, AX + 4.43)}
n2_top = max(d.top_y() for d in (aux_up, hold))
C2 = ["ibias", "vrd", "vref", "ncas", "out1", "up", "down", "up_n"]
c2_top = channel("c2", n2_top + 0.4, C2)

# P1
NW_BOTTOM = c2_top + 0.3
y = c2_top + 0.6
p1_rail = rail("ntap1", 0.5, ROW_RIGHT, y)
p1_y = y + 1.8
pbias_p = Device("xpbias_p", "pmos", 2.0, 2.0, 5)
pbias_p.at(AX - pbias_p.span / 2, p1_y)
thr_up = Device("xthr_up", "pmos", 2.0, 2.0, 16)
thr_down = Device("xthr_down", "pmos", 2.0, 2.0, 16)
thr_up.at(pbias_p.x - GAP - thr_up.span, p1_y)
thr_down.at(pbias_p.x + pbias_p.span + GAP, p1_y, mirror=True)
drive = Device("xdrive", "pmos", 6.0, 0.5, 4)
drive.at(thr_down.x + thr_down.span + GAP + 0.5, p1_y)
p1_top = drive.top_y()
C3 = ["pbias", "up", "down", "vgr", "out1"]
c3_top = channel("c3", p1_top + 0.4, C3)

# P2
y = c3_top + 0.4
p2_rail = rail("ntap1", 0.5, ROW_RIGHT, y)
p2_y = y + 1.8
diode_up = Device("xdiode_up", "pmos", 2.0, 1.0, 2)
diode_down = Device("xdiode_down", "pmos", 2.0, 1.0, 2)
copy_up = Device("xcopy_up", "pmos", 2.0, 1.0, 4)
boost_down = Device("xboost_down", "pmos", 2.0, 1.0, 4)
diode_up.at(AX - 0.5 - diode_up.span, p2_y)
diode_down.at(AX + 0.5, p2_y, mirror=True)
copy_up.at(diode_up.x - GAP - copy_up.span, p2_y)
boost_down.at(diode_down.x + diode_down.span + GAP, p2_y, mirror=True)
p2_top = copy_up.top_y()
C4 = ["up", "down", "up_n", "out1"]
c4_top = channel("c4", p2_top + 0.4, C4)

# P3
y = c4_top + 0.4
p3_rail = rail("ntap1", 0.5, ROW_RIGHT, y)
p3_y = y + 1.8
dummy_left.at(ROW_LEFT, p3_y)
mirrored = False
for (side, dev), x in zip(load_devices, load_x):
    mirrored = mirrored or side == "cb"
    dev.at(x, p3_y, mirror=mirrored)
dummy_right.at(ROW_RIGHT - dummy_right.span, p3_y, mirror=True)
p3_top = dummy_right.top_y()
C5 = ["out1", "ncas", "ota_a", "ota_b"]
c5_top = channel("c5", p3_top + 0.4, C5)
# dummies: gate, source and drain to the tap below
for dev in (dummy_left, dummy_right):
    rect(top, "m1", dev.x, p3_rail[0], dev.x + 0.75, dev.y - 0.4)
rect(top, "nwell", 0.2, NW_BOTTOM, ROW_RIGHT + 0.5, c5_top - 0.2)

# CENTROIDS
centroid = {}
for side, dev in load_devices:
    moment, count = centroid.get(side, (0.0, 0))
    centroid[side] = (moment + dev.mos.ng * dev.centre(), count + dev.mos.ng)
centroid = {side: moment / count for side, (moment, count) in centroid.items()}

# DEVICE CONNECTIONS
# N1
for dev in (tail_up, tail_down, pbias_n, tail, bias, mir_out, mir_in, sink):
    to_rail(dev, n1_rail, "vss")
for dev, drain, gate in ((tail_up, "up_src", "ibias"), (tail_down, "down_src", "ibias"),
                         (pbias_n, "pbias", "ibias"), (tail, "ota_t", "ibias"),
                         (bias, "ibias", "ibias"), (mir_out, "nmid", "nmir"),
                         (mir_in, "nmir", "nmir"), (sink, "vgr", "ibias")):
    to_track(dev, "d", "c1", drain)
    to_track(dev, "g", "c1", gate)

# N2
for dev in (diode_up_n, boost_up, hold):
    to_rail(dev, n2_rail, "vss")
for dev, source in ((aux_up, "up_src"), (aux_down, "down_src"), (cas_in, "nmir"), (cas_out, "nmid")):
    to_track(dev, "s", "c1", source)
for dev, drain, gate in ((aux_up, "up", "vrd"), (aux_down, "down", "vref"), (cas_in, "ncas", "ncas"),
                         (cas_out, "out1", "ncas"), (diode_up_n, "up_n", "up_n"),
                         (boost_up, "out1", "up_n"), (hold, "up_n", "ibias")):
    to_track(dev, "d", "c2", drain)
    to_track(dev, "g", "c2", gate)
# degen heads down to their tracks
for net, (x1, x2) in degen_heads.items():
    head = (DEGEN_Y + 0.02, DEGEN_Y + 0.98)
    stack(top, "m1", "m3", x1, head[0], x2, head[1])
    ty = channels["c1"][net]
    m3_drop(net, x1, x2, ty - TRACK_W / 2, head[1])
    via(top, "m2", x1, ty - TRACK_W / 2, x2, ty + TRACK_W / 2)
    attach("c1", net, x1, x2)

# P1
for dev in (thr_up, thr_down, pbias_p, drive):
    to_rail(dev, p1_rail, "vdd")
for dev, drain, gate in ((thr_up, "up", "pbias"), (thr_down, "down", "pbias"), (pbias_p, "pbias", "pbias"),
                         (drive, "vgr", "out1")):
    to_track(dev, "d", "c3", drain)
    to_track(dev, "g", "c3", gate)

# P2
for dev in (diode_up, diode_down, copy_up, boost_down):
    to_rail(dev, p2_rail, "vdd")
for dev, drain, gate in ((diode_up, "up", "up"), (diode_down, "down", "down"), (copy_up, "up_n", "up"),
                         (boost_down, "out1", "down")):
    to_track(dev, "d", "c4", drain)
    to_track(dev, "g", "c4", gate)

# P3
LOAD_NETS = {"a": ("ota_a", "ota_a"), "b": ("ota_b", "ota_b"), "ca": ("out1", "ota_a"), "cb": ("ncas", "ota_b")}
for side, dev in load_devices:
    to_rail(dev, p3_rail, "vdd")
    drain, gate = LOAD_NETS[side]
    to_track(dev, "d", "c5", drain)
    to_track(dev, "g", "c5", gate)

# LINKS INSIDE THE ROWS
# The up and down links are mirrored about the axis, over the middle of xthr_up and
# xthr_down. up_n and pbias cross where no stub lies.
UP_LINK = 20.0
link("up", AX - UP_LINK, "c2", "c3")
link("up", AX - UP_LINK, "c3", "c4")
link("down", AX + UP_LINK, "c2", "c3")
link("down", AX + UP_LINK, "c3", "c4")
link("pbias", AX, "c1", "c3")
UP_N_LINK = drive.x + drive.span + 1.0
link("up_n", UP_N_LINK, "c2", "c4")

# SPINE
# Metal3 lines right of the rows: ncas and out1 join their channels, the others run up
# to the port pins on the top edge.
S0 = ROW_RIGHT + 1.0
SPINE = {"ncas": (S0 + 0.25, STUB_W), "out1": (S0 + 1.25, STUB_W), "vss": (S0 + 4.5, SUPPLY_W),
         "ibias": (S0 + 9.5, LINE_W), "ota_t": (S0 + 12.5, LINE_W), "vref": (S0 + 15.5, LINE_W),
         "vrd": (S0 + 18.5, LINE_W), "vdd": (S0 + 23.0, SUPPLY_W), "vgr": (S0 + 27.5, LINE_W)}
SPINE_RIGHT = S0 + 28.0

# MILLER NETWORK
# xrz stands right of the spine. The 5 pF xcc has its bottom plate (Metal5) on vgr and
# its top plate (TopMetal1) on zero, which comes down beside the capacitor to xrz's head.
RZ_X = SPINE_RIGHT + 1.0
cap = pcell(layout, "cmim", w="57.7u", l="57.7u")
CAP_X = RZ_X + 1.0 + 0.5 + 1.4 + 0.6 + 0.6
CAP_Y = 1.2
place(top, cap, CAP_X, CAP_Y)
Y_TOP = snap(max(c5_top + 2.0, CAP_Y + 57.7 + 0.6 + 1.0))

rz = pcell(layout, "rppd", w="1u", l="40u", b="0")
RZ_Y = n2_y + 0.5
place(top, rz, RZ_X, RZ_Y)
# out1 end: Metal2 across the spine from the out1 line at the row band of N2
OUT1_Y = (RZ_Y - 0.41, RZ_Y - 0.02)
via(top, "m1", RZ_X + 0.02, OUT1_Y[0], RZ_X + 0.98, OUT1_Y[1])
rect(top, "m2", SPINE["out1"][0] - STUB_W / 2, OUT1_Y[0], RZ_X + 0.98, OUT1_Y[1])
via(top, "m2", SPINE["out1"][0] - STUB_W / 2, OUT1_Y[0], SPINE["out1"][0] + STUB_W / 2, OUT1_Y[1])
# zero end: Metal1 to a stack beside the capacitor, TopVia1 up to the top plate
ZERO_Y = RZ_Y + 40.0
ISLAND = (RZ_X + 1.6, ZERO_Y - 0.2, RZ_X + 2.8, ZERO_Y + 1.0)
rect(top, "m1", RZ_X + 0.02, ZERO_Y + 0.02, ISLAND[2], ZERO_Y + 0.41)
rect(top, "m1", ISLAND[0], ISLAND[1], ISLAND[2], ISLAND[3])
stack(top, "m1", "m5", *ISLAND)
ix, iy = (ISLAND[0] + ISLAND[2]) / 2, (ISLAND[1] + ISLAND[3]) / 2
rect(top, "topvia1", ix - 0.21, iy - 0.21, ix + 0.21, iy + 0.21)
rect(top, "topmetal1", ix - 0.85, iy - 0.85, CAP_X + 2.0, iy + 0.85)
# bottom plate down to Metal3 inside the footprint, then over to the vgr line
PLATE = (CAP_X + 0.5, CAP_Y + 0.5, CAP_X + 4.5, CAP_Y + 2.5)
stack(top, "m3", "m5", *PLATE)
VGR_Y = (CAP_Y + 0.5, CAP_Y + 2.5)
rect(top, "m3", SPINE["vgr"][0], VGR_Y[0], PLATE[2], VGR_Y[1])

# SPINE LINES
lowest = {}
highest = {}
for (chan, net), (x1, x2) in spans.items():
    if net in SPINE:
        y = channels[chan][net]
        lowest[net] = min(lowest.get(net, y), y)
        highest[net] = max(highest.get(net, y), y)
for net, box in (("vss", n1_rail), ("vss", n2_rail), ("vdd", p1_rail), ("vdd", p2_rail), ("vdd", p3_rail)):
    x, w = SPINE[net]
    rect(top, "m2", 0.8, box[0], x + w / 2, box[1])
    via(top, "m2", x - w / 2, box[0], x + w / 2, box[1])
    lowest[net] = min(lowest.get(net, box[0]), box[0])
lowest["out1"] = min(lowest["out1"], OUT1_Y[0])
lowest["vgr"] = min(lowest["vgr"], VGR_Y[0])
for (chan, net), span in list(spans.items()):
    if net in SPINE:
        x, w = SPINE[net]
        y = channels[chan][net]
        span[1] = max(span[1], x + w / 2)
        via(top, "m2", x - w / 2, y - TRACK_W / 2, x + w / 2, y + TRACK_W / 2)
PORTS = {}
for net, (x, w) in SPINE.items():
    y1 = lowest[net] - 0.3 if net not in ("vss", "vdd") else lowest[net]
    y2 = Y_TOP if net not in ("ncas", "out1") else highest[net] + TRACK_W / 2
    rect(top, "m3", x - w / 2, y1, x + w / 2, y2)
    keep("m3", net, x - w / 2, y1, x + w / 2, y2)
    if net not in ("ncas", "out1"):
        PORTS[net] = (x, w)

# LOAD PINS
# ota_a and ota_b rise over the dummies, where no stub lies
for net, dev in (("ota_a", dummy_left), ("ota_b", dummy_right)):
    x = dev.x + dev.span / 2
    link(net, x, "c5", None, width=LINE_W, y_high=Y_TOP)
    PORTS[net] = (x, LINE_W)

draw_tracks()
check_verticals()

# PORT LABELS
ORDER = ["vdd", "vss", "ibias", "vref", "vrd", "ota_a", "ota_b", "ota_t", "vgr"]
for net in ORDER:
    x, w = PORTS[net]
    label(top, "m3", net, x, Y_TOP - 0.5)

# REPORT
box = top.dbbox()
if box.left < 0 or box.bottom < 0 or box.top > Y_TOP + 1e-6:
    raise RuntimeError("outline must start at the origin and end at the pins: %s" % box)
print("size %.2f %.2f" % (box.right, Y_TOP))
for net in ORDER:
    x, w = PORTS[net]
    print("port %s %.2f %.2f %.2f" % (net, x, Y_TOP, w))
print("load centroids: xload_a %.4f, xcopy_a %.4f, xload_b %.4f, xcopy_b %.4f um"
      % (centroid["a"], centroid["ca"], centroid["b"], centroid["cb"]))
layout.write(OUT)

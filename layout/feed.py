import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import VIA, Mos, fill, label, new_layout, pcell, place, rect, stack, via  # noqa: E402

import pya  # noqa: E402

OUT = globals().get("out", "build/gds/caurb_feed.gds")
layout, top = new_layout("caurb_feed")
TOP_METAL = {"topvia1": (125, 0), "topmetal1": (126, 0)}
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21}
# the kit's wider space beside a line wider than WIDE[metal][0] over a run of more than 1 um
WIDE = {"m1": (0.3, 0.22), "m2": (0.39, 0.24), "m3": (0.39, 0.24)}
drawn = {"m1": [], "m2": [], "m3": []}


# NET-TAGGED DRAWING
# Every routing shape is kept with its net, and shapes of two nets that come closer than
# the metal's spacing are reported before the file is written.
def wire(metal, net, x1, y1, x2, y2):
    rect(top, metal, x1, y1, x2, y2)
    drawn[metal].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))


def cut(lower, net, x1, y1, x2, y2):
    # vias from `lower` to the next metal, both metals kept
    upper = {"m1": "m2", "m2": "m3"}[lower]
    via(top, lower, x1, y1, x2, y2)
    for metal in (lower, upper):
        drawn[metal].append((x1, y1, x2, y2, net))


def cuts(net, x1, y1, x2, y2):
    cut("m1", net, x1, y1, x2, y2)
    cut("m2", net, x1, y1, x2, y2)


def top_rect(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*TOP_METAL[name])).insert(pya.DBox(x1, y1, x2, y2))


class Track:
    # horizontal Metal2 track, drawn at the end over every point that taps it
    def __init__(self, net, y):
        self.net, self.y1, self.y2, self.xs = net, y, y + 0.6, []

    def riser(self, x1, x2):
        cut("m2", self.net, x1, self.y1, x2, self.y2)
        self.xs += [x1, x2]

    def gate(self, x1, x2):
        cut("m1", self.net, x1, self.y1, x2, self.y2)
        self.xs += [x1, x2]

    def draw(self):
        if self.xs:
            wire("m2", self.net, min(self.xs), self.y1, max(self.xs), self.y2)


def channel(y0, nets):
    return {net: Track(net, y0 + 1.2 * k) for k, net in enumerate(nets)}


def riser(net, x1, y1, x2, y2):
    wire("m3", net, x1, y1, x2, y2)


# MOS PIECES
def piece(device, x, y, source, drain, gate):
    device.draw(top, x, y)
    low, high = device.bands()
    drawn["m2"].append((x - 0.05, y + low[0], x + device.width + 0.05, y + low[1], source))
    drawn["m2"].append((x - 0.05, y + high[0], x + device.width + 0.05, y + high[1], drain))
    gx1, gx2 = device.gate_x()
    for y1, y2 in ((y - 0.5, y - 0.24), (y + device.fw + 0.24, y + device.fw + 0.5)):
        drawn["m1"].append((x + 0.34, y1, x + gx2, y2, gate))
    drawn["m1"].append((x + gx1, y - 0.5, x + gx2, y + device.fw + 0.5, gate))
    return {"low": (y + low[0], y + low[1]), "high": (y + high[0], y + high[1])}


def pad_riser(net, bands, band, x1, x2, y_end):
    # Via2 over a source or drain pad and a Metal3 riser from it to y_end
    b1, b2 = bands[band]
    cut("m2", net, x1, b1, x2, b2)
    riser(net, x1, min(b1, y_end), x2, max(b2, y_end))


def gate_stub(net, device, x, y, track, offset=0.4, width=0.8):
    # Metal1 from the lower gate strap down to a track
    wire("m1", net, x + offset, track.y1, x + offset + width, y - 0.24)
    track.gate(x + offset, x + offset + width)


def dummy(device, x, y, net, tie_y):
    # gate, source and drain shorted on Metal1 and taken to the row's tie
    device.draw(top, x, y, source_pad=False, drain_pad=False)
    wire("m1", net, x - 0.15, y - 0.5, x + device.width + 0.45, y + device.fw + 0.5)
    if tie_y > y:
        wire("m1", net, x, y + device.fw, x + 1.0, tie_y)
    else:
        wire("m1", net, x, tie_y, x + 1.0, y)


def small(kind, finger_w, x, y, bar_below):
    # One 0.13 um finger. Mos draws the gate bar only as wide as the gate, too narrow for
    # a contact, so these get a 0.5 um bar at one end. Returns the two strip boxes.
    place(top, pcell(layout, kind, w="%gu" % finger_w, l="0.13u", ng=1), x, y)
    strips = []
    for j in range(2):
        strips.append((x + 0.51 * j, y, x + 0.3 + 0.51 * j, y + finger_w))
        rect(top, "m1", *strips[-1])
    y1 = y - 0.56 if bar_below else y + finger_w + 0.18
    rect(top, "gatpoly", x + 0.2, y1, x + 0.7, y1 + 0.38)
    rect(top, "cont", x + 0.37, y1 + 0.11, x + 0.53, y1 + 0.27)
    return strips, (x + 0.2, y1 + 0.06, x + 0.7, y1 + 0.32)


def strip_stack(net, box):
    # Via1 and Via2 along a 0.3 um strip, and Metal3 over it
    x1, y1, x2, y2 = box
    c = (x1 + x2) / 2
    wire("m2", net, c - 0.15, y1, c + 0.15, y2)
    fill(top, "via1", c - 0.095, y1 + 0.1, c + 0.095, y2 - 0.1, VIA, 0.29)
    fill(top, "via2", c - 0.095, y1 + 0.1, c + 0.095, y2 - 0.1, VIA, 0.29)
    drawn["m1"].append((x1, y1, x2, y2, net))
    return c


# FLOORPLAN (um)
# C1 and Csense along the bottom, the resistors right of Csense, then the cascode, PMOS and
# small NMOS rows right of C1 with the threshold term's resistors over them, and the row of
# the l = 4 um NMOS over the whole width above C1. Ports come down a corridor of Metal3
# spines over Csense.
XL = 165.0                     # left end of the resistor bodies
Y_MISC, Y_P, Y_CAS, Y_BIG = 36.3, 54.0, 73.5, 127.9
X_ROW = 166.0                  # left end of the rows right of C1
GAP = 1.0
X_INV = 231.5                  # inverter column
VSS_LEFT = (0.8, 5.2)
VSS_RIGHT = (300.0, 304.0)
VDD_SPINE = (316.0, 321.0)
SPINES = {"vf": 119.6, "d": 122.9, "g": 125.9, "vgr": 128.9, "vrd": 131.9, "rng": 134.9, "vp": 137.9}
SPINE_W = 1.2

D = channel(22.6, ["d", "g", "vgr", "vf", "ds", "vt", "sm", "sx", "sy", "vrd", "rng"])
C = channel(44.6, ["vdd", "ncas", "pb", "pbx", "px", "vp", "rng"])
B = channel(65.3, ["vt", "nb", "sx", "sy", "ncas", "rngb"])
A = channel(117.3, ["nb", "nbx", "tx", "ty", "tv", "la", "lx", "lc"])


# CAPACITORS
# Each MIM's bottom plate (Metal5) is vss and drops to Metal3 inside its footprint. The
# top plate (TopMetal1) leaves through a tab to a Metal5 island beside the plate, where
# it drops to Metal3. Metal4, Metal5 and TopMetal1 are used nowhere else.
def top_plate_tab(x_plate, y0):
    # tab from the plate edge at x_plate to an island 0.6 um clear of the bottom plate
    top_rect("topmetal1", x_plate - 1.2, y0, x_plate + 5.4, y0 + 6.0)
    island = (x_plate + 0.6, y0 + 0.4, x_plate + 4.9, y0 + 5.6)
    rect(top, "m5", *island)
    for i in range(4):
        for j in range(5):
            x, y = island[0] + 0.5 + 0.84 * i, y0 + 0.9 + 0.84 * j
            top_rect("topvia1", x, y, x + 0.42, y + 0.42)
    return island


# C1 in four quarters (the kit's largest MIM is 5625 um2), their bottom plates abutted and
# their top plates joined by one TopMetal1 sheet
QUARTER, CS_SIDE = 57.7, 36.5
quarter = pcell(layout, "cmim", w="%gu" % QUARTER, l="%gu" % QUARTER)
PITCH = QUARTER + 1.2
for i in range(2):
    for j in range(2):
        place(top, quarter, 0.6 + PITCH * i, 0.6 + PITCH * j)
C1_EDGE = 2 * PITCH
top_rect("topmetal1", 0.58, 0.58, C1_EDGE - 0.58, C1_EDGE - 0.58)
stack(top, "m3", "m5", VSS_LEFT[0], C1_EDGE - 4.6, VSS_LEFT[1], C1_EDGE - 1.0)
island = top_plate_tab(C1_EDGE, 60.0)
stack(top, "m3", "m5", island[0] + 0.8, island[1] + 0.2, island[0] + 3.2, island[3] - 0.2)
drawn["m3"].append((island[0] + 0.8, island[1] + 0.2, island[0] + 3.2, island[3] - 0.2, "vf"))

CS_X = 119.6
place(top, pcell(layout, "cmim", w="%gu" % CS_SIDE, l="%gu" % CS_SIDE), CS_X, 0.6)
CS_EDGE = CS_X + CS_SIDE + 0.6
stack(top, "m3", "m5", CS_EDGE - 4.9, 0.8, CS_EDGE - 0.5, 3.6)
island = top_plate_tab(CS_EDGE, 10.0)
stack(top, "m3", "m5", island[0] + 0.7, island[1] + 0.2, island[0] + 3.1, island[3] - 0.2)
drawn["m3"].append((island[0] + 0.7, island[1] + 0.2, island[0] + 3.1, island[3] - 0.2, "ds"))
DS_RISER = (island[0] + 1.1, island[0] + 2.3)
riser("ds", DS_RISER[0], island[1] + 0.2, DS_RISER[1], D["ds"].y2)
D["ds"].riser(*DS_RISER)

# vss along the bottom, from Csense's plate to the field and the right spine
BOTTOM = (0.8, 1.6)
cut("m2", "vss", CS_EDGE - 4.9, BOTTOM[0], CS_EDGE - 0.5, BOTTOM[1])
wire("m2", "vss", CS_EDGE - 4.9, BOTTOM[0], VSS_RIGHT[1], BOTTOM[1])


# RESISTORS
# All horizontal, 2 um apart. xrv1 to xrv4 snake through rows 1 to 4, R_s (xrs_lo, xrs_hi)
# takes rows 5 and 6 from the field's left edge, and the feed resistors share row 8 between
# two dummy rows as long as that row. Dummies have both heads and a Metal1 line on vss.
def row_y(k):
    return 2.0 + 2.0 * k


def resistor(x_left, length, y):
    place(top, pcell(layout, "rppd", w="1u", l="%gu" % length, b="0"), x_left + length, y, rotation=1)
    return (x_left - 0.43, y + 0.02, x_left - 0.13, y + 0.98), \
           (x_left + length + 0.13, y + 0.02, x_left + length + 0.43, y + 0.98)


def join(net, a, b):
    wire("m1", net, min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))


RV, RS_LO, RS_HI, DUMMY = 102.3, 65.3, 83.2, 126.5
FIELD_VSS = (XL - 3.0, XL - 2.2)
heads = {}
for k in (0, 7, 9):
    left, right = resistor(XL, DUMMY, row_y(k))
    y = row_y(k)
    wire("m1", "vss", left[0], y + 0.3, right[2], y + 0.7)
    wire("m1", "vss", FIELD_VSS[0], y + 0.2, left[2], y + 0.8)
    cut("m1", "vss", FIELD_VSS[0], y + 0.2, FIELD_VSS[1], y + 0.8)
for k in (1, 2, 3, 4):
    heads[k] = resistor(XL, RV, row_y(k))
heads[5] = resistor(XL, RS_LO, row_y(5))
heads[6] = resistor(XL, RS_HI, row_y(6))
wire("m2", "vss", FIELD_VSS[0], BOTTOM[0], FIELD_VSS[1], row_y(9) + 0.8)
left = heads[1][0]
wire("m1", "vss", FIELD_VSS[0], left[1] + 0.18, left[2], left[3] - 0.18)
cut("m1", "vss", FIELD_VSS[0], left[1] + 0.18, FIELD_VSS[1], left[3] - 0.18)
join("rv3", heads[1][1], heads[2][1])
join("rv2", heads[2][0], heads[3][0])
join("rv1", heads[3][1], heads[4][1])
join("sy", heads[4][0], heads[5][0])

# sy, sx and sm leave upwards beside the field's rows. The sy and sx risers, 0.8 um wide,
# run side by side for 17 um: 0.27 um apart, over the 0.24 um that the kit asks beside a
# line wider than 0.39 um
SY_X = (XL - 1.6, XL - 0.8)
SX_X = (XL - 0.47, XL + 0.33)
wire("m1", "sy", SY_X[0], row_y(5) - 1.0, XL - 0.13, row_y(5))
cuts("sy", SY_X[0], row_y(5) - 1.0, SY_X[1], row_y(5))
riser("sy", SY_X[0], row_y(5) - 1.0, SY_X[1], D["sy"].y2)
D["sy"].riser(*SY_X)
wire("m1", "sx", SX_X[0], heads[6][0][1], SX_X[1], row_y(6) + 1.75)
cuts("sx", SX_X[0], row_y(6) + 0.4, SX_X[1], row_y(6) + 1.75)
riser("sx", SX_X[0], row_y(6) + 0.4, SX_X[1], D["sx"].y2)
D["sx"].riser(*SX_X)

# sm from xrs_lo's right head along the free end of its row to xrs_hi's
SM_X = (XL + RS_HI + 0.8, XL + RS_HI + 1.6)
wire("m1", "sm", heads[5][1][0], row_y(5) + 0.02, SM_X[1], row_y(5) + 0.98)
wire("m1", "sm", heads[6][1][0], row_y(6) + 0.02, SM_X[1], row_y(6) + 0.98)
wire("m1", "sm", SM_X[0], row_y(5) + 0.02, SM_X[1], row_y(6) + 0.98)
cuts("sm", SM_X[0], row_y(5) + 0.6, SM_X[1], row_y(6) + 0.4)
riser("sm", SM_X[0], row_y(5) + 0.6, SM_X[1], D["sm"].y2)
D["sm"].riser(*SM_X)

# feed row: d xrsense ds, g xr2 vf, vf xr1b vt, vt xr1a vgr
FEED = [("xrsense", XL + 3.0, 76.3), ("xr2", XL + 81.3, 19.0), ("xr1b", XL + 102.3, 19.2),
        ("xr1a", XL + 123.5, 3.39)]
feed = {name: resistor(x, length, row_y(8)) for name, x, length in FEED}
join("vf", feed["xr2"][1], feed["xr1b"][0])
join("vt", feed["xr1b"][1], feed["xr1a"][0])
FEED_PINS = [("d", feed["xrsense"][0]), ("ds", feed["xrsense"][1]), ("g", feed["xr2"][0]),
             ("vf", (feed["xr2"][1][0], 0, feed["xr1b"][0][2])), ("vt", (feed["xr1b"][1][0], 0, feed["xr1a"][0][2])),
             ("vgr", feed["xr1a"][1])]
vt_field = None
for net, head in FEED_PINS:
    c = (head[0] + head[2]) / 2
    y = row_y(8)
    wire("m1", net, c - 0.4, y + 0.3, c + 0.4, y + 1.75)
    cuts(net, c - 0.4, y + 0.4, c + 0.4, y + 1.75)
    if net == "vt":
        vt_field = (c - 0.4, c + 0.4)
        continue
    riser(net, c - 0.4, y + 0.4, c + 0.4, D[net].y2)
    D[net].riser(c - 0.4, c + 0.4)


# SMALL NMOS ROW
# followers A B B A (xsense_d, xsense_rd) between two dummies, then xncas and xrs_sw,
# under a tie strip
follower = Mos(layout, "nmos", 5.2, 4.0, 1)
diode = Mos(layout, "nmos", 4.0, 4.0, 1)
TIE_MISC = Y_MISC + 6.7
x = X_ROW
dummy(follower, x, Y_MISC, "vss", TIE_MISC + 0.5)
x += follower.width + GAP
for role in "ABBA":
    if role == "A":
        bands = piece(follower, x, Y_MISC, "sx", "vdd", "ds")
        pad_riser("sx", bands, "low", x + 0.4, x + 1.2, D["sx"].y1)
        D["sx"].riser(x + 0.4, x + 1.2)
        pad_riser("vdd", bands, "high", x + 3.4, x + 4.2, C["vdd"].y2)
        C["vdd"].riser(x + 3.4, x + 4.2)
        gate_stub("ds", follower, x, Y_MISC, D["ds"], offset=1.8)
    else:
        bands = piece(follower, x, Y_MISC, "sy", "pb", "vrd")
        pad_riser("sy", bands, "low", x + 0.4, x + 1.2, D["sy"].y1)
        D["sy"].riser(x + 0.4, x + 1.2)
        pad_riser("pb", bands, "high", x + 3.4, x + 4.2, C["pb"].y2)
        C["pb"].riser(x + 3.4, x + 4.2)
        gate_stub("vrd", follower, x, Y_MISC, D["vrd"], offset=1.8)
    x += follower.width + GAP
dummy(follower, x, Y_MISC, "vss", TIE_MISC + 0.5)
x += follower.width + GAP

# xncas, diode: drain strip onto its own upper gate strap
bands = piece(diode, x, Y_MISC, "vss", "ncas", "ncas")
c = x + diode.strip_x(1)
wire("m1", "ncas", c - 0.15, Y_MISC + diode.fw - 0.1, c + 0.15, Y_MISC + diode.fw + 0.5)
pad_riser("vss", bands, "low", x + 0.4, x + 1.2, TIE_MISC + 0.7)
cut("m2", "vss", x + 0.4, TIE_MISC + 0.1, x + 1.2, TIE_MISC + 0.7)
pad_riser("ncas", bands, "high", x + 3.4, x + 4.2, C["ncas"].y2)
C["ncas"].riser(x + 3.4, x + 4.2)
x += diode.width + GAP

# xrs_sw, pads carried right to make room for two risers
switch = Mos(layout, "nmos", 4.0, 0.13, 2)
bands = piece(switch, x, Y_MISC, "sy", "sm", "rng")
for band, net in (("low", "sy"), ("high", "sm")):
    wire("m2", net, x + switch.width, bands[band][0], x + 4.0, bands[band][1])
pad_riser("sy", bands, "low", x + 1.6, x + 2.4, D["sy"].y1)
D["sy"].riser(x + 1.6, x + 2.4)
pad_riser("sm", bands, "high", x + 3.0, x + 3.8, D["sm"].y1)
D["sm"].riser(x + 3.0, x + 3.8)
gate_stub("rng", switch, x, Y_MISC, D["rng"], offset=0.3, width=0.6)

# tie strip and its vss line to the right spine
place(top, pcell(layout, "ptap1", w="%gu" % (X_INV - 1.2 - (X_ROW - 0.5)), l="0.8u"), X_ROW - 0.5, TIE_MISC)
cut("m1", "vss", X_ROW - 0.2, TIE_MISC + 0.1, X_INV - 1.5, TIE_MISC + 0.7)
wire("m1", "vss", X_INV - 1.5, TIE_MISC + 0.1, X_INV - 0.3, TIE_MISC + 0.7)
wire("m2", "vss", X_ROW - 0.2, TIE_MISC + 0.1, VSS_RIGHT[1], TIE_MISC + 0.7)


# PMOS ROW
# D | xload xcopy xcopy xload | xload_c xcopy_c xcopy_c xload_c | D | xpbias xpcas | D,
# one n-well, the sources of the vdd devices on one Metal2 band
bottom = Mos(layout, "pmos", 8.0, 2.0, 2)
casc = Mos(layout, "pmos", 8.0, 0.5, 4)
bias = Mos(layout, "pmos", 8.0, 1.0, 5)
single = Mos(layout, "pmos", 8.0, 1.0, 1)
NTAP_P = Y_P + 9.2
RAIL_P = (NTAP_P + 0.1, NTAP_P + 0.9)
x = X_ROW
dummy(Mos(layout, "pmos", 8.0, 2.0, 1), x, Y_P, "vdd", NTAP_P + 0.5)
x += 2.68 + GAP
group = x
for role in "LCCL":
    bands = piece(bottom, x, Y_P, "vdd", "pbx" if role == "L" else "px", "pb")
    net = "pbx" if role == "L" else "px"
    pad_riser(net, bands, "high", x + 3.0, x + 3.8, C[net].y1)
    C[net].riser(x + 3.0, x + 3.8)
    if role == "L":
        pad_riser("vdd", bands, "low", x + 0.4, x + 1.2, RAIL_P[1])
        cut("m2", "vdd", x + 0.4, RAIL_P[0], x + 1.2, RAIL_P[1])
    gate_stub("pb", bottom, x, Y_P, C["pb"], offset=1.6)
    x += bottom.width + GAP
low = bands["low"]
wire("m2", "vdd", group, low[0], x - GAP, low[1])
for role in ("Lc", "Cc", "Cc", "Lc"):
    source = "pbx" if role == "Lc" else "px"
    drain = "pb" if role == "Lc" else "vt"
    bands = piece(casc, x, Y_P, source, drain, "pb")
    pad_riser(source, bands, "low", x + 0.3, x + 1.1, C[source].y1)
    C[source].riser(x + 0.3, x + 1.1)
    if role == "Lc":
        pad_riser("pb", bands, "high", x + 2.4, x + 3.2, C["pb"].y1)
        C["pb"].riser(x + 2.4, x + 3.2)
    else:
        pad_riser("vt", bands, "high", x + 2.4, x + 3.2, B["vt"].y2)
        B["vt"].riser(x + 2.4, x + 3.2)
    gate_stub("pb", casc, x, Y_P, C["pb"], offset=1.3, width=0.7)
    x += casc.width + GAP
group_end = x - GAP
for y1, y2 in ((Y_P - 0.5, Y_P - 0.24), (Y_P + 8.24, Y_P + 8.5)):
    wire("m1", "pb", group + 0.34, y1, group_end + 0.45, y2)
dummy(Mos(layout, "pmos", 8.0, 0.5, 1), x, Y_P, "vdd", NTAP_P + 0.5)
x += 1.18 + GAP

# xpbias and xpcas
group = x
bands = piece(bias, x, Y_P, "vdd", "nb", "vp")
pad_riser("vdd", bands, "low", x + 0.4, x + 1.2, RAIL_P[1])
cut("m2", "vdd", x + 0.4, RAIL_P[0], x + 1.2, RAIL_P[1])
pad_riser("nb", bands, "high", x + 3.0, x + 3.8, B["nb"].y2)
B["nb"].riser(x + 3.0, x + 3.8)
gate_stub("vp", bias, x, Y_P, C["vp"], offset=1.6)
x += bias.width + GAP
bands = piece(single, x, Y_P, "vdd", "ncas", "vp")
cut("m2", "ncas", x + 0.45, bands["high"][0], x + 1.25, bands["high"][1])
riser("ncas", x + 0.45, C["ncas"].y1, x + 1.25, B["ncas"].y2)
C["ncas"].riser(x + 0.45, x + 1.25)
B["ncas"].riser(x + 0.45, x + 1.25)
wire("m2", "vdd", group, bands["low"][0], x + single.width, bands["low"][1])
for y1, y2 in ((Y_P - 0.5, Y_P - 0.24), (Y_P + 8.24, Y_P + 8.5)):
    wire("m1", "vp", group + 0.34, y1, x + single.width + 0.45, y2)
x += single.width + GAP
dummy(single, x, Y_P, "vdd", NTAP_P + 0.5)


# INVERTER
# xinv_p in the PMOS well, xinv_n below it beside the end of the tie strip, gates on one
# Metal1 column that takes rng from its track, drains on Metal3 up to the rngb track
JOG = 0.8
p_strips, p_bar = small("pmos", 2.0, X_INV, Y_P, True)
n_strips, n_bar = small("nmos", 1.0, X_INV, Y_MISC, False)
wire("m1", "rng", X_INV + 0.2, n_bar[1], X_INV + 0.7, p_bar[3])
C["rng"].gate(X_INV + 0.2, X_INV + 0.7)
c = strip_stack("rngb", p_strips[1])
strip_stack("rngb", n_strips[1])
riser("rngb", c - 0.25, Y_MISC, c + 0.25, B["rngb"].y2)
B["rngb"].riser(c - 0.4, c + 0.4)
wire("m1", "vdd", X_INV - 0.6, Y_P + 2.0 - JOG, X_INV + 0.3, Y_P + 2.0)
wire("m1", "vdd", X_INV - 0.6, Y_P + 2.0 - JOG, X_INV - 0.3, NTAP_P + 0.5)
wire("m1", "vss", X_INV - 0.6, Y_MISC, X_INV + 0.3, Y_MISC + JOG)
wire("m1", "vss", X_INV - 0.6, Y_MISC, X_INV - 0.3, TIE_MISC + 0.7)

# well, tie and vdd rail
WELL_END = X_INV + 2.5
place(top, pcell(layout, "ntap1", w="%gu" % (WELL_END - 0.8 - (X_ROW - 0.5)), l="1u"), X_ROW - 0.5, NTAP_P)
rect(top, "nwell", X_ROW - 1.0, Y_P - 0.8, WELL_END, NTAP_P + 1.4)
cut("m1", "vdd", X_ROW - 0.2, RAIL_P[0], WELL_END - 1.2, RAIL_P[1])
wire("m2", "vdd", X_ROW - 0.2, RAIL_P[0], VDD_SPINE[1], RAIL_P[1])


# CASCODE ROW
# xlev_all_c | A B C D D C B A | xlev_c, xlev_sw, with A xnbias_c, B xtail_dc,
# C xtail_rdc and D xsink_c; sources up to channel A, drains down to channel B
CAS_ORDER = "ABCDDCBA"
CAS_NETS = {"A": ("nbx", "nb"), "B": ("tx", "sx"), "C": ("ty", "sy"), "D": ("tv", "vt")}
cas = Mos(layout, "nmos", 8.0, 1.0, 8)
lev_all_c = Mos(layout, "nmos", 7.65, 1.0, 4)
lev_c = Mos(layout, "nmos", 7.05, 1.0, 2)
x = X_ROW
row = [(lev_all_c, "la", "vt")] + [(cas,) + CAS_NETS[r] for r in CAS_ORDER] + [(lev_c, "lc", "vt")]
first = x
for device, source, drain in row:
    bands = piece(device, x, Y_CAS, source, drain, "ncas")
    s_off = 0.5
    d_off = device.width - 1.3 if device is not cas else 5.3
    pad_riser(source, bands, "low", x + s_off, x + s_off + 0.8, A[source].y1)
    A[source].riser(x + s_off, x + s_off + 0.8)
    pad_riser(drain, bands, "high", x + d_off, x + d_off + 0.8, B[drain].y2)
    B[drain].riser(x + d_off, x + d_off + 0.8)
    gate_stub("ncas", device, x, Y_CAS, B["ncas"], offset=min(2.0, device.width - 1.0), width=0.6)
    x += device.width + GAP
last = x - GAP
wire("m1", "ncas", first + 0.34, Y_CAS - 0.5, last + 0.45, Y_CAS - 0.24)
wire("m1", "ncas", first + lev_all_c.width + GAP + 0.34, Y_CAS + 8.24,
     first + lev_all_c.width + GAP + 8 * (cas.width + GAP) - GAP + 0.45, Y_CAS + 8.5)

# xlev_sw: strips carried up to Metal1 pads at each side, gate bar below
X_SW = x + 1.8
sw_strips, sw_bar = small("nmos", 2.0, X_SW, Y_CAS, True)
top_y = Y_CAS + 2.0
wire("m1", "lx", X_SW, Y_CAS, X_SW + 0.3, top_y + 1.1)
wire("m1", "lx", X_SW - 1.4, top_y + 0.3, X_SW + 0.3, top_y + 1.1)
wire("m1", "lc", X_SW + 0.51, Y_CAS, X_SW + 0.81, top_y + 1.1)
wire("m1", "lc", X_SW + 0.51, top_y + 0.3, X_SW + 2.2, top_y + 1.1)
for net, x1 in (("lx", X_SW - 1.4), ("lc", X_SW + 1.4)):
    cuts(net, x1, top_y + 0.3, x1 + 0.8, top_y + 1.1)
    riser(net, x1, top_y + 0.3, x1 + 0.8, A[net].y1)
    A[net].riser(x1, x1 + 0.8)
wire("m1", "rngb", sw_bar[0], B["rngb"].y1, sw_bar[2], sw_bar[3])
B["rngb"].gate(sw_bar[0], sw_bar[2])

# tie strip and its vss line
TIE_CAS = Y_CAS + 10.3
CAS_END = X_SW + 3.0
place(top, pcell(layout, "ptap1", w="%gu" % (CAS_END - (X_ROW - 0.5)), l="0.8u"), X_ROW - 0.5, TIE_CAS)
cut("m1", "vss", X_ROW - 0.2, TIE_CAS + 0.1, CAS_END - 0.3, TIE_CAS + 0.7)
wire("m2", "vss", X_ROW - 0.2, TIE_CAS + 0.1, VSS_RIGHT[1], TIE_CAS + 0.7)


# THRESHOLD TERM
# xrvt1 to xrvt13 snake through a second field of 15 rows over the cascode row, vt in at
# the lower left from channel B, vss out at the upper right to the spine, with a dummy row
# at each end. Only the Metal3 risers to channel A cross it.
RT = 128.2
XT = X_ROW + 1.0               # left end of the bodies
VT_UP = (X_ROW - 2.4, X_ROW - 1.6)


def term_y(k):
    return 86.0 + 2.0 * k


def to_spine(net, head, y):
    wire("m1", net, head[0], y + 0.2, VSS_RIGHT[0] + 0.8, y + 0.8)
    cuts(net, VSS_RIGHT[0], y + 0.2, VSS_RIGHT[0] + 0.8, y + 0.8)


term = {}
for k in range(15):
    term[k] = resistor(XT, RT, term_y(k))
for k in (0, 14):
    left, right = term[k]
    y = term_y(k)
    wire("m1", "vss", left[0], y + 0.3, right[2], y + 0.7)
    to_spine("vss", right, y)
for k in range(1, 13):
    side = 1 if k % 2 else 0
    join("rt%d" % k, term[k][side], term[k + 1][side])
to_spine("vss", term[13][1], term_y(13))

y = term_y(1)
wire("m1", "vt", VT_UP[0], y + 0.1, term[1][0][2], y + 0.9)
cuts("vt", VT_UP[0], y + 0.1, VT_UP[1], y + 0.9)
riser("vt", VT_UP[0], B["vt"].y1, VT_UP[1], y + 0.9)
B["vt"].riser(*VT_UP)


# L = 4 UM ROW
# xlev_all | A B C D D C B A | xlev over the whole width: A xnbias, B xtail_d, C xtail_rd,
# D xsink. The level sinks close the row in place of dummies. Sources on one vss band,
# drains down to channel A, away from the port corridor.
BIG_NETS = {"A": "nbx", "B": "tx", "C": "ty", "D": "tv"}
big = Mos(layout, "nmos", 8.0, 4.0, 8)
lev_all = Mos(layout, "nmos", 7.65, 4.0, 4)
lev = Mos(layout, "nmos", 7.05, 4.0, 2)
row = [(lev_all, "la")] + [(big, BIG_NETS[r]) for r in CAS_ORDER] + [(lev, "lx")]
OFFSETS = {0: 7.0, 4: 11.5, 5: 3.0, 6: 3.0, 7: 3.0, 8: 8.0, 9: 3.0}
x = 1.0
first = x
for k, (device, drain) in enumerate(row):
    bands = piece(device, x, Y_BIG, "vss", drain, "nb")
    off = OFFSETS.get(k, 1.0)
    pad_riser(drain, bands, "high", x + off, x + off + 0.8, A[drain].y1)
    A[drain].riser(x + off, x + off + 0.8)
    gate_stub("nb", device, x, Y_BIG, A["nb"], offset=off + 2.0, width=0.6)
    x += device.width + GAP
last = x - GAP
wire("m1", "nb", first + 0.34, Y_BIG - 0.5, last + 0.45, Y_BIG - 0.24)
wire("m1", "nb", first + lev_all.width + GAP + 0.34, Y_BIG + 8.24,
     first + lev_all.width + GAP + 8 * (big.width + GAP) - GAP + 0.45, Y_BIG + 8.5)
BAND = (Y_BIG + 0.4, Y_BIG + 2.9)
wire("m2", "vss", first - 0.05, BAND[0], last + 0.05, BAND[1])
WIDTH = last + 1.4

# top tie and vss rail
TIE_TOP = Y_BIG + 10.3
place(top, pcell(layout, "ptap1", w="%gu" % (WIDTH - 1.0), l="0.8u"), 0.5, TIE_TOP)
cut("m1", "vss", 0.8, TIE_TOP + 0.1, WIDTH - 0.8, TIE_TOP + 0.7)
HEIGHT = TIE_TOP + 2.0


# SPINES AND PINS
# vss at both sides, tied to every rail it crosses; vdd down the right edge to the PMOS
# rail and the followers' track; the other ports down the corridor to their tracks
riser("vss", VSS_LEFT[0], C1_EDGE - 4.6, VSS_LEFT[1], HEIGHT)
riser("vss", VSS_RIGHT[0], BOTTOM[0], VSS_RIGHT[1], HEIGHT)
for x1, x2 in (VSS_LEFT, VSS_RIGHT):
    cut("m2", "vss", x1, BAND[0], x2, BAND[1])
    cut("m2", "vss", x1, TIE_TOP + 0.1, x2, TIE_TOP + 0.7)
for y in (BOTTOM[0], TIE_MISC + 0.1, TIE_CAS + 0.1):
    cut("m2", "vss", VSS_RIGHT[0], y, VSS_RIGHT[1], y + (0.8 if y == BOTTOM[0] else 0.6))
riser("vdd", VDD_SPINE[0], C["vdd"].y1, VDD_SPINE[1], HEIGHT)
cut("m2", "vdd", VDD_SPINE[0], RAIL_P[0], VDD_SPINE[1], RAIL_P[1])
C["vdd"].riser(*VDD_SPINE)

riser("vt", vt_field[0], row_y(8) + 0.4, vt_field[1], B["vt"].y2)
B["vt"].riser(*vt_field)
SX_UP, SY_UP, NB_DOWN = (293.5, 294.3), (295.5, 296.3), (285.0, 285.8)
for net, span in (("sx", SX_UP), ("sy", SY_UP)):
    riser(net, span[0], D[net].y1, span[1], B[net].y2)
    D[net].riser(*span)
    B[net].riser(*span)
riser("nb", NB_DOWN[0], B["nb"].y1, NB_DOWN[1], A["nb"].y2)
B["nb"].riser(*NB_DOWN)
A["nb"].riser(*NB_DOWN)

SPINE_TRACKS = {"vf": [D["vf"]], "d": [D["d"]], "g": [D["g"]], "vgr": [D["vgr"]], "vrd": [D["vrd"]],
                "rng": [D["rng"], C["rng"]], "vp": [C["vp"]]}
for net, x1 in SPINES.items():
    tracks = SPINE_TRACKS[net]
    riser(net, x1, min(t.y1 for t in tracks), x1 + SPINE_W, HEIGHT)
    for t in tracks:
        t.riser(x1, x1 + SPINE_W)

for channel_tracks in (A, B, C, D):
    for t in channel_tracks.values():
        t.draw()

PINS = {"vss": VSS_LEFT, "vdd": VDD_SPINE}
PINS.update({net: (x1, x1 + SPINE_W) for net, x1 in SPINES.items()})
for name, (x1, x2) in PINS.items():
    label(top, "m3", name, (x1 + x2) / 2, HEIGHT - 0.5)


# SPACING CHECK OF THE ROUTING
def gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    if dx > 0 and dy > 0:
        return (dx * dx + dy * dy) ** 0.5
    return max(dx, dy)


def space(metal, a, b):
    width, wide_space = WIDE[metal]
    wide = max(min(c[2] - c[0], c[3] - c[1]) for c in (a, b)) > width + 1e-6
    run = max(min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1]))
    return wide_space if wide and run > 1.0 + 1e-6 else SPACE[metal]


problems = 0
for metal, shapes in drawn.items():
    shapes.sort()
    for i, a in enumerate(shapes):
        for b in shapes[i + 1:]:
            if b[0] > a[2] + 1.0:
                break
            if a[4] != b[4] and gap(a, b) < space(metal, a, b) - 1e-6:
                problems += 1
                if problems <= 40:
                    print("conflict %s %s %s %s" % (metal, a[4], b[4], [round(v, 3) for v in a[:4] + b[:4]]))
print("routing conflicts %d" % problems)

box = top.dbbox()
print("size %.2f %.2f" % (box.width(), box.height()))
for name in ("vdd", "vss", "rng", "vp", "vrd", "d", "vgr", "vf", "g"):
    x1, x2 = PINS[name]
    print("port %s %.2f %.2f %.2f" % (name, (x1 + x2) / 2, HEIGHT, x2 - x1))
layout.write(OUT)

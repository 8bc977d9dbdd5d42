import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CONT, CONT_SPACE, VIA, Mos, fill, label, new_layout, pcell, place, rect, stack, via  # noqa: E402

import pya  # noqa: E402

OUT = globals().get("out", "build/gds/caurb_scale.gds")
layout, top = new_layout("caurb_scale")
TOP_METAL = {"topvia1": (125, 0), "topmetal1": (126, 0)}
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21}
drawn = {"m1": [], "m2": [], "m3": []}


# NET-TAGGED DRAWING
# Every routing shape is kept with its net, as in layout/feed.py, and the script stops
# before writing if shapes of two nets come closer than the metal's spacing.
def wire(metal, net, x1, y1, x2, y2):
    rect(top, metal, x1, y1, x2, y2)
    drawn[metal].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))


def cut(lower, net, x1, y1, x2, y2):
    upper = {"m1": "m2", "m2": "m3"}[lower]
    via(top, lower, x1, y1, x2, y2)
    for metal in (lower, upper):
        drawn[metal].append((x1, y1, x2, y2, net))


def cuts(net, x1, y1, x2, y2):
    cut("m1", net, x1, y1, x2, y2)
    cut("m2", net, x1, y1, x2, y2)


def top_rect(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*TOP_METAL[name])).insert(pya.DBox(x1, y1, x2, y2))


def mos(device, x, y, source, drain, gate, pads=True):
    # Mos.draw with its Metal1 and Metal2 kept by net; returns the low and high bands
    device.draw(top, x, y, source_pad=pads, drain_pad=pads)
    for j in range(device.ng + 1):
        c = x + device.strip_x(j)
        drawn["m1"].append((c - 0.15, y, c + 0.15, y + device.fw, drain if j % 2 else source))
    gx1, gx2 = device.gate_x()
    for y1, y2 in ((y - 0.5, y - 0.24), (y + device.fw + 0.24, y + device.fw + 0.5)):
        drawn["m1"].append((x + 0.34, y1, x + gx2, y2, gate))
    drawn["m1"].append((x + gx1, y - 0.5, x + gx2, y + device.fw + 0.5, gate))
    low, high = device.bands()
    low, high = (y + low[0], y + low[1]), (y + high[0], y + high[1])
    if pads:
        drawn["m2"].append((x - 0.05, low[0], x + device.width + 0.05, low[1], source))
        drawn["m2"].append((x - 0.05, high[0], x + device.width + 0.05, high[1], drain))
    return low, high


def dummy(device, x, y, net):
    # gate, source and drain shorted on Metal1 and onto the source band's Metal2
    low, _ = mos(device, x, y, net, net, net, pads=False)
    wire("m1", net, x, y - 0.5, x + device.width + 0.45, y + device.fw + 0.5)
    cut("m1", net, x, low[0], x + device.width, low[1])


def small(kind, finger_w, x, y, bar_below, left, right, gate):
    # One 0.13 um finger with a 0.5 um gate bar at one end. Mos draws the bar only as
    # wide as the gate, too narrow for a contact.
    place(top, pcell(layout, kind, w="%gu" % finger_w, l="0.13u", ng=1), x, y)
    strips = []
    for j, net in enumerate((left, right)):
        strips.append((x + 0.51 * j, y, x + 0.3 + 0.51 * j, y + finger_w))
        wire("m1", net, *strips[-1])
    y1 = y - 0.56 if bar_below else y + finger_w + 0.18
    rect(top, "gatpoly", x + 0.2, y1, x + 0.7, y1 + 0.38)
    rect(top, "cont", x + 0.37, y1 + 0.11, x + 0.53, y1 + 0.27)
    wire("m1", gate, x + 0.2, y1 + 0.06, x + 0.7, y1 + 0.32)
    return strips


def strip_stack(net, box):
    # Via1 and Via2 along a 0.3 um strip under a Metal3 riser
    x1, y1, x2, y2 = box
    c = (x1 + x2) / 2
    wire("m2", net, c - 0.15, y1, c + 0.15, y2)
    fill(top, "via1", c - 0.095, y1 + 0.1, c + 0.095, y2 - 0.1, VIA, 0.29)
    fill(top, "via2", c - 0.095, y1 + 0.1, c + 0.095, y2 - 0.1, VIA, 0.29)


def diode_finger(length, x, y, source, drain):
    # 0.62 um finger, gate contacted above the channel and strapped to the right strip
    w = 0.62
    place(top, pcell(layout, "nmos", w="%gu" % w, l="%gu" % length, ng=1), x, y)
    x1, x2 = x + 0.34, x + 0.34 + length
    rect(top, "gatpoly", x1, y + w + 0.18, x2, y + w + 0.56)
    fill(top, "cont", x1 + 0.07, y + w + 0.29, x2 - 0.07, y + w + 0.45, CONT, CONT_SPACE)
    right = x + length + 0.38
    wire("m1", source, x, y, x + 0.3, y + w)
    wire("m1", drain, right, y, right + 0.3, y + w + 0.5)
    wire("m1", drain, x1, y + w + 0.24, right + 0.3, y + w + 0.5)
    return (x, x + 0.3), (right, right + 0.3), y + w + 0.5


# FLOORPLAN (um)
# From the bottom: the th pins and the steering switches, the PMOS cell array in its
# n-well, the NMOS row (mirror and cascodes) with its tracks, then the 5 pF capacitor
# with the level resistors, the cascode bias diodes and xpd right of it. vdd and vss are
# Metal3 trunks at the left and right edges over the full height. vdd, vp2, vp and vss
# are pinned on the top edge, th0 to th14 on the bottom edge.
W, H = 88.5, 96.0
VDD_X = (0.5, 4.5)
VSS_X = (W - 4.0, W)
VP_X = (81.8, 83.3)
VP2_X = (62.0, 63.4)

TAP_Y = 0.9                    # ptap row under the switches
VSS_LINE = (1.0, 1.6)
ND_TRACK = (2.4, 3.0)
ON_Y, OFF_Y = 3.8, 7.6         # xon and xoff Activ bottoms
JOG = (6.45, 6.95)             # th from the joined gates to its riser
OFF_TRACK = (9.2, 9.8)         # vss for the dumped cells
ROW_Y = (10.6, 16.2)
NTAP_Y = 21.4
WELL = (5.2, 7.29, 80.9, 22.7)

PTAP_Y = 23.6                  # ptap row under the NMOS row
ND_LINE = (25.0, 25.6)
N_Y = 26.5
T_NE, T_NC, T_VB = (32.6, 33.2), (33.6, 34.2), (34.6, 35.2)
CAP_Y = 36.0


# CELL ARRAY
# Two rows of 20 cells between end dummies. Row 0, column j and row 1, column 19 - j form
# a pair about the array's centre, and each pair holds two fixed cells, two steered cells
# of adjacent codes, or xt14 and xb, so every even code switches whole pairs. The steered
# pairs are spread over the row.
CELL_PITCH = 3.4
ARRAY_X = 6.0
STEERED = {4: ("xt0", "xt1"), 14: ("xt3", "xt2"), 1: ("xt4", "xt5"), 17: ("xt7", "xt6"),
           6: ("xt8", "xt9"), 12: ("xt11", "xt10"), 19: ("xt12", "xt13"), 9: ("xt14", "xb")}
LANE = ((0.0, 0.6), (2.0, 2.6))        # drain riser of the row 0 and row 1 cell of a column

names = [[None] * 20, [None] * 20]
fixed = iter("xc%d" % k for k in range(24))
for j in range(20):
    pair = STEERED.get(j) or (next(fixed), next(fixed))
    names[0][j], names[1][19 - j] = pair


def drain_net(name):
    if name.startswith("xc"):
        return "nd"
    return "vb" if name == "xb" else "c" + name[2:]


cell = Mos(layout, "pmos", 4.2, 2.0, 1)
cell_x = [ARRAY_X + CELL_PITCH * p for p in range(22)]
pads = {}
for row, y in enumerate(ROW_Y):
    for p, x in enumerate(cell_x):
        if p in (0, 21):
            dummy(cell, x, y, "vdd")
            continue
        name = names[row][p - 1]
        low, high = mos(cell, x, y, "vdd", drain_net(name), "vp")
        lane = LANE[row]
        cut("m2", drain_net(name), x + lane[0], high[0], x + lane[1], high[1])
        pads[name] = (x + lane[0], x + lane[1], high)
    wire("m2", "vdd", VDD_X[0], low[0], cell_x[21] + cell.width + 0.05, low[1])
    cut("m2", "vdd", VDD_X[0], low[0], VDD_X[1], low[1])

# gates on vp, row 0's upper straps and row 1's lower ones joined by one Metal1 strip
GATE_STRIP = (ROW_Y[0] + cell.fw + 0.24, ROW_Y[1] - 0.24)
wire("m1", "vp", cell_x[1] + 0.34, GATE_STRIP[0], cell_x[20] + cell.gate_x()[1], GATE_STRIP[1])
for x in cell_x[1:21]:
    cut("m1", "vp", x + 0.4, GATE_STRIP[0], x + 2.8, GATE_STRIP[1])
wire("m2", "vp", cell_x[1] + 0.34, GATE_STRIP[0], VP_X[1], GATE_STRIP[1])
cut("m2", "vp", VP_X[0], GATE_STRIP[0], VP_X[1], GATE_STRIP[1])

# n-well and its tie, which goes left to the vdd trunk
rect(top, "nwell", *WELL)
place(top, pcell(layout, "ntap1", w="74u", l="1u"), ARRAY_X, NTAP_Y)
cut("m1", "vdd", ARRAY_X + 0.3, NTAP_Y + 0.1, ARRAY_X + 73.7, NTAP_Y + 0.9)
wire("m2", "vdd", VDD_X[0], NTAP_Y + 0.1, ARRAY_X + 0.3, NTAP_Y + 0.9)
cut("m2", "vdd", VDD_X[0], NTAP_Y + 0.1, VDD_X[1], NTAP_Y + 0.9)


# STEERING SWITCHES
# Each steered cell's switch pair sits under its own column, so that its drain riser drops
# straight onto the common source c_k. The pair is drawn on the left of the column for a
# row 0 cell and mirrored to the right for a row 1 cell, under that cell's riser. th_k
# leaves on Metal3 to the bottom edge.
th_lane = {}
for row in (0, 1):
    for j, name in enumerate(names[row]):
        x = cell_x[j + 1]
        lane = LANE[row]
        riser_x = (x + lane[0], x + lane[1])
        high = pads[name][2]
        net = drain_net(name)
        if net == "vb":
            wire("m3", net, riser_x[0], high[0], riser_x[1], T_VB[1])
            cut("m2", net, riser_x[0], T_VB[0], riser_x[1], T_VB[1])
            continue
        if net == "nd":
            wire("m3", net, riser_x[0], ND_TRACK[0], riser_x[1], high[1])
            cut("m2", net, riser_x[0], ND_TRACK[0], riser_x[1], ND_TRACK[1])
            continue
        k = int(name[2:])
        gate = "th%d" % k
        if row == 0:
            a, source_side, lane_th = 0.15, 0, (1.15, 1.65)
        else:
            a, source_side, lane_th = 1.64, 1, (0.9, 1.4)
        sides = [net, net]
        sides[1 - source_side] = "nd"
        on = small("nmos", 2.0, x + a, ON_Y, False, sides[0], sides[1], gate)
        sides[1 - source_side] = "vss"
        off = small("pmos", 1.0, x + a, OFF_Y, True, sides[0], sides[1], gate)
        strip_stack(net, on[source_side])
        strip_stack(net, off[source_side])
        wire("m3", net, riser_x[0], ON_Y, riser_x[1], high[1])
        # xon drain down to nd, xoff drain up to vss
        s1, _, s2, _ = on[1 - source_side]
        wire("m1", "nd", s1, ND_TRACK[0], s2, ON_Y)
        cut("m1", "nd", s1 - 0.1, ND_TRACK[0], s2 + 0.1, ND_TRACK[1])
        s1, _, s2, _ = off[1 - source_side]
        wire("m1", "vss", s1, OFF_Y + 1.0, s2, OFF_TRACK[1])
        cut("m1", "vss", s1 - 0.1, OFF_TRACK[0], s2 + 0.1, OFF_TRACK[1])
        # gates joined, then th across to its riser
        wire("m1", gate, x + a + 0.2, ON_Y + 2.24, x + a + 0.7, OFF_Y - 0.24)
        wire("m1", gate, min(x + a + 0.2, x + lane_th[0]), JOG[0], max(x + a + 0.7, x + lane_th[1]), JOG[1])
        cuts(gate, x + lane_th[0], JOG[0], x + lane_th[1], JOG[1])
        wire("m3", gate, x + lane_th[0], 0.0, x + lane_th[1], JOG[1])
        th_lane[gate] = (x + lane_th[0], x + lane_th[1])

# nd comes up through the left dummy column to the NMOS row
ND_X = (7.0, 7.8)
wire("m2", "nd", ND_X[0], ND_TRACK[0], cell_x[20] + LANE[1][1], ND_TRACK[1])
cut("m2", "nd", ND_X[0], ND_TRACK[0], ND_X[1], ND_TRACK[1])
wire("m3", "nd", ND_X[0], ND_TRACK[0], ND_X[1], ND_LINE[1])
cut("m2", "nd", ND_X[0], ND_LINE[0], ND_X[1], ND_LINE[1])

switch_x = min(x for x, _ in th_lane.values()) - 1.0
wire("m2", "vss", switch_x, OFF_TRACK[0], VSS_X[1], OFF_TRACK[1])
cut("m2", "vss", VSS_X[0], OFF_TRACK[0], VSS_X[1], OFF_TRACK[1])
place(top, pcell(layout, "ptap1", w="74u", l="0.8u"), ARRAY_X, TAP_Y)
cut("m1", "vss", ARRAY_X + 0.3, VSS_LINE[0], ARRAY_X + 73.7, VSS_LINE[1])
wire("m2", "vss", ARRAY_X + 0.3, VSS_LINE[0], VSS_X[1], VSS_LINE[1])
cut("m2", "vss", VSS_X[0], VSS_LINE[0], VSS_X[1], VSS_LINE[1])


# NMOS ROW
# The 1:1 mirror as two-finger units in the order D A B B A D (A xnd, B xnm, D a
# one-finger dummy on vss), all at 5 um fingers and l = 4 um. Then xnc, which lies under
# the vp2 pin, and xndc. The mirror's gates meet nd below the row, and its drains rise
# to the ne and nc tracks above it.
place(top, pcell(layout, "ptap1", w="74u", l="0.8u"), ARRAY_X, PTAP_Y)
cut("m1", "vss", ARRAY_X + 0.3, PTAP_Y + 0.1, ARRAY_X + 73.7, PTAP_Y + 0.7)
wire("m2", "vss", ARRAY_X + 0.3, PTAP_Y + 0.1, VSS_X[1], PTAP_Y + 0.7)
cut("m2", "vss", VSS_X[0], PTAP_Y + 0.1, VSS_X[1], PTAP_Y + 0.7)

end = Mos(layout, "nmos", 5.0, 4.0, 1)
half = Mos(layout, "nmos", 5.0, 4.0, 2)
mirror = []
x = 9.0
for role in "DABBAD":
    device = end if role == "D" else half
    mirror.append((role, device, x))
    x += device.width + 1.0
gx2 = half.gate_x()[1]
for role, device, x in mirror:
    if role == "D":
        dummy(device, x, N_Y, "vss")
        wire("m1", "vss", x, PTAP_Y + 0.1, x + 0.6, N_Y - 0.5)
        continue
    drain = "ne" if role == "A" else "nc"
    track = T_NE if role == "A" else T_NC
    low, high = mos(device, x, N_Y, "vss", drain, "nd")
    wire("m1", "nd", x + 0.4, ND_LINE[0], x + 2.4, N_Y - 0.24)
    cut("m1", "nd", x + 0.4, ND_LINE[0], x + 2.4, ND_LINE[1])
    riser = (x + 4.0, x + 5.0)
    cut("m2", drain, riser[0], high[0], riser[1], high[1])
    wire("m3", drain, riser[0], high[0], riser[1], track[1])
    cut("m2", drain, riser[0], track[0], riser[1], track[1])
first_x, last_x = mirror[1][2], mirror[-2][2]
for y1, y2 in ((N_Y - 0.5, N_Y - 0.24), (N_Y + half.fw + 0.24, N_Y + half.fw + 0.5)):
    wire("m1", "nd", first_x + 0.34, y1, last_x + gx2, y2)
wire("m2", "vss", mirror[0][2] - 0.05, low[0], mirror[-1][2] + end.width + 0.05, low[1])

# cascodes xnc (nc to vp2) and xndc (ne to nd), gates on vb
xnc = Mos(layout, "nmos", 5.0, 2.0, 4)
xndc = Mos(layout, "nmos", 5.0, 2.0, 4)
XNC_X = mirror[-1][2] + end.width + 1.0
XNDC_X = XNC_X + xnc.width + 1.0
low, high = mos(xnc, XNC_X, N_Y, "nc", "vp2", "vb")
cut("m2", "vp2", VP2_X[0], high[0], VP2_X[1], high[1])
NC_RISER = (XNC_X + 3.5, XNC_X + 4.5)
cut("m2", "nc", NC_RISER[0], low[0], NC_RISER[1], low[1])
wire("m3", "nc", NC_RISER[0], low[0], NC_RISER[1], T_NC[1])
cut("m2", "nc", NC_RISER[0], T_NC[0], NC_RISER[1], T_NC[1])
low, high = mos(xndc, XNDC_X, N_Y, "ne", "nd", "vb")
cut("m2", "ne", XNDC_X + 0.8, low[0], XNDC_X + 1.8, low[1])
wire("m3", "ne", XNDC_X + 0.8, low[0], XNDC_X + 1.8, T_NE[1])
cut("m2", "ne", XNDC_X + 0.8, T_NE[0], XNDC_X + 1.8, T_NE[1])
cut("m2", "nd", XNDC_X + 7.5, high[0], XNDC_X + 8.5, high[1])
wire("m3", "nd", XNDC_X + 7.5, ND_LINE[0], XNDC_X + 8.5, high[1])
cut("m2", "nd", XNDC_X + 7.5, ND_LINE[0], XNDC_X + 8.5, ND_LINE[1])
strap_y = (N_Y + xndc.fw + 0.24, N_Y + xndc.fw + 0.5)
wire("m1", "vb", XNC_X + 0.34, strap_y[0], XNDC_X + xndc.gate_x()[1], strap_y[1])
wire("m1", "vb", XNDC_X + 4.0, strap_y[0], XNDC_X + 5.0, T_VB[1])
cut("m1", "vb", XNDC_X + 4.0, T_VB[0], XNDC_X + 5.0, T_VB[1])

# tracks
wire("m2", "nd", ND_X[0], ND_LINE[0], XNDC_X + 8.5, ND_LINE[1])
wire("m2", "ne", mirror[1][2] + 4.0, T_NE[0], XNDC_X + 1.8, T_NE[1])
wire("m2", "nc", mirror[2][2] + 4.0, T_NC[0], NC_RISER[1], T_NC[1])


# VP2 CAPACITOR
# xcvp2's bottom plate (Metal5) is vdd and drops to the vdd trunk at its upper left
# corner. The top plate leaves through a TopMetal1 tab to a Metal5 island on the vp2
# trunk, as in layout/ref.py.
CAP = 58.0
place(top, pcell(layout, "cmim", w="%gu" % CAP, l="%gu" % CAP), 0.6, CAP_Y + 0.6)
PLATE_TOP = CAP_Y + CAP + 1.2
stack(top, "m3", "m5", VDD_X[0], PLATE_TOP - 4.0, VDD_X[1], PLATE_TOP - 0.7)
TAB_Y = (CAP_Y + 4.0, CAP_Y + 10.0)
top_rect("topmetal1", 58.0, TAB_Y[0], 64.6, TAB_Y[1])
rect(top, "m5", 59.8, TAB_Y[0] + 0.4, 64.1, TAB_Y[1] - 0.4)
for i in range(4):
    for j in range(5):
        x, y = 60.3 + 0.84 * i, TAB_Y[0] + 0.9 + 0.84 * j
        top_rect("topvia1", x, y, x + 0.42, y + 0.42)
stack(top, "m3", "m5", VP2_X[0], TAB_Y[0] + 1.0, VP2_X[1], TAB_Y[1] - 1.0)
wire("m3", "vp2", VP2_X[0], N_Y + 2.9, VP2_X[1], H)


# LEVEL RESISTORS
# xrl1 left of xrl0, side by side in one orientation, each with its upper head at the
# higher voltage as xrlev in the reference. A Metal2 jumper runs in the gap.
RES_L = 13.5
RES_Y = CAP_Y + 2.5
res = pcell(layout, "rppd", w="2u", l="%gu" % RES_L, b="0")
res_x = {0: 68.0, 1: 65.0}
nodes = ["vp2x", "vl1", "vp2"]
LOW_PAD = (RES_Y - 1.0, RES_Y - 0.4)
HIGH_PAD = (RES_Y + RES_L + 0.5, RES_Y + RES_L + 1.1)
for k, x in res_x.items():
    place(top, res, x, RES_Y)
    wire("m1", nodes[k], x + 0.02, RES_Y + RES_L + 0.13, x + 1.98, HIGH_PAD[1])
    wire("m1", nodes[k + 1], x + 0.02, LOW_PAD[0], x + 1.98, RES_Y - 0.13)
x, net = res_x[0], nodes[1]
cut("m1", net, x + 0.1, LOW_PAD[0], x + 0.9, LOW_PAD[1])
wire("m2", net, x - 0.8, LOW_PAD[0], x + 0.9, LOW_PAD[1])
wire("m2", net, x - 0.8, LOW_PAD[0], x - 0.2, HIGH_PAD[1])
wire("m2", net, x - 2.0, HIGH_PAD[0], x - 0.2, HIGH_PAD[1])
cut("m1", net, x - 2.0, HIGH_PAD[0], x - 1.1, HIGH_PAD[1])
x = res_x[1]
cut("m1", "vp2", x + 0.1, LOW_PAD[0], x + 0.9, LOW_PAD[1])
wire("m2", "vp2", VP2_X[0], LOW_PAD[0], x + 0.9, LOW_PAD[1])
cut("m2", "vp2", VP2_X[0], LOW_PAD[0], VP2_X[1], LOW_PAD[1])


# CASCODE BIAS DIODES
# xb2 (vbx to vss) left of xb1 (vb to vbx), right of the resistors, since the wider
# cascodes left no room for them in the NMOS row. vb drops to its track below, and xb2's
# source goes right to the vss trunk on Metal2.
XB_Y = RES_Y
XB2_X, XB1_X = 71.5, 77.0
XB_VSS = (XB_Y - 1.8, XB_Y - 1.2)
left, right, bar_top = diode_finger(4.0, XB2_X, XB_Y, "vss", "vbx")
wire("m1", "vss", left[0], XB_VSS[0], left[1], XB_Y)
cut("m1", "vss", left[0] - 0.1, XB_VSS[0], left[1] + 0.1, XB_VSS[1])
wire("m2", "vss", left[0] - 0.1, XB_VSS[0], VSS_X[1], XB_VSS[1])
cut("m2", "vss", VSS_X[0], XB_VSS[0], VSS_X[1], XB_VSS[1])
JUMP = (XB_Y - 0.7, XB_Y - 0.3)
wire("m1", "vbx", right[0], JUMP[0], right[1], XB_Y)
vbx_x = right[0]
left, right, bar_top = diode_finger(2.0, XB1_X, XB_Y, "vbx", "vb")
wire("m1", "vbx", left[0], JUMP[0], left[1], XB_Y)
wire("m1", "vbx", vbx_x, JUMP[0], left[1], JUMP[1])
wire("m1", "vb", XB1_X + 1.0, T_VB[0], XB1_X + 1.6, bar_top - 0.26)
cut("m1", "vb", XB1_X + 1.0, T_VB[0], XB1_X + 1.6, T_VB[1])
xb_x = pads["xb"][0]
wire("m2", "vb", xb_x, T_VB[0], XB1_X + 1.6, T_VB[1])


# XPD
# Ten 8 um fingers above the resistors, in a well of their own. The source takes vdd
# from the capacitor's bottom plate, and the drain goes down to xrl0's upper head.
xpd = Mos(layout, "pmos", 8.0, 1.0, 10)
XPD_X, XPD_Y = 66.0, RES_Y + RES_L + 4.5
low, high = mos(xpd, XPD_X, XPD_Y, "vdd", "vp2x", "vp2")
DROP_X = (54.5, 58.5)
stack(top, "m2", "m5", DROP_X[0], low[0], DROP_X[1], low[1])
wire("m2", "vdd", DROP_X[0], low[0], XPD_X, low[1])
drawn["m3"].append((DROP_X[0], low[0], DROP_X[1], low[1], "vdd"))
RISER = (res_x[0] + 0.2, res_x[0] + 1.0)
cut("m2", "vp2x", RISER[0], high[0], RISER[1], high[1])
wire("m3", "vp2x", RISER[0], HIGH_PAD[0], RISER[1], high[1])
cuts("vp2x", RISER[0], HIGH_PAD[0], RISER[1], HIGH_PAD[1])
GATE_LINE = (XPD_Y - 1.9, XPD_Y - 1.3)
wire("m1", "vp2", XPD_X + 0.4, GATE_LINE[0], XPD_X + 1.4, XPD_Y - 0.24)
cut("m1", "vp2", XPD_X + 0.4, GATE_LINE[0], XPD_X + 1.4, GATE_LINE[1])
wire("m2", "vp2", VP2_X[0], GATE_LINE[0], XPD_X + 1.4, GATE_LINE[1])
cut("m2", "vp2", VP2_X[0], GATE_LINE[0], VP2_X[1], GATE_LINE[1])
XPD_NTAP = XPD_Y + xpd.fw + 1.1
place(top, pcell(layout, "ntap1", w="%gu" % (xpd.width + 0.5), l="1u"), XPD_X - 0.5, XPD_NTAP)
wire("m1", "vdd", XPD_X - 1.0, low[0], XPD_X - 0.4, XPD_NTAP + 0.97)
wire("m1", "vdd", XPD_X - 1.0, XPD_NTAP + 0.03, XPD_X + 0.5, XPD_NTAP + 0.97)
cut("m1", "vdd", XPD_X - 1.0, low[0], XPD_X - 0.4, low[1])
rect(top, "nwell", XPD_X - 1.3, XPD_Y - 0.5, XPD_X + xpd.width + 1.2, XPD_NTAP + 1.3)


# TRUNKS AND PINS
wire("m3", "vdd", VDD_X[0], 0.0, VDD_X[1], H)
wire("m3", "vss", VSS_X[0], 0.0, VSS_X[1], H)
wire("m3", "vp", VP_X[0], GATE_STRIP[0], VP_X[1], H)

PINS = [("vdd", VDD_X), ("vp2", VP2_X), ("vp", VP_X), ("vss", VSS_X)]
for name, (x1, x2) in PINS:
    label(top, "m3", name, (x1 + x2) / 2, H - 0.5)
for name, (x1, x2) in th_lane.items():
    label(top, "m3", name, (x1 + x2) / 2, 0.5)


# SPACING CHECK
clashes = []
for metal, shapes in drawn.items():
    s = SPACE[metal] - 0.001
    for i, a in enumerate(shapes):
        for b in shapes[i + 1:]:
            if a[4] != b[4] and a[0] < b[2] + s and b[0] < a[2] + s and a[1] < b[3] + s and b[1] < a[3] + s:
                clashes.append("%s %s (%.2f %.2f %.2f %.2f) and %s (%.2f %.2f %.2f %.2f)"
                               % ((metal, a[4]) + a[:4] + (b[4],) + b[:4]))
if clashes:
    raise RuntimeError("nets too close:\n" + "\n".join(clashes))

box = top.dbbox()
print("size %.2f %.2f" % (box.width(), box.height()))
for name, (x1, x2) in PINS:
    print("port %s top %.2f %.2f" % (name, (x1 + x2) / 2, x2 - x1))
for k in range(15):
    x1, x2 = th_lane["th%d" % k]
    print("port th%d bottom %.3f %.2f" % (k, (x1 + x2) / 2, x2 - x1))
layout.write(OUT)

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CONT, CONT_SPACE, Mos, fill, label, new_layout, pcell, place, rect,  # noqa: E402
                  stack, via)

import pya  # noqa: E402

OUT = globals().get("out", "build/gds/caurb_ref.gds")
layout, top = new_layout("caurb_ref")
TOP_METAL = {"topvia1": (125, 0), "topmetal1": (126, 0)}


def top_rect(name, x1, y1, x2, y2):
    index = layout.layer(*TOP_METAL[name])
    top.shapes(index).insert(pya.DBox(x1, y1, x2, y2))


def finger(kind, w, l, x, y):
    # One-finger device with its gate contacted above the channel only, so that both
    # diffusion strips are free to leave downwards. Returns the strip centres and the
    # Metal1 box over the gate contact.
    place(top, pcell(layout, kind, w="%gu" % w, l="%gu" % l, ng=1), x, y)
    x1, x2 = x + 0.34, x + 0.34 + l
    rect(top, "gatpoly", x1, y + w + 0.18, x2, y + w + 0.56)
    fill(top, "cont", x1 + 0.07, y + w + 0.29, x2 - 0.07, y + w + 0.45, CONT, CONT_SPACE)
    rect(top, "m1", x1, y + w + 0.24, x2, y + w + 0.50)
    return x + 0.15, x + l + 0.53, (x1, y + w + 0.24, x2, y + w + 0.50)


def strip_pad(cx, y1, y2):
    rect(top, "m1", cx - 0.08, y1, cx + 0.08, y2 + 0.2)
    rect(top, "m1", cx - 0.25, y1, cx + 0.25, y2)


# BLOCK FRAME
W, H = 84.5, 100.5
VDD_X = (0.5, 4.5)             # vdd trunk at the left edge, from the top pin down to the MIM
VSS_X = (W - 4.0, W)           # vss trunk at the right edge
VP_X = (60.3, 62.3)            # vp trunk, from the MIM tab up to its pin
VREF_X = (11.5, 13.5)
IOTA_X = (41.5, 42.7)
VDD_LINE = (59.8, 60.6)        # Metal2 feed to the start-up, over the MIM's top edge
VSS_LINE = (61.1, 61.9)        # Metal2 tie of the divider dummies and xrref


# VP CAPACITOR
# xcvp's bottom plate (Metal5) is vdd and its top plate (TopMetal1) is vp. The top
# plate leaves through a TopMetal1 tab on the right to a Metal5 island, and both plates
# drop to Metal3 there, so Metal4, Metal5 and TopMetal1 are used only over the MIM and
# its two landings.
CAP = 58.0
place(top, pcell(layout, "cmim", w="%gu" % CAP, l="%gu" % CAP), 0.6, 0.6)
PLATE = CAP + 1.2
stack(top, "m3", "m5", VDD_X[0], PLATE - 4.0, VDD_X[1], PLATE - 0.7)
TAB_Y = (48.0, 54.0)
top_rect("topmetal1", 58.0, TAB_Y[0], 64.6, TAB_Y[1])
rect(top, "m5", 59.8, TAB_Y[0] + 0.4, 64.1, TAB_Y[1] - 0.4)
for i in range(4):
    for j in range(5):
        x, y = 60.3 + 0.84 * i, TAB_Y[0] + 0.6 + 0.84 * j + 0.3
        top_rect("topvia1", x, y, x + 0.42, y + 0.42)
stack(top, "m3", "m5", VP_X[0], TAB_Y[0] + 0.6, VP_X[1], TAB_Y[1] - 0.6)


# SUPPLY DIVIDER
# 24 units in one row, every unit drawn alike, joined head to head so that the current
# snakes through them, and a dummy unit at each end with both heads on vss
DIV_X0, DIV_PITCH, DIV_Y = 1.0, 2.0, 63.4
DIV_L = 19.0
unit = pcell(layout, "rppd", w="1u", l="%gu" % DIV_L, b="0")
div_x = [DIV_X0 + DIV_PITCH * k for k in range(26)]
for x in div_x:
    place(top, unit, x, DIV_Y)
LOW_HEAD = (DIV_Y - 0.43, DIV_Y - 0.13)
HIGH_HEAD = (DIV_Y + DIV_L + 0.13, DIV_Y + DIV_L + 0.43)
for k in range(1, 24):
    head = LOW_HEAD if k % 2 else HIGH_HEAD
    rect(top, "m1", div_x[k] + 0.02, head[0], div_x[k + 1] + 0.98, head[1])
for k in (0, 25):
    x = div_x[k]
    rect(top, "m1", x + 0.02, VSS_LINE[0], x + 0.98, HIGH_HEAD[1])
    via(top, "m1", x + 0.02, VSS_LINE[0], x + 0.98, VSS_LINE[1])
# xrd24 ends on the right dummy's head
rect(top, "m1", div_x[24] + 0.02, HIGH_HEAD[0], div_x[25] + 0.98, HIGH_HEAD[1])
# xrd1 to the vdd trunk
x = div_x[1]
rect(top, "m1", x + 0.02, HIGH_HEAD[0], x + 0.98, HIGH_HEAD[1] + 0.8)
stack(top, "m1", "m3", x + 0.02, HIGH_HEAD[1] + 0.1, x + 0.98, HIGH_HEAD[1] + 0.8)
# vref between xrd5 and xrd6
rect(top, "m1", div_x[5] + 0.02, LOW_HEAD[0] - 0.7, div_x[6] + 0.98, LOW_HEAD[1])
stack(top, "m1", "m3", VREF_X[0], LOW_HEAD[0] - 0.7, VREF_X[1], LOW_HEAD[0])
rect(top, "m3", VREF_X[0], LOW_HEAD[0] - 0.7, VREF_X[1], H)


# REFERENCE RESISTORS
# xrlev and xrref side by side in one orientation, each with its upper head at the
# higher voltage
RES_L = 13.5
res = pcell(layout, "rppd", w="2u", l="%gu" % RES_L, b="0")
RES_Y = 64.3
XRLEV, XRREF = 55.0, 58.0
for x in (XRLEV, XRREF):
    place(top, res, x, RES_Y)
RES_LOW = (RES_Y - 0.43, RES_Y - 0.13)
RES_HIGH = (RES_Y + RES_L + 0.13, RES_Y + RES_L + 0.43)
# xrlev: pd above, vp below
rect(top, "m1", XRLEV + 0.02, RES_HIGH[0], XRLEV + 1.98, RES_HIGH[1] + 0.7)
stack(top, "m1", "m3", XRLEV + 0.5, RES_HIGH[1] + 0.05, XRLEV + 1.5, RES_HIGH[1] + 0.7)
rect(top, "m1", XRLEV + 0.02, RES_LOW[0] - 0.7, XRLEV + 1.98, RES_LOW[1])
via(top, "m1", XRLEV + 0.2, RES_LOW[0] - 0.7, XRLEV + 1.8, RES_LOW[0] - 0.05)
rect(top, "m2", XRLEV + 0.2, RES_LOW[0] - 0.7, VP_X[1], RES_LOW[0] - 0.05)
via(top, "m2", VP_X[0], RES_LOW[0] - 0.7, VP_X[1], RES_LOW[0] - 0.05)
# xrref: vs above, vss below
rect(top, "m1", XRREF + 0.02, RES_HIGH[0], XRREF + 1.98, RES_HIGH[1] + 0.5)
rect(top, "m1", XRREF + 0.2, VSS_LINE[0], XRREF + 1.8, RES_LOW[1])
via(top, "m1", XRREF + 0.2, VSS_LINE[0], XRREF + 1.8, VSS_LINE[1])


# BETA MULTIPLIER PAIR
# xm2 in four pieces of two 2 um fingers round xm1 (B B A B B), so that the pair
# shares one centroid, with a two-finger dummy tied to vss at each end
N_Y = 79.5
N_X0, N_PITCH = 63.5, 2.4
pair = Mos(layout, "nmos", 2.0, 0.26, 2)
ORDER = "DBBABBD"
n_x = [N_X0 + N_PITCH * k for k in range(len(ORDER))]
low, high = pair.bands()
VS_TRACK = (N_Y - 1.5, N_Y - 0.9)
VP_TRACK = (N_Y + 3.0, N_Y + 3.6)
TAP_Y = N_Y - 3.0
place(top, pcell(layout, "ptap1", w="%gu" % (W - N_X0 + 0.4), l="0.8u"), N_X0 - 0.5, TAP_Y)
stack(top, "m1", "m3", VSS_X[0], TAP_Y + 0.1, VSS_X[1] - 0.2, TAP_Y + 0.7)
for x, role in zip(n_x, ORDER):
    if role == "D":
        pair.draw(top, x, N_Y, source_pad=False, drain_pad=False)
        rect(top, "m1", x - 0.15, N_Y - 0.5, x + pair.width + 0.45, N_Y + pair.fw + 0.5)
        rect(top, "m1", x - 0.15, TAP_Y + 0.1, x + 0.45, N_Y)
        continue
    pair.draw(top, x, N_Y)
    sx = (x + 0.4, x + 1.2)
    if role == "B":
        via(top, "m2", sx[0], N_Y + high[0], sx[1], N_Y + high[1])
        rect(top, "m3", sx[0], N_Y + high[0], sx[1], VP_TRACK[1])
        via(top, "m2", sx[0], VP_TRACK[0], sx[1], VP_TRACK[1])
        via(top, "m2", sx[0], N_Y + low[0], sx[1], N_Y + low[1])
        rect(top, "m3", sx[0], VS_TRACK[0], sx[1], N_Y + low[1])
        via(top, "m2", sx[0], VS_TRACK[0], sx[1], VS_TRACK[1])
    else:
        # xm1: drain strip onto its own gate strap, source down to the tie
        c = x + pair.strip_x(1)
        rect(top, "m1", c - 0.15, N_Y + pair.fw - 0.1, c + 0.15, N_Y + pair.fw + 0.5)
        via(top, "m2", sx[0], N_Y + low[0], sx[1], N_Y + low[1])
        rect(top, "m3", sx[0], TAP_Y + 0.1, sx[1], N_Y + low[1])
        stack(top, "m1", "m3", sx[0], TAP_Y + 0.1, sx[1], TAP_Y + 0.7)
        VN_X = (x + 0.5, x + 1.3)
gx2 = pair.gate_x()[1]
first, last = n_x[1], n_x[-2]
for y1, y2 in ((N_Y - 0.5, N_Y - 0.24), (N_Y + pair.fw + 0.24, N_Y + pair.fw + 0.5)):
    rect(top, "m1", first + 0.34, y1, last + gx2, y2)
rect(top, "m2", VP_X[0], VP_TRACK[0], n_x[-2] + 1.2, VP_TRACK[1])
via(top, "m2", VP_X[0], VP_TRACK[0], VP_X[1], VP_TRACK[1])
rect(top, "m2", XRREF + 0.2, VS_TRACK[0], n_x[-2] + 1.2, VS_TRACK[1])
via(top, "m1", XRREF + 0.2, VS_TRACK[0], XRREF + 1.8, VS_TRACK[1])
# vn up from the gate strap
VN_PAD = (N_Y + 4.0, N_Y + 4.6)
rect(top, "m1", VN_X[0], N_Y + pair.fw + 0.24, VN_X[1], VN_PAD[1])
stack(top, "m1", "m3", VN_X[0], VN_PAD[0], VN_X[1], VN_PAD[1])


# MIRROR ROW
# xp1 and xp2 in halves round the OTA tap, A B C B A, so that all three share one
# centroid, and a two-finger dummy tied to vdd at each end. Gates and sources are common.
P_Y = 89.0
P_GAP = 1.0
half = Mos(layout, "pmos", 8.0, 1.0, 10)
tap = Mos(layout, "pmos", 8.0, 1.0, 3)
end = Mos(layout, "pmos", 8.0, 1.0, 2)
ROW = [("dummy", end), ("xp1", half), ("xp2", half), ("xp3", tap), ("xp2", half),
       ("xp1", half), ("dummy", end)]
p_x, x = [], 5.5
for name, device in ROW:
    p_x.append(x)
    x += device.width + P_GAP
ROW_END = p_x[-1] + end.width + 0.45
plow, phigh = half.bands()
GATE_LINE = (P_Y - 1.5, P_Y - 0.9)
VN_TRACK = (P_Y - 2.7, P_Y - 2.1)
PD_TRACK = (P_Y - 3.9, P_Y - 3.3)
NTAP_Y = P_Y + half.fw + 1.4
# drain risers: xp1 down to vn, xp2 down to pd (the right one on to xrlev), xp3 up to iota
RISER = {1: (17.0, 18.0), 2: (31.0, 32.0), 3: IOTA_X, 4: (XRLEV + 0.5, XRLEV + 1.5), 5: VN_X}
for i, ((name, device), x) in enumerate(zip(ROW, p_x)):
    if name == "dummy":
        device.draw(top, x, P_Y, source_pad=False, drain_pad=False)
        rect(top, "m1", x - 0.15, P_Y - 0.5, x + device.width + 0.45, P_Y + device.fw + 0.5)
        rect(top, "m1", x - 0.15, P_Y, x + 0.6, NTAP_Y + 0.5)
        via(top, "m1", x, P_Y + plow[0], x + device.width, P_Y + plow[1])
        continue
    device.draw(top, x, P_Y)
    rect(top, "m1", x + 0.4, GATE_LINE[0], x + 3.0, P_Y - 0.24)
    via(top, "m1", x + 0.4, GATE_LINE[0], x + 3.0, GATE_LINE[1])
    r = RISER[i]
    via(top, "m2", r[0], P_Y + phigh[0], r[1], P_Y + phigh[1])
    if name == "xp3":
        rect(top, "m3", r[0], P_Y + phigh[0], r[1], H)
    elif name == "xp1":
        rect(top, "m3", r[0], VN_TRACK[0] if i == 1 else VN_PAD[0], r[1], P_Y + phigh[1])
        via(top, "m2", r[0], VN_TRACK[0], r[1], VN_TRACK[1])
    else:
        rect(top, "m3", r[0], PD_TRACK[0] if i == 2 else RES_HIGH[1] + 0.05, r[1], P_Y + phigh[1])
        via(top, "m2", r[0], PD_TRACK[0], r[1], PD_TRACK[1])
gx2 = half.gate_x()[1]
first, last = p_x[1], p_x[-2]
for y1, y2 in ((P_Y - 0.5, P_Y - 0.24), (P_Y + half.fw + 0.24, P_Y + half.fw + 0.5)):
    rect(top, "m1", first + 0.34, y1, last + half.width + 0.45, y2)
rect(top, "m2", VDD_X[0], P_Y + plow[0], ROW_END, P_Y + plow[1])
via(top, "m2", VDD_X[0], P_Y + plow[0], VDD_X[1], P_Y + plow[1])
rect(top, "m2", first + 0.4, GATE_LINE[0], last + 3.0, GATE_LINE[1])
via(top, "m2", VP_X[0], GATE_LINE[0], VP_X[1], GATE_LINE[1])
rect(top, "m2", RISER[1][0], VN_TRACK[0], RISER[5][1], VN_TRACK[1])
rect(top, "m2", RISER[2][0], PD_TRACK[0], RISER[4][1], PD_TRACK[1])
place(top, pcell(layout, "ntap1", w="%gu" % (ROW_END - 4.3), l="1u"), 4.8, NTAP_Y)
rect(top, "nwell", 4.6, P_Y - 0.8, ROW_END + 0.5, NTAP_Y + 1.3)


# START-UP
# below the divider, right of the MIM: the four long devices as a folded stack, then
# the inverter and the kick device over a second tie, then the two PMOS in their well
S_X = 63.5
STACK_Y = [3.0 + 1.8 * i for i in range(4)]           # xs5, xs4, xs3, xs2
LONG_L = 20.0
weak = pcell(layout, "nmos", w="0.15u", l="%gu" % LONG_L, ng=1)
GATE_TAB = (S_X + 10.1, S_X + 11.1)                    # also the vdd line
TIE_LOW, TIE_HIGH = 1.0, 10.5
tie = pcell(layout, "ptap1", w="%gu" % (W - S_X + 0.4), l="0.8u")
for y in (TIE_LOW, TIE_HIGH):
    place(top, tie, S_X - 0.5, y)
    stack(top, "m1", "m3", VSS_X[0], y + 0.1, VSS_X[1] - 0.2, y + 0.7)
LONG_END = S_X + LONG_L + 0.44
for i, y in enumerate(STACK_Y):
    place(top, weak, S_X, y)
    rect(top, "gatpoly", GATE_TAB[0], y + 0.405, GATE_TAB[1], y + 0.905)
    fill(top, "cont", GATE_TAB[0] + 0.07, y + 0.475, GATE_TAB[1] - 0.07, y + 0.835, CONT, CONT_SPACE)
    via(top, "m1", GATE_TAB[0], y + 0.455, GATE_TAB[1], y + 0.855)
    if i < 3:
        x = S_X if i == 1 else LONG_END
        rect(top, "m1", x, y + 0.02, x + 0.3, STACK_Y[i + 1] + 0.28)
rect(top, "m1", S_X, TIE_LOW + 0.5, S_X + 0.3, STACK_Y[0] + 0.28)
rect(top, "m2", GATE_TAB[0], STACK_Y[0] + 0.455, GATE_TAB[1], VDD_LINE[1])
rect(top, "m2", VDD_X[0], VDD_LINE[0], GATE_TAB[1], VDD_LINE[1])
via(top, "m2", VDD_X[0], VDD_LINE[0], VDD_X[1], VDD_LINE[1])

# run line, from xs2 up to the inverter and the sense device
RUN_X = (S_X - 0.2, S_X + 0.4)
rect(top, "m1", RUN_X[0], STACK_Y[3] + 0.02, RUN_X[1], 9.9)
via(top, "m1", RUN_X[0], 9.2, RUN_X[1], 9.9)
KICK_X = (S_X + 4.8, S_X + 5.3)
DEV_Y = 13.0
WELL_Y = 22.0
NTAP_S = 19.0
left, right, gate = finger("nmos", 0.5, 0.5, S_X + 4.0, DEV_Y)               # xs7
strip_pad(left, TIE_HIGH + 0.6, DEV_Y + 0.1)
strip_pad(right, DEV_Y - 1.0, DEV_Y + 0.1)
via(top, "m1", KICK_X[0], DEV_Y - 1.0, KICK_X[1], DEV_Y + 0.1)
rect(top, "m1", S_X + 3.1, gate[1], gate[2], gate[1] + 0.66)
via(top, "m1", S_X + 3.1, gate[1], S_X + 3.8, gate[1] + 0.66)
rect(top, "m2", RUN_X[0], gate[1], S_X + 3.8, gate[1] + 0.66)

left, right, gate = finger("nmos", 2.0, 0.5, S_X + 7.0, DEV_Y)               # xs8
strip_pad(left, TIE_HIGH + 0.6, DEV_Y + 0.1)
strip_pad(right, DEV_Y - 1.0, DEV_Y + 0.1)
stack(top, "m1", "m3", right - 0.25, DEV_Y - 1.0, right + 0.25, DEV_Y - 0.3)
rect(top, "m3", VP_X[0], DEV_Y - 1.0, right + 0.25, DEV_Y - 0.3)
rect(top, "m1", KICK_X[0], gate[1], gate[2], gate[1] + 0.66)
via(top, "m1", KICK_X[0], gate[1], KICK_X[1], gate[1] + 0.66)
rect(top, "m2", KICK_X[0], DEV_Y - 1.0, KICK_X[1], WELL_Y + 0.1)

left, right, gate = finger("pmos", 8.0, 1.0, S_X + 1.0, WELL_Y)              # xs1
strip_pad(left, WELL_Y - 1.0, WELL_Y + 0.1)
via(top, "m1", left - 0.25, WELL_Y - 1.0, left + 0.25, WELL_Y - 0.4)
rect(top, "m2", RUN_X[0], WELL_Y - 1.0, left + 0.25, WELL_Y - 0.4)
strip_pad(right, NTAP_S + 0.5, WELL_Y + 0.1)
rect(top, "m1", gate[0], gate[1], gate[2], gate[1] + 0.66)
stack(top, "m1", "m3", gate[0], gate[1], gate[2], gate[1] + 0.66)
rect(top, "m3", VP_X[0], gate[1], gate[2], gate[1] + 0.66)

left, right, gate = finger("pmos", 0.5, 0.5, S_X + 4.0, WELL_Y)              # xs6
strip_pad(left, NTAP_S + 0.5, WELL_Y + 0.1)
strip_pad(right, WELL_Y - 1.0, WELL_Y + 0.1)
via(top, "m1", KICK_X[0], WELL_Y - 1.0, KICK_X[1], WELL_Y + 0.1)
rect(top, "m1", S_X + 3.1, gate[1], gate[2], gate[1] + 0.66)
via(top, "m1", S_X + 3.1, gate[1], S_X + 3.8, gate[1] + 0.66)
rect(top, "m2", RUN_X[0], gate[1], S_X + 3.8, gate[1] + 0.66)
rect(top, "m2", RUN_X[0], 9.2, RUN_X[1], gate[1] + 0.66)

place(top, pcell(layout, "ntap1", w="%gu" % (GATE_TAB[1] - S_X + 0.5), l="1u"), S_X, NTAP_S)
via(top, "m1", GATE_TAB[0], NTAP_S + 0.05, GATE_TAB[1], NTAP_S + 0.95)
rect(top, "nwell", S_X - 0.5, NTAP_S - 0.5, GATE_TAB[1] + 1.0, WELL_Y + 8.8)


# TRUNKS AND PINS
rect(top, "m3", VDD_X[0], PLATE - 4.0, VDD_X[1], H)
rect(top, "m3", VSS_X[0], TIE_LOW + 0.1, VSS_X[1], H)
rect(top, "m2", div_x[0], VSS_LINE[0], VSS_X[1], VSS_LINE[1])
via(top, "m2", VSS_X[0], VSS_LINE[0], VSS_X[1], VSS_LINE[1])
rect(top, "m3", VP_X[0], DEV_Y - 1.0, VP_X[1], H)

PINS = [("vdd", VDD_X), ("vref", VREF_X), ("iota", IOTA_X), ("vp", VP_X), ("vss", VSS_X)]
for name, (x1, x2) in PINS:
    label(top, "m3", name, (x1 + x2) / 2, H - 0.5)

box = top.dbbox()
print("size %.2f %.2f" % (box.width(), box.height()))
for name, (x1, x2) in PINS:
    print("port %s %.2f %.2f %.2f" % (name, (x1 + x2) / 2, H, x2 - x1))
layout.write(OUT)

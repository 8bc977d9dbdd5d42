# The drawn core of CAURB: the driver with its replica pieces, the mirror units and the
# OTA input pair, from the kit's PCells, matched to ip/caurb_core.sp. doc/layout.md
# gives the floorplan and the source-path calculation that this script prints.
# Run as `make gds`, or: klayout -zz -r layout/core.py -rd out=build/gds/caurb_core.gds
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (RSHEET, RVIA, VIA, VIA_ENC, VIA_SPACE, Mos, label, new_layout,  # noqa: E402
                  pcell, place, rect, stack, via)

OUT = globals().get("out", "build/gds/caurb_core.gds")
layout, top = new_layout("caurb_core")


# DRIVER ARRAY
# 5 rows of 21 slots: 100 driver units and 5 replica pieces, whose centroid is the
# array's centre. A two-finger dummy tied to vss closes each row.
ROWS, COLS = 5, 21
# A slot is the 3.5 um unit and room for a source and a drain stripe of 1.8 um each at
# 0.7 um; a row is the 8 um finger, both gate straps, the 2.1 um gate rppd, the gate bus
# and the row's tie.
SLOT, ROW = 5.0, 14.4
ACT = 1.6                      # Activ bottom above the row's tie
XO = 0.6                       # driver Activ left edge in its slot
REPLICA_SLOTS = [(0, 5), (0, 15), (2, 10), (4, 5), (4, 15)]
# 0.7 um between the source and drain stripes: at 0.4 um their coupling added 150 fF to d
S_STRIPE, D_STRIPE = (0.5, 2.3), (3.0, 4.8)

unit = Mos(layout, "nmos", 8.0, 0.26, 5)
piece = Mos(layout, "nmos", 8.0, 0.26, 2)
gate_r = pcell(layout, "rppd", w="2u", l="2.1u", b="0")
REPLICA_R_L = 5.66
replica_r = pcell(layout, "rppd", w="2u", l="%gu" % REPLICA_R_L, b="0")
low_band, high_band = unit.bands()

array = layout.create_cell("driver_array")
place(top, array, 0, 0)

driver_cell = layout.create_cell("driver_unit")
unit_cuts = unit.draw(driver_cell, XO, ACT)
# gate resistor above the top strap, its upper head on the row's gate bus
R_Y = ACT + unit.fw + 1.3
place(driver_cell, gate_r, XO + 0.75, R_Y)
gx1, gy1, gx2, gy2 = unit.gate_pad(XO, ACT)
rect(driver_cell, "m1", XO + 0.77, gy1, gx2, R_Y - 0.13)
G_BUS = (R_Y + 2.03, R_Y + 3.23)
via(driver_cell, "m1", XO + 0.85, R_Y + 2.23, XO + 2.65, R_Y + 2.53)
rect(driver_cell, "m2", XO + 0.85, G_BUS[0], XO + 2.65, G_BUS[1])
# source and drain pads up to the row bands and the column stripes
for net, band, stripe in (("s", low_band, S_STRIPE), ("d", high_band, D_STRIPE)):
    unit_cuts[net + "2"] = via(driver_cell, "m2", XO + 0.1, ACT + band[0], XO + 3.4, ACT + band[1])
    unit_cuts[net + "3"] = via(driver_cell, "m3", stripe[0], ACT + band[0], stripe[1], ACT + band[1])

replica_cell = layout.create_cell("replica_piece")
RXO = XO + (unit.width - piece.width) / 2
piece_cuts = piece.draw(replica_cell, RXO, ACT)
ISLAND_X = (RXO - 0.3, RXO + piece.width + 0.3)
LINE_W = 0.5                   # vrd and vgr risers carry no more than 480 uA
SR_W = 1.0                     # sr riser, 2.4 ohm to 8.5 ohm of its piece's 29.5 ohm path
SLOT_SR = (ISLAND_X[0], ISLAND_X[0] + SR_W)
SLOT_VRD = (ISLAND_X[1] - LINE_W, ISLAND_X[1])
SLOT_VGR = (ISLAND_X[1] + 0.6, ISLAND_X[1] + 0.6 + LINE_W)
S_ISLAND = (ACT + low_band[0] + 0.8, ACT + low_band[1] - 0.8)
D_ISLAND = (ACT + high_band[0] + 0.8, ACT + high_band[1] - 0.8)
for net, (y1, y2) in (("s", S_ISLAND), ("d", D_ISLAND)):
    piece_cuts[net + "2"] = via(replica_cell, "m2", ISLAND_X[0], y1, ISLAND_X[1], y2)
    piece_cuts[net + "3"] = via(replica_cell, "m3", ISLAND_X[0], y1, ISLAND_X[1], y2)
piece_cuts["s4"] = via(replica_cell, "m4", SLOT_SR[0], S_ISLAND[0], SLOT_SR[1], S_ISLAND[1])
via(replica_cell, "m4", SLOT_VRD[0], D_ISLAND[0], SLOT_VRD[1], D_ISLAND[1])
# gate strap up to Metal5 where a driver unit has its resistor
gx1, gy1, gx2, gy2 = piece.gate_pad(RXO, ACT)
VGR_Y = (ACT + piece.fw + 0.9, ACT + piece.fw + 1.9)
rect(replica_cell, "m1", gx1, gy1, SLOT_VGR[1], VGR_Y[1])
stack(replica_cell, "m1", "m5", SLOT_VGR[0], VGR_Y[0], SLOT_VGR[1], VGR_Y[1])

dummy_cell = layout.create_cell("dummy")
DUMMY_W = piece.width + 0.45
piece.draw(dummy_cell, 0.6, ACT, source_pad=False, drain_pad=False)
rect(dummy_cell, "m1", 0.6 - 0.15, ACT - 0.5, 0.6 + DUMMY_W, ACT + piece.fw + 0.5)
rect(dummy_cell, "m1", 0.6 - 0.15, 0.1, 0.6 + 0.45, ACT)

X0 = DUMMY_W + 1.5             # first slot, after the left dummy
ARRAY_W = X0 + COLS * SLOT + DUMMY_W + 1.0
ARRAY_H = ROWS * ROW + 1.0
tie = pcell(layout, "ptap1", w="%gu" % ARRAY_W, l="0.8u")

for r in range(ROWS):
    y = r * ROW
    place(array, tie, 0, y)
    place(array, dummy_cell, 0, y)
    place(array, dummy_cell, X0 + COLS * SLOT - 0.2, y)
    for c in range(COLS):
        place(array, replica_cell if (r, c) in REPLICA_SLOTS else driver_cell, X0 + c * SLOT, y)
    # row bands on Metal3, with a hole round each replica island
    for band in (low_band, high_band):
        y1, y2 = y + ACT + band[0], y + ACT + band[1]
        holes = [X0 + c * SLOT for (rr, c) in REPLICA_SLOTS if rr == r]
        x = X0
        for hole in sorted(holes):
            rect(array, "m3", x, y1, hole + ISLAND_X[0] - 0.3, y2)
            rect(array, "m3", hole + ISLAND_X[0] - 0.3, y1, hole + ISLAND_X[1] + 0.3, y1 + 0.5)
            rect(array, "m3", hole + ISLAND_X[0] - 0.3, y2 - 0.5, hole + ISLAND_X[1] + 0.3, y2)
            x = hole + ISLAND_X[1] + 0.3
        rect(array, "m3", x, y1, X0 + COLS * SLOT - 0.3, y2)
    # gate bus on Metal2
    rect(array, "m2", -6.0, y + G_BUS[0], X0 + COLS * SLOT - 0.5, y + G_BUS[1])
place(array, tie, 0, ROWS * ROW)

# The source bar is the driver's source pad, the common tie of the driver and the replica,
# with the port s at its middle. It is 15 um tall, since its drop is part of the source
# path that the replica copies. The drain bar above the array is drawn alike.
BAR_H = 15.0
BOTTOM_BAR = (-2.0 - BAR_H, -2.0)
TOP_BAR = (ARRAY_H + 1.0, ARRAY_H + 1.0 + BAR_H)
PAD_X = X0 + COLS * SLOT / 2
# No drain stripe lies under the replica's Metal5 risers (vrd, vgr and sr run down over
# the rows below each piece, in the next column for the top row): with the stripe under
# them, d coupled 17 fF into vrd and 5 fF into each replica gate line. The units there
# reach the next column's drain stripe through their Metal3 row band.
UNDER_RISERS = {}
for (r, c) in REPLICA_SLOTS:
    column = c + 1 if r == ROWS - 1 else c
    UNDER_RISERS[column] = max(UNDER_RISERS.get(column, 0.0), r * ROW + 0.2)
# column stripes on Metal4, cut at each replica's row
for c in range(COLS):
    x = X0 + c * SLOT
    cuts = sorted(r for (r, cc) in REPLICA_SLOTS if cc == c)
    spans, start = [], BOTTOM_BAR[1]
    for r in cuts:
        spans.append((start, r * ROW + 0.2))
        start = (r + 1) * ROW - 0.2
    spans.append((start, TOP_BAR[0]))
    for y1, y2 in spans:
        for stripe, low, high in ((S_STRIPE, BOTTOM_BAR[0], ARRAY_H - 0.5), (D_STRIPE, 1.0, TOP_BAR[1])):
            y1c = low if y1 <= BOTTOM_BAR[1] else y1
            y2c = high if y2 >= TOP_BAR[0] else y2
            if stripe == D_STRIPE and c in UNDER_RISERS and y1c < UNDER_RISERS[c]:
                continue
            if y2c - y1c > 1.0:
                rect(array, "m4", x + stripe[0], y1c, x + stripe[1], y2c)
rect(array, "m4", X0, BOTTOM_BAR[0], X0 + COLS * SLOT, BOTTOM_BAR[1])
rect(array, "m4", X0, TOP_BAR[0], X0 + COLS * SLOT, TOP_BAR[1])
label(top, "m4", "s", PAD_X, (BOTTOM_BAR[0] + BOTTOM_BAR[1]) / 2)
label(top, "m4", "d", PAD_X, (TOP_BAR[0] + TOP_BAR[1]) / 2)

# gate spine and tie spine at the left
rect(array, "m2", -6.0, G_BUS[0], -4.8, (ROWS - 1) * ROW + G_BUS[1])
label(top, "m2", "g", -5.4, (ROWS - 1) * ROW + G_BUS[1] - 0.3)
rect(array, "m1", -3.0, 0.05, -1.8, ROWS * ROW + 0.75)
for r in range(ROWS + 1):
    rect(array, "m1", -3.0, r * ROW + 0.05, 0.5, r * ROW + 0.75)
label(top, "m1", "vss", -2.4, ROWS * ROW + 0.4)



# SOURCE PATH OF THE DRIVER
# Mean drop from a unit's source strips to the pad at the middle of the source bar, for
# 24 mA spread evenly over the units. Units above a cut stripe are counted as if their own
# stripe ran through.
DRIVER_A = 24e-3
UNIT_A = DRIVER_A / 100
PIECE_A = DRIVER_A / 50 / len(REPLICA_SLOTS)


def cuts(width, height):
    e = VIA_ENC + 0.01
    pitch = VIA + VIA_SPACE
    n = lambda span: max(1, int((span - 2 * e + VIA_SPACE) / pitch + 1e-6))
    return n(width) * n(height)


def bar_drops(stripe=S_STRIPE):
    """Drop along a bar from each column's stripe to the pad at the bar's middle, taken as
    a line of sheet RSHEET/BAR_H per um carrying the current of the columns beyond each
    point."""
    x = [X0 + c * SLOT + sum(stripe) / 2 for c in range(COLS)]
    amps = [UNIT_A * (ROWS - sum(1 for (r, cc) in REPLICA_SLOTS if cc == c)) for c in range(COLS)]
    per_um = RSHEET["m4"] / BAR_H
    drops = [0.0] * COLS
    for side in (sorted((c for c in range(COLS) if x[c] >= PAD_X), key=lambda c: x[c]),
                 sorted((c for c in range(COLS) if x[c] < PAD_X), key=lambda c: -x[c])):
        v, at = 0.0, PAD_X
        for i, c in enumerate(side):
            v += per_um * abs(x[c] - at) * sum(amps[cc] for cc in side[i:])
            drops[c], at = v, x[c]
    return drops, amps


def driver_source():
    vias = RVIA * (1 / unit_cuts["s"] + 1 / unit_cuts["s2"] + 1 / unit_cuts["s3"])
    bar, amps = bar_drops()
    bar_mean = sum(v * a for v, a in zip(bar, amps)) / sum(amps)
    per_um = RSHEET["m4"] / (S_STRIPE[1] - S_STRIPE[0])
    centre = ACT + sum(low_band) / 2
    drops, v, below = [], 0.0, BOTTOM_BAR[1]
    for r in range(ROWS):
        v += per_um * (r * ROW + centre - below) * (ROWS - r) * UNIT_A
        below = r * ROW + centre
        drops.append(v)
    stripe = sum(drops) / ROWS
    return {"vias_ohm": vias, "stripe_mv": stripe * 1e3, "bar_mv": bar_mean * 1e3,
            "bar_max_mv": max(bar) * 1e3,
            "mean_mv": (stripe + bar_mean + vias * UNIT_A) * 1e3, "row_mv": [d * 1e3 for d in drops]}




def driver_drain():
    """The same for the drain: unit vias, Metal4 stripes up to the top bar, and that bar."""
    vias = RVIA * (1 / unit_cuts["d"] + 1 / unit_cuts["d2"] + 1 / unit_cuts["d3"])
    bar, amps = bar_drops(D_STRIPE)
    bar_mean = sum(v * a for v, a in zip(bar, amps)) / sum(amps)
    per_um = RSHEET["m4"] / (D_STRIPE[1] - D_STRIPE[0])
    centre = ACT + sum(high_band) / 2
    drops, v, above = [], 0.0, TOP_BAR[0]
    for r in reversed(range(ROWS)):
        v += per_um * (above - r * ROW - centre) * (r + 1) * UNIT_A
        above = r * ROW + centre
        drops.append(v)
    stripe = sum(drops) / ROWS
    return {"stripe_mv": stripe * 1e3, "bar_mv": bar_mean * 1e3,
            "mean_mv": (stripe + bar_mean + vias * UNIT_A) * 1e3}


SOURCE = driver_source()
DRAIN = driver_drain()
PIECE_TARGET = SOURCE["mean_mv"] * 1e-3 / PIECE_A
PIECE_FIXED = RVIA * (1 / piece_cuts["s"] + 1 / piece_cuts["s2"] + 1 / piece_cuts["s3"] + 1 / piece_cuts["s4"])

# REPLICA LINES
# Metal5 risers run from each piece down to Metal4 tracks under the array, and the
# tracks end in the left margin. The pieces of row 4 first step over to the next
# column, whose Metal5 is free. Each piece has its own source line to the sr bar, whose
# track width is set so that the piece's drop at 96 uA equals the mean drop of the
# driver's source path at 24 mA.
PITCH_Y = 3.0                  # track pitch, room for the widest sr track with its landing
TRACK_W = 0.8                  # landing pads, two via rows across
TRACK_Y = [BOTTOM_BAR[0] - 2.5 - PITCH_Y * k for k in range(11)]
ORDER = [(0, 5), (0, 15), (2, 10), (4, 5), (4, 15)]
SR_TRACK = {piece: 1 + k for k, piece in enumerate(ORDER)}
VGR_TRACK = {piece: 6 + k for k, piece in enumerate(ORDER)}
SR_BAR = (-44.0, -42.0, TRACK_Y[5] - 1.5, TRACK_Y[1] + 1.5)
VRD_RISE = (-26.6, -26.0)
RPPD_Y = TRACK_Y[10] - 9.0
RPPD_X = [-46.0 + 3.5 * k for k in range(5)]
STEP_SR, STEP_VRD, STEP_VGR = (0.3, 2.5), (2.9, 3.4), (3.8, 4.3)


def track(x_left, x_right, y, width_y=TRACK_W):
    rect(top, "m4", x_left, y - width_y / 2, x_right, y + width_y / 2)


def landing(x1, x2, y, width_y=TRACK_W):
    return via(top, "m4", x1, y - width_y / 2, x2, y + width_y / 2)


def rppd_pad(k):
    # Metal5 down to the top head of a replica gate resistor
    x, head = RPPD_X[k], RPPD_Y + REPLICA_R_L
    rect(top, "m1", x + 0.3, head + 0.13, x + 1.7, head + 0.85)
    stack(top, "m1", "m5", x + 0.3, head + 0.13, x + 1.7, head + 0.85)
    return x + 0.5, x + 1.5, head + 0.85


sr_report = {}
vrd_end = 0.0
for k, (r, c) in enumerate(ORDER):
    xs, y = X0 + c * SLOT, r * ROW
    own = {"sr": (xs + SLOT_SR[0], xs + SLOT_SR[1], y + S_ISLAND[1]),
           "vrd": (xs + SLOT_VRD[0], xs + SLOT_VRD[1], y + D_ISLAND[1]),
           "vgr": (xs + SLOT_VGR[0], xs + SLOT_VGR[1], y + VGR_Y[1])}
    steps = 0.0
    if r == ROWS - 1:
        nxt = xs + SLOT
        for name, offset in (("sr", STEP_SR), ("vrd", STEP_VRD), ("vgr", STEP_VGR)):
            x1, x2, top_y = own[name]
            island = {"sr": S_ISLAND, "vrd": D_ISLAND, "vgr": VGR_Y}[name]
            rect(top, "m5", x1, y + island[0], nxt + offset[1], y + island[1])
            if name == "sr":
                steps = RSHEET["m5"] * (nxt + offset[1] - x1) / (island[1] - island[0])
            own[name] = (nxt + offset[0], nxt + offset[1], y + island[1])
    x1, x2, y_from = own["sr"]
    ty = TRACK_Y[SR_TRACK[(r, c)]]
    length = x1 - SR_BAR[1]
    fixed = PIECE_FIXED + steps + RSHEET["m5"] * (y_from - ty) / (x2 - x1)

    def path(width):
        pad = TRACK_W
        return fixed + RVIA / cuts(x2 - x1, pad) + RVIA / cuts(SR_BAR[1] - SR_BAR[0], pad) \
            + RSHEET["m4"] * length / width

    width = min((0.3 + 0.005 * n for n in range(421)), key=lambda w: abs(path(w) - PIECE_TARGET))
    if abs(path(width) - PIECE_TARGET) > 0.02 * PIECE_TARGET:
        raise RuntimeError("source line of piece %s misses its target %.2f ohm: %.2f ohm"
                           % ((r, c), PIECE_TARGET, path(width)))
    rect(top, "m5", x1, ty, x2, y_from)
    landing(x1, x2, ty)
    track(SR_BAR[0], x2, ty, width)
    landing(SR_BAR[0], SR_BAR[1], ty)
    sr_report[(r, c)] = (path(width), width, length)

    x1, x2, y_from = own["vrd"]
    vrd_end = max(vrd_end, x2)
    rect(top, "m5", x1, TRACK_Y[0], x2, y_from)
    landing(x1, x2, TRACK_Y[0])

    x1, x2, y_from = own["vgr"]
    ty = TRACK_Y[VGR_TRACK[(r, c)]]
    rect(top, "m5", x1, ty, x2, y_from)
    landing(x1, x2, ty)
    px1, px2, py = rppd_pad(k)
    track(px1, x2, ty)
    landing(px1, px2, ty)
    rect(top, "m5", px1, py, px2, ty)

track(VRD_RISE[0], vrd_end, TRACK_Y[0])
rect(top, "m5", SR_BAR[0], SR_BAR[2], SR_BAR[1], SR_BAR[3])
label(top, "m5", "sr", (SR_BAR[0] + SR_BAR[1]) / 2, (SR_BAR[2] + SR_BAR[3]) / 2)

# REPLICA GATE RESISTORS
for k in range(5):
    place(top, replica_r, RPPD_X[k], RPPD_Y)
rect(top, "m1", RPPD_X[0] + 0.02, RPPD_Y - 0.43, RPPD_X[4] + 1.98, RPPD_Y - 0.13)
label(top, "m1", "vgr", RPPD_X[0] + 1.0, RPPD_Y - 0.28)

# OTA INPUT PAIR
# Two halves of each device interdigitated as A B B A, with A on vref and B on vrd
OTA_Y = 20.0
OTA_X0 = -58.0
ota = Mos(layout, "nmos", 2.0, 1.0, 4)
ota_x = [OTA_X0 + 7.0 * i for i in range(4)]
for x, side in zip(ota_x, "ABBA"):
    ota.draw(top, x, OTA_Y)
    via(top, "m2", x + 0.1, OTA_Y + 0.1, x + 5.7, OTA_Y + 0.85)
    via(top, "m2", x + 0.1, OTA_Y + 1.15, x + 5.7, OTA_Y + 1.9)
    if side == "A":
        via(top, "m3", x + 0.5, OTA_Y + 1.15, x + 2.0, OTA_Y + 1.9)
        rect(top, "m4", x + 0.5, OTA_Y + 1.15, x + 2.0, OTA_Y + 6.6)
        rect(top, "m1", x + 0.4, OTA_Y - 1.4, x + 2.4, OTA_Y - 0.24)
        via(top, "m1", x + 0.4, OTA_Y - 1.4, x + 2.4, OTA_Y - 0.8)
    else:
        via(top, "m3", x + 3.5, OTA_Y + 1.15, x + 5.0, OTA_Y + 1.9)
        via(top, "m4", x + 3.5, OTA_Y + 1.15, x + 5.0, OTA_Y + 1.9)
        rect(top, "m5", x + 3.5, OTA_Y + 1.15, x + 5.0, OTA_Y + 8.6)
        rect(top, "m1", x + 0.4, OTA_Y + 2.24, x + 2.4, OTA_Y + 3.2)
        via(top, "m1", x + 0.4, OTA_Y + 2.6, x + 2.4, OTA_Y + 3.2)
rect(top, "m3", ota_x[0] - 0.05, OTA_Y + 0.1, ota_x[3] + 5.87, OTA_Y + 0.85)
rect(top, "m4", ota_x[0] + 0.5, OTA_Y + 6.0, ota_x[3] + 2.0, OTA_Y + 6.6)
rect(top, "m5", ota_x[1] + 3.5, OTA_Y + 8.0, ota_x[2] + 5.0, OTA_Y + 8.6)
rect(top, "m2", ota_x[0] + 0.4, OTA_Y - 1.4, ota_x[3] + 2.4, OTA_Y - 0.8)
rect(top, "m2", ota_x[1] + 0.4, OTA_Y + 2.6, VRD_RISE[1], OTA_Y + 3.2)
stack(top, "m2", "m4", VRD_RISE[0], OTA_Y + 2.5, VRD_RISE[1], OTA_Y + 3.3)
rect(top, "m4", VRD_RISE[0], TRACK_Y[0] - TRACK_W / 2, VRD_RISE[1], OTA_Y + 3.3)
label(top, "m3", "ota_t", ota_x[0] + 1.0, OTA_Y + 0.45)
label(top, "m4", "ota_a", ota_x[0] + 1.0, OTA_Y + 6.3)
label(top, "m5", "ota_b", ota_x[1] + 4.0, OTA_Y + 8.3)
label(top, "m2", "vref", ota_x[0] + 1.0, OTA_Y - 1.1)
label(top, "m4", "vrd", (VRD_RISE[0] + VRD_RISE[1]) / 2, 0.0)
place(top, pcell(layout, "ptap1", w="%gu" % (-2.5 - OTA_X0 + 1.0), l="0.8u"), OTA_X0 - 1.0, ROW)

# MIRROR UNITS
# Each unit is two devices of 20 fingers of 8 um, the finger of the reference's mirror
# cell: at 20 um fingers the same width carried 17% less current at the same gate
# voltage, so the finger is not free. The eight devices sit in two rows in common
# centroid, m0 m1 m2 m3 above m3 m2 m1 m0, with a two-finger dummy at each row end and an
# n-well tie above, between and below the rows.
mirror = Mos(layout, "pmos", 8.0, 1.0, 20)
mirror_dummy = Mos(layout, "pmos", 8.0, 1.0, 2)
MIR_TRACK = {"m0": TRACK_Y[10] - 10.0, "m1": TRACK_Y[10] - 8.0, "m2": TRACK_Y[10] - 6.0,
             "m3": TRACK_Y[10] - 4.0}
MIR_Y = TRACK_Y[10] - 12.5 - mirror.fw            # upper row
MIR_ROW = mirror.fw + 5.0                          # rows share the tie between them
MIR_ROWS = [(MIR_Y, ["m0", "m1", "m2", "m3"]), (MIR_Y - MIR_ROW, ["m3", "m2", "m1", "m0"])]
MIR_X0 = 6.0
MIR_PITCH = mirror.width + 1.6
mir_x = [MIR_X0 + MIR_PITCH * i for i in range(4)]
MIR_DUMMY_X = (0.0, mir_x[-1] + mirror.width + 1.5)
MIR_END = MIR_DUMMY_X[1] + mirror_dummy.width + 1.5
MIR_BOTTOM = MIR_ROWS[-1][0]
low, high = mirror.bands()
risers = {}
for row, (y, nets) in enumerate(MIR_ROWS):
    for x, net in zip(mir_x, nets):
        mirror.draw(top, x, y)
        via(top, "m2", x + 0.1, y + low[0], x + mirror.width - 0.1, y + low[1])
        via(top, "m2", x + 0.1, y + high[0], x + mirror.width - 0.1, y + high[1])
        ty = MIR_TRACK[net]
        if row == 0:
            # Metal3 straight up to the track
            rx = x + 4.5
            rect(top, "m3", rx, y + high[1] - 0.5, rx + 2.0, ty)
            via(top, "m3", rx, ty - TRACK_W / 2, rx + 2.0, ty + TRACK_W / 2)
        else:
            # Metal5 over the upper row, then down to the track
            rx = x + 20.5
            stack(top, "m3", "m5", rx, y + high[0], rx + 2.0, y + high[1])
            rect(top, "m5", rx, y + high[0], rx + 2.0, ty + TRACK_W / 2)
            via(top, "m4", rx, ty - TRACK_W / 2, rx + 2.0, ty + TRACK_W / 2)
        risers.setdefault(net, []).append(rx)
        rect(top, "m1", x + 0.4, y - 1.5, x + 3.0, y - 0.24)
        via(top, "m1", x + 0.4, y - 1.5, x + 3.0, y - 0.9)
    for x in MIR_DUMMY_X:
        mirror_dummy.draw(top, x, y, source_pad=False, drain_pad=False)
        rect(top, "m1", x - 0.15, y - 0.5, x + mirror_dummy.width + 0.45, y + mirror.fw + 0.5)
        rect(top, "m1", x - 0.15, y - 3.2, x + 0.6, y + mirror.fw + 2.2)
    # source band on Metal3 to vdd, gate line on Metal2 to vp
    rect(top, "m3", -1.5, y + low[0], MIR_END, y + low[1])
    stack(top, "m1", "m3", -1.5, y + low[0], -0.5, y + low[1])
    rect(top, "m2", 4.2, y - 1.5, mir_x[-1] + 3.0, y - 0.9)
for net, xs in risers.items():
    ty = MIR_TRACK[net]
    rect(top, "m4", min(xs), ty - TRACK_W / 2, max(xs) + 2.0, ty + TRACK_W / 2)
    label(top, "m4", net, min(xs) + 1.0, ty)
# the two gate lines joined left of the first unit, where no Metal2 pad lies
rect(top, "m2", 4.2, MIR_BOTTOM - 1.5, 4.8, MIR_Y - 0.9)
label(top, "m3", "vdd", mir_x[0] + 1.0, MIR_Y + sum(low) / 2)
label(top, "m2", "vp", mir_x[0] + 1.0, MIR_Y - 1.2)
well_tie = pcell(layout, "ntap1", w="%gu" % (MIR_END + 1.5), l="1u")
for y in (MIR_BOTTOM - 4.0, MIR_Y - 4.0, MIR_Y + mirror.fw + 1.0):
    place(top, well_tie, -1.5, y)
rect(top, "m1", -1.5, MIR_BOTTOM - 3.95, -0.5, MIR_Y + mirror.fw + 1.95)
rect(top, "nwell", -2.0, MIR_BOTTOM - 4.5, MIR_END + 0.5, MIR_Y + mirror.fw + 2.5)

# PORT EXITS
# Every port that the top wires reaches the left edge at x = EXIT_X, on Metal3 or Metal5,
# at the height that layout/caurb.py takes from CORE_EXITS there. s, d and sr keep their
# bars, which the top labels in place.
EXIT_X, PAD_W = -61.0, 1.2
ota_y = {"a": OTA_Y + 6.0, "b": OTA_Y + 8.0, "t": OTA_Y + 0.1, "vref": OTA_Y - 1.4}
rect(top, "m4", EXIT_X, ota_y["a"], ota_x[0] + 0.5, ota_y["a"] + 0.6)
via(top, "m4", EXIT_X, ota_y["a"] - 0.1, EXIT_X + PAD_W, ota_y["a"] + 0.7)
rect(top, "m5", EXIT_X, ota_y["b"], ota_x[1] + 3.5, ota_y["b"] + 0.6)
rect(top, "m3", EXIT_X, ota_y["t"], ota_x[0] - 0.05, ota_y["t"] + 0.75)
rect(top, "m2", EXIT_X, ota_y["vref"], ota_x[0] + 0.4, ota_y["vref"] + 0.6)
via(top, "m2", EXIT_X, ota_y["vref"] - 0.1, EXIT_X + PAD_W, ota_y["vref"] + 0.7)

# vrd on Metal3 onto the replica drain riser
rect(top, "m3", EXIT_X, 9.6, VRD_RISE[1], 10.4)
via(top, "m3", VRD_RISE[0], 9.6, VRD_RISE[1], 10.4)

# sr line for 480 uA, replica gate line
rect(top, "m5", EXIT_X, -29.5, SR_BAR[0] + 0.5, -27.5)
vgr_y = RPPD_Y - 0.43
rect(top, "m1", EXIT_X, vgr_y, RPPD_X[0] + 0.02, vgr_y + 0.3)
stack(top, "m1", "m3", EXIT_X, vgr_y - 0.25, EXIT_X + PAD_W, vgr_y + 0.55)

# mirror drain tracks, vp and vdd
for net, ty in MIR_TRACK.items():
    rect(top, "m4", EXIT_X, ty - TRACK_W / 2, min(risers[net]), ty + TRACK_W / 2)
    via(top, "m4", EXIT_X, ty - TRACK_W / 2, EXIT_X + PAD_W, ty + TRACK_W / 2)
rect(top, "m2", EXIT_X, MIR_BOTTOM - 1.5, 4.2, MIR_BOTTOM - 0.9)
via(top, "m2", EXIT_X, MIR_BOTTOM - 1.6, EXIT_X + PAD_W, MIR_BOTTOM - 0.8)
rect(top, "m3", EXIT_X, MIR_Y + low[0], -1.5, MIR_Y + low[1])

# vss from the row ties, g from the top row's gate bus, d from the drain bar
rect(top, "m1", EXIT_X, 0.05, -3.0, 0.75)
stack(top, "m1", "m3", EXIT_X, -0.2, EXIT_X + PAD_W, 1.0)
rect(top, "m2", EXIT_X, (ROWS - 1) * ROW + G_BUS[0], -6.0, (ROWS - 1) * ROW + G_BUS[1])
via(top, "m2", EXIT_X, (ROWS - 1) * ROW + G_BUS[0], EXIT_X + PAD_W, (ROWS - 1) * ROW + G_BUS[1])
D_EXIT = (TOP_BAR[0] + 6.5, TOP_BAR[0] + 8.5)
via(top, "m4", X0 + 0.1, D_EXIT[0], X0 + 2.1, D_EXIT[1])
rect(top, "m5", EXIT_X, D_EXIT[0], X0 + 2.1, D_EXIT[1])

# REPORT
print("driver source path: vias %.3f ohm a unit, mean drop %.3f mV at 24 mA (stripes %.3f mV,"
      " source bar %.3f mV, at most %.3f mV)" % (SOURCE["vias_ohm"], SOURCE["mean_mv"],
                                                 SOURCE["stripe_mv"], SOURCE["bar_mv"], SOURCE["bar_max_mv"]))
print("driver drain path: mean drop %.3f mV at 24 mA (stripes %.3f mV, drain bar %.3f mV)"
      % (DRAIN["mean_mv"], DRAIN["stripe_mv"], DRAIN["bar_mv"]))
print("row drops (mV): " + " ".join("%.3f" % v for v in SOURCE["row_mv"]))
print("replica piece target %.2f ohm, fixed vias %.2f ohm" % (PIECE_TARGET, PIECE_FIXED))
for piece, (total, width, length) in sr_report.items():
    print("piece %s: %.2f ohm, track %.2f um wide and %.1f um long" % (piece, total, width, length))
layout.write(OUT)

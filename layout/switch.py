import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import RSHEET, RVIA, VIA, Mos, fill, label, new_layout, pcell, place, rect, stack, via  # noqa: E402

OUT = globals().get("out", "build/gds/caurb_switch.gds")
layout, top = new_layout("caurb_switch")

# FLOORPLAN (um)
# One PMOS row in one n-well: end dummy, then xon_k and xoff_k side by side for k = 0 to 3,
# end dummy, then the decoder's PMOS. xoff0 does not exist, so a dummy of the same size
# takes its place. The decoder's NMOS sit below the well, above the vss rail.
ROW_Y = 9.5                    # Activ bottom of the PMOS row
DEVICE_PITCH = 5.6
UNIT_PITCH = 2 * DEVICE_PITCH
ON_X0 = 8.4
RAIL = (0.0, 2.6)              # vss rail on Metal3 along the bottom
TAP_Y = 0.9                    # ptap1 row under the rail
VSS_RISER = (0.0, 5.0)
G_ON = (8.0, 8.6)              # rngb, Metal2
G_OFF = (7.1, 7.7)             # rngt, Metal2
NTAP_Y = 15.7
TREE_1 = (17.5, 19.5)          # vrd tree, Metal2
TREE_2 = (20.2, 22.2)
HEIGHT = 24.0
RISER_W = 1.9                  # drain riser of a unit
SOURCE_W = 2.0                 # m0 to m3, up to 480 uA
TRUNK_W = 3.0                  # shared part of the vrd tree and the vrd pin

switch = Mos(layout, "pmos", 5.0, 0.13, 8)
end_dummy = Mos(layout, "pmos", 5.0, 0.13, 2)
low, high = switch.bands()
SOURCE_RISER = (0.2, 0.2 + SOURCE_W)         # from the device's left edge
DRAIN_RISER = (2.45, 2.45 + RISER_W)


def tie_dummy(device, x):
    # gate, source and drain shorted on Metal1 and taken up to the n-well tie
    device.draw(top, x, ROW_Y, source_pad=False, drain_pad=False)
    rect(top, "m1", x - 0.15, ROW_Y - 0.5, x + device.width + 0.45, ROW_Y + device.fw + 0.5)
    rect(top, "m1", x + 0.3, ROW_Y + device.fw, x + 1.3, NTAP_Y + 0.5)


def gate_stub(x, track):
    # Metal1 from the lower gate strap down to a Metal2 track
    rect(top, "m1", x + 0.4, track[0], x + 2.0, ROW_Y - 0.24)
    via(top, "m1", x + 0.4, track[0], x + 2.0, track[1])


# STEERING SWITCHES
# Every unit is drawn alike, so that m_k reaches vrd over the same metal and the same
# cuts for every k: a Metal3 riser from the pin down to xon_k's source, the device, a
# Metal3 riser from its drain up to the vrd tree. xon0 differs only in where its gate
# track goes (vss in place of rngb).
on_x = [ON_X0 + k * UNIT_PITCH for k in range(4)]
off_x = [x + DEVICE_PITCH for x in on_x]
tie_dummy(end_dummy, ON_X0 - 2.4)
drain_centre, unit_cuts = [], []
for k in range(4):
    xo, xf = on_x[k], off_x[k]
    pad_cuts = switch.draw(top, xo, ROW_Y)
    # source pad shared with the off switch
    rect(top, "m2", xo + switch.width, ROW_Y + low[0], xf, ROW_Y + low[1])
    if k == 0:
        tie_dummy(switch, xf)
        rect(top, "m2", xf - 0.05, ROW_Y + low[0], xf + switch.width + 0.05, ROW_Y + low[1])
    else:
        switch.draw(top, xf, ROW_Y)
        # off drain down to the vss rail
        via(top, "m2", xf + DRAIN_RISER[0], ROW_Y + high[0], xf + DRAIN_RISER[1], ROW_Y + high[1])
        rect(top, "m3", xf + DRAIN_RISER[0], RAIL[0], xf + DRAIN_RISER[1], ROW_Y + high[1])
        gate_stub(xf, G_OFF)
    gate_stub(xo, G_ON)
    # source riser to the pin, with Via2 over the whole source pad, and drain riser to
    # the first level of the tree
    cuts = [pad_cuts["s"], pad_cuts["d"]]
    cuts.append(via(top, "m2", xo, ROW_Y + low[0], xo + switch.width, ROW_Y + low[1]))
    rect(top, "m3", xo + SOURCE_RISER[0], ROW_Y + low[0], xo + SOURCE_RISER[1], HEIGHT)
    cuts.append(via(top, "m2", xo + DRAIN_RISER[0], ROW_Y + high[0], xo + DRAIN_RISER[1], ROW_Y + high[1]))
    rect(top, "m3", xo + DRAIN_RISER[0], ROW_Y + high[0], xo + DRAIN_RISER[1], TREE_1[1])
    cuts.append(via(top, "m2", xo + DRAIN_RISER[0], TREE_1[0], xo + DRAIN_RISER[1], TREE_1[1]))
    unit_cuts.append(cuts)
    drain_centre.append(xo + sum(DRAIN_RISER) / 2)
right_dummy_x = off_x[3] + DEVICE_PITCH
tie_dummy(end_dummy, right_dummy_x)

# VRD TREE
# Units 0 and 1 meet half a unit pitch from each, as do 2 and 3, and the two halves meet
# at the vrd pin, so every drain sees half a pitch of the first level, a full pitch of
# the second level and four via arrays. Both levels run on past the unit's source riser,
# so that every m riser crosses one track of each level and has the same coupling to vrd.
half, trunk = RISER_W / 2, TRUNK_W / 2
first = [(drain_centre[0] + drain_centre[1]) / 2, (drain_centre[2] + drain_centre[3]) / 2]
vrd_x = (first[0] + first[1]) / 2
tree_cuts = []
for pair, centre in enumerate(first):
    rect(top, "m2", on_x[2 * pair], TREE_1[0], drain_centre[2 * pair + 1] + half, TREE_1[1])
    up = via(top, "m2", centre - trunk, TREE_1[0], centre + trunk, TREE_1[1])
    rect(top, "m3", centre - trunk, TREE_1[0], centre + trunk, TREE_2[1])
    tree_cuts.append([up, via(top, "m2", centre - trunk, TREE_2[0], centre + trunk, TREE_2[1])])
rect(top, "m2", on_x[0], TREE_2[0], on_x[3] + SOURCE_RISER[1] + 0.2, TREE_2[1])
pin_cuts = via(top, "m2", vrd_x - trunk, TREE_2[0], vrd_x + trunk, TREE_2[1])
rect(top, "m3", vrd_x - trunk, TREE_2[0], vrd_x + trunk, HEIGHT)

# GATE TRACKS
# xon0's gate track is tied to vss at the vss riser
rect(top, "m2", VSS_RISER[0] + 2.5, G_ON[0], on_x[0] + 2.2, G_ON[1])
via(top, "m2", VSS_RISER[0] + 2.5, G_ON[0], VSS_RISER[1] - 0.3, G_ON[1])

# RANGE DECODER
# Each inverter is a column: the PMOS in the row's n-well, the NMOS below the gate tracks,
# the gates joined on Metal1 and the drains on Metal3. The second stage (rngt) sits
# nearer the switches, so that rngb passes under it to the first stage's output.
# Mos draws its gate bar only as wide as the gate, too narrow for a contact at one
# finger of 0.13 um, so these devices get a wider bar at one end of their own.
N_TOP = 5.9                    # NMOS Activ top
JOG = 0.8                      # source jogs stay under 1 um of run beside the drain (M1.e)


def inverter_device(kind, finger_w, x, y, bar_below):
    device = pcell(layout, kind, w="%gu" % finger_w, l="0.13u", ng=1)
    place(top, device, x, y)
    for j in range(2):
        rect(top, "m1", x + 0.51 * j, y, x + 0.3 + 0.51 * j, y + finger_w)
    y1 = y - 0.56 if bar_below else y + finger_w + 0.18
    rect(top, "gatpoly", x + 0.2, y1, x + 0.7, y1 + 0.38)
    rect(top, "cont", x + 0.37, y1 + 0.11, x + 0.53, y1 + 0.27)
    rect(top, "m1", x + 0.2, y1 + 0.06, x + 0.7, y1 + 0.32)


inverters = []
x = right_dummy_x + end_dummy.width + 2.2
for name, wp, wn in (("inv2", 4.0, 2.0), ("inv1", 2.0, 1.0)):
    inverters.append((name, x, wp, wn))
    x += 3.0
for name, x, wp, wn in inverters:
    n_y = N_TOP - wn
    inverter_device("pmos", wp, x, ROW_Y, True)
    inverter_device("nmos", wn, x, n_y, False)
    # sources: Metal1 to the left, then up to the n-well tie or down to the ptap row
    rect(top, "m1", x - 0.6, ROW_Y + wp - JOG, x + 0.3, ROW_Y + wp)
    rect(top, "m1", x - 0.6, ROW_Y + wp - JOG, x - 0.3, NTAP_Y + 0.5)
    rect(top, "m1", x - 0.6, n_y, x + 0.3, n_y + JOG)
    rect(top, "m1", x - 0.6, TAP_Y + 0.3, x - 0.3, n_y + JOG)
    # drains joined on Metal3
    c = x + 0.66
    for y, fw in ((ROW_Y, wp), (n_y, wn)):
        rect(top, "m2", c - 0.15, y, c + 0.15, y + fw)
        fill(top, "via1", c - 0.095, y + 0.1, c + 0.095, y + fw - 0.1, VIA, 0.29)
        fill(top, "via2", c - 0.095, y + 0.1, c + 0.095, y + fw - 0.1, VIA, 0.29)
    rect(top, "m3", c - 0.25, n_y, c + 0.25, ROW_Y + wp)
    # gates joined on Metal1
    rect(top, "m1", x + 0.2, N_TOP + 0.24, x + 0.7, ROW_Y - 0.24)
    if name == "inv2":
        # input rngb from its track, output rngt onto its track
        via(top, "m1", x + 0.2, G_ON[0] + 0.05, x + 0.7, G_ON[1] - 0.05)
        via(top, "m2", c - 0.25, G_OFF[0], c + 0.25, G_OFF[1])
        rect(top, "m2", off_x[1] + 0.2, G_OFF[0], c + 0.25, G_OFF[1])
    else:
        via(top, "m2", c - 0.25, G_ON[0], c + 0.25, G_ON[1])
        rect(top, "m2", on_x[1] + 0.2, G_ON[0], c + 0.25, G_ON[1])
        # input rng from its pin
        rng_box = (x + 0.2, N_TOP + 0.5, x + 3.0, N_TOP + 1.1)
        rect(top, "m1", *rng_box)
        stack(top, "m1", "m3", rng_box[2] - 1.0, rng_box[1], rng_box[2], rng_box[3])
        RNG_RISER = (rng_box[2] - 1.2, rng_box[2] + 0.3)
        rect(top, "m3", RNG_RISER[0], rng_box[1], RNG_RISER[1], HEIGHT)
WIDTH = RNG_RISER[1] + 0.5

# WELL AND TIES
WELL = (ON_X0 - 3.0, ROW_Y - 0.8, inverters[-1][1] + 1.6, NTAP_Y + 1.3)
rect(top, "nwell", *WELL)
place(top, pcell(layout, "ntap1", w="%gu" % (WELL[2] - WELL[0] - 0.6), l="1u"), WELL[0] + 0.3, NTAP_Y)
place(top, pcell(layout, "ptap1", w="%gu" % (WIDTH - 0.6), l="0.8u"), 0.3, TAP_Y)
stack(top, "m1", "m3", 0.6, TAP_Y + 0.15, WIDTH - 0.6, TAP_Y + 0.65)
rect(top, "m3", 0.0, RAIL[0], WIDTH, RAIL[1])
rect(top, "m3", VSS_RISER[0], RAIL[0], VSS_RISER[1], HEIGHT)
VDD_RISER = (inverters[0][1] - 1.4, inverters[0][1] + 3.1)
stack(top, "m1", "m3", VDD_RISER[0], NTAP_Y + 0.1, VDD_RISER[1], NTAP_Y + 0.9)
rect(top, "m3", VDD_RISER[0], NTAP_Y + 0.1, VDD_RISER[1], HEIGHT)

# PINS
pins = {"vss": VSS_RISER, "vdd": VDD_RISER, "rng": RNG_RISER, "vrd": (vrd_x - trunk, vrd_x + trunk)}
for k in range(4):
    pins["m%d" % k] = (on_x[k] + SOURCE_RISER[0], on_x[k] + SOURCE_RISER[1])
for name, (x1, x2) in pins.items():
    label(top, "m3", name, (x1 + x2) / 2, HEIGHT - 0.5)

# PATH FROM EACH M PIN TO THE VRD PIN
# Centre lines of the wires, with the sheet and via values of the kit's Magic rules, and
# the current of each part with all four units at 120 uA. The device between its source
# and drain pads is not counted.
UNIT_A = 120e-6


def unit_path(k):
    tree_w = TREE_1[1] - TREE_1[0]
    centre = first[k // 2]
    wires = [("m3", HEIGHT - ROW_Y - sum(low) / 2, SOURCE_W, 1),
             ("m3", sum(TREE_1) / 2 - ROW_Y - sum(high) / 2, RISER_W, 1),
             ("m2", abs(drain_centre[k] - centre), tree_w, 1),
             ("m3", (TREE_2[0] + TREE_2[1] - TREE_1[0] - TREE_1[1]) / 2, TRUNK_W, 2),
             ("m2", abs(centre - vrd_x), tree_w, 2),
             ("m3", HEIGHT - sum(TREE_2) / 2, TRUNK_W, 4)]
    cut_counts = [(n, 1) for n in unit_cuts[k]] + [(n, 2) for n in tree_cuts[k // 2]] + [(pin_cuts, 4)]
    volts = sum(RSHEET[m] * length / width * units for m, length, width, units in wires)
    volts = (volts + sum(RVIA / n * units for n, units in cut_counts)) * UNIT_A
    return sum(wire[1] for wire in wires), [n for n, _ in cut_counts], volts


for k in range(4):
    length, cut_counts, volts = unit_path(k)
    print("path m%d to vrd: %.2f um of metal, cuts %s, %.3f mV at 120 uA a unit"
          % (k, length, " ".join(str(n) for n in cut_counts), volts * 1e3))

print("size %.2f %.2f" % (WIDTH, HEIGHT))
for name in ("vdd", "vss", "rng", "m0", "m1", "m2", "m3", "vrd"):
    x1, x2 = pins[name]
    print("port %s %.3f %.2f %.2f" % (name, (x1 + x2) / 2, HEIGHT, x2 - x1))
layout.write(OUT)

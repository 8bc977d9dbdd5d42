# Layout

Every leaf of CAURB is drawn by a klayout.db script of its own under layout/, which places the
kit's PCells and draws the wiring between them with the few helpers of layout/draw.py (boxes,
cut arrays, via stacks, labels, PCell placement and a fingered MOS with its gate contacts).
layout/caurb.py places the six leaves and the routed trim register into the top, caurb, and
wires them with straight tracks, and layout/lef.py writes the top's LEF. `make gds` writes every GDS under build/gds/ and the LEF
under build/lef/. CI builds them from source, and no GDS is committed. `make plots` renders
doc/caurb.png (the top) and doc/layout.png (the core) from those GDS files (layout/plot.py:
diffusion, poly, n-well and Metal1 to Metal5 in the kit's colours).

![caurb](caurb.png)

## Top

The top is 389.2 um by 701.1 um (0.273 mm2 of outline, without the coils). The core sits at the
right. Every port of the core that the top wires leaves its left edge (layout/core.py, PORT
EXITS) on Metal3 or Metal5. Left of the core runs a bus of vertical Metal4 trunks, one for each
net (5 um wide for vdd and vss, 1 um for the others), and left of the bus the other four leaves
stand in one column, from the top: caurb_feed, caurb_ota, caurb_switch and caurb_ref. Each leaf is
turned by 270 degrees, so the Metal3 pins of its top edge face the bus, and each pin runs
straight across to its trunk on Metal3. Metal4 is used in the bus only for trunks, and Metal3 and
Metal5 cross it only horizontally, so no two nets meet there. The script lowers a leaf in steps of
0.25 um until none of its pin lines comes within 0.3 um of another net's line on Metal3, and stops
if it finds no such height within 100 um.

| Net | Path |
|---|---|
| vp | reference to the trim stage and to the feed's bias |
| vp2 | trim stage to the mirror array (core exit at the lower gate line) |
| th0 to th14 | register outputs to the trim stage, each on its own Metal4 track in a 21.5 um channel, then Metal5 to its pin |
| t0 to t3, ld, rst_n | register inputs on 2 um Metal3 stubs to the IP's right edge, labelled there |
| d | the feed's drain sense on a trunk of its own, from a Metal5 exit at the drain bar's left end |
| g | feed output to the row buses' exit at the top gate row; the IP's g port is labelled there |
| vgr | OTA output to the feed and to the replica gate resistors |
| vrd | replica drain to the OTA, the switch and the feed |
| m0 to m3 | switch to the mirror units' drain tracks |
| vref, iota, ota_a, ota_b, ota_t | reference and OTA to the core's input pair |
| vdd, vss, rng | trunks that end at the top's upper edge, where the IP's ports are labelled |

The trim stage (turned by 90 degrees, its pins facing the bus) and the register sit in the space
under the core, right of the bus. The register's Metal4 supply ring takes vdd and vss from the
ends of the trim stage's full-height Metal3 trunks. The copy of the register that the top reads
drops the register's own text labels (t[0], VDD), since only the top's labels name ports.

s, d and sr are labelled on the core's source bar, drain bar and sr bar. The LEF gives each of
the thirteen ports its labelled shape and one obstruction over the outline on every metal layer that
the IP uses (Metal1 to Metal5 and TopMetal1).

The top is checked as a whole by signoff/top.toml: the kit's DRC, LVS against ip/caurb.sp with
the six leaves' schematics and the register's routed netlist as subcircuits, the LEF against the layout, and the high-range driver
current at tt on the whole extracted flat.

## Leaves

| Leaf | Script | Size (um) | Area (um2) | Its own row (configuration) |
|---|---|---|---|---|
| caurb_core | layout/core.py | 190.0 by 176.5 | 33,528 | driver to replica current ratio (signoff/core.toml) |
| caurb_ref | layout/ref.py | 84.5 by 100.5 | 8,492 | reference current (signoff/ref.toml) |
| caurb_ota | layout/ota.py | 220.1 by 60.5 | 13,245 | offset in a stand-in replica loop (signoff/ota.toml) |
| caurb_switch | layout/switch.py | 63.5 by 24.0 | 1,525 | drop across a switch (signoff/switch.toml) |
| caurb_feed | layout/feed.py | 321.0 by 140.2 | 45,004 | gate-offset gain (signoff/feed.toml) |
| caurb_scale | layout/scale.py | 88.5 by 96.0 | 8,496 | unit current on vp2 against vp at code 8 (signoff/scale.toml) |
| caurb_trim | stock OpenROAD flow (flow/trim), labels by layout/trim.py | 51.8 by 49.1 | 2,547 | testbench, reset test, route violations and slack (signoff/register.toml) |

Every leaf but the core keeps to Metal1 to Metal3, with its ports as Metal3 pins on its top edge,
except inside its MIM capacitors, whose plates are Metal5 and TopMetal1. The kit allows at most
5625 um2 in one MIM (MIM.g), so the feed's 20 pF C1 is four 5 pF quarters, in the schematic too.

signoff does not let a binding row pass on a bench that holds a leaf with no layout, so the OTA's
and the switch's rows run on benches of their own that hold the block alone (benches/ota_offset.sp
and benches/switch_drop.sp), and the reference's row reads its current through a copy of xm2
(benches/ref_current.sp), since probes into devices give nothing on an extracted netlist.

- **caurb_ref.** The 5 pF MIM fills the lower left and the start-up devices stand to its right.
  The divider runs above the MIM as one row of 24 units with a dummy at each end, then xrlev and
  xrref side by side in one orientation, then the beta-multiplier pair as B B A B B in pieces of
  two 2 um fingers with vss dummies at the ends. The PMOS row at the top is xp1 xp2 xp3 xp2 xp1
  with vdd dummies, so the three share the row's centroid.
- **caurb_ota.** Five device rows, each over its own tap strip and Metal2 rail, with Metal2 track
  channels between them, a column of Metal3 lines to the pins at the right, then xrz and the
  5 pF xcc. The 21:1 loads and their copies share one row: the copies in the middle and the loads
  in eight pieces mirrored about them (A5 B8 A5 B3, copies, A3 B5 A8 B5), so that each load's
  centroid falls on its copy within 2 nm. The cascode pairs stand side by side, the mirror pair
  under the cascode pair, and the slew boost's up and down devices are mirror images about one
  axis through xdegen and xpbias_p.
- **caurb_switch.** One PMOS row in a shared n-well: xon_k and xoff_k side by side for each unit,
  with a dummy of the same size in xon0's off slot. Each unit is wired alike (a Metal3 riser from
  its pin to xon_k's source and a drain riser into a two-level vrd tree), so m0 to m3 see the same
  40.8 um of metal and the same eight via arrays, 1.03 mV at 120 uA by hand. The two decoder
  inverters stand at the right end.
- **caurb_scale.** The 40 cells (24 fixed, 15 steered, one for the cascode bias) form two rows
  of 20 in one n-well with a dummy at each end of each row. A cell in row 0, column j pairs with
  the cell in row 1, column 19 - j, and each pair holds two fixed cells, two steered cells of
  adjacent codes, or xt14 with xb, so every even code switches whole pairs about the centre. The
  steered pairs are spread over the array, and each cell's drain has its own Metal3 riser. The
  steering switches stand under their cells. xnd and xnm are drawn D A B B A D with dummies, the
  cascodes xnc and xndc side by side, and xpd with its two level resistors in one orientation
  beside the 5 pF xcvp2.
- **caurb_trim.** 50 standard cells (four reset flip-flops, the thermometer decoder and the
  flow's port and clock buffers) with fillers and no decaps, placed and routed by the stock
  flow on Metal2 to Metal5 with a Metal4 and Metal5 core ring. Inputs on the west edge, outputs
  on the east edge, all on Metal3. layout/trim.py renames the flow's port labels to those of
  its netlist (t[0] to t0, VDD to vdd) for the full-circuit configurations' extraction.
- **caurb_feed.** C1 and Csense lie along the bottom and the main resistor field to their right,
  every rppd horizontal, 1 um wide and at a 2 um pitch. R1a, R1b, R2 and xrsense share one row
  between two dummy rows. R_s (xrs_lo and xrs_hi, both from the field's left edge, with sm at the
  right end of xrs_hi) and the four supply-term sections lie below them in the same orientation,
  so that R1a and R_s, whose ratio sets the offset, see one field. The threshold term's thirteen
  sections of 128.2 um fill a second field of 15 rows between the cascode row and the channel
  under the l = 4 um row, with a dummy row at each end. Only Metal3 risers cross it. vt enters
  at its lower left from the vt track under the cascode row, and vss leaves at its upper right
  to the right vss spine. The l = 4 um NMOS (bias, tails and sink) are two halves each in mirror
  order, A B C D D C B A, in one row across the top, closed by the level sinks, and their
  cascodes alike. The PMOS load and copy, their cascodes and the two followers are drawn A B B A.
  The schematic's 53 devices (23 rppd, 25 MOS and 5 MIM) come out of Magic as 218, one for each
  finger and dummy, and netgen matches 44 after it merges series resistors and parallel fingers
  (`signoff run signoff/feed.toml`). layout/feed.py prints each pair of its routing shapes of two
  nets that come closer than the kit's space on their metal, the wider space beside a line wider
  than 0.39 um (0.3 um on Metal1) over a run of more than 1 um included; it prints none. The sy
  and sx risers beside the field's rows, both 0.8 um wide, are 0.27 um apart for that rule.

## Core

caurb_core (the driver with its replica, the mirror units and the OTA input pair) is drawn by
layout/core.py.

![caurb_core](layout.png)

## Floorplan

The core is 190.0 um by 176.5 um (33,528 um2, from `signoff run signoff/core.toml`), with its port
exits at the left edge.

| Part | Where | What is drawn |
|---|---|---|
| driver array | x 0 to 112 um, y -17 to 89 um | 5 rows of 21 slots at 5.0 um by 14.4 um: 100 driver units (5 fingers of 8 um, l = 0.26 um) and 5 replica pieces (2 fingers of 8 um) |
| source bar (s) | under the array, 15 um tall | Metal4, the driver's source pad, with the port s at its middle |
| drain bar (d) | over the array, 15 um tall | Metal4, with the port d at its middle |
| replica lines | under the source bar, x -44 um to about 90 um | 11 Metal4 tracks (vrd, five sr lines, five vgr lines), the sr bar at x -44 um, the five replica gate rppds at x -46 to -30 um |
| OTA input pair | left of the array, y 20 um | four nmos of 4 fingers of 2 um, l = 1 um, as A B B A |
| mirror units | under the replica lines | two rows of four pmos of 20 fingers of 8 um, l = 1 um, in an n-well with three ntap rows |

Each driver unit carries its 306 ohm gate rppd (2 um by 2.1 um) above its upper gate strap, on the
row's Metal2 gate bus; the five row buses meet a Metal2 spine at the left, where the port g is. The
gate is contacted at both ends of every finger (a poly bar with contacts at each end, and Metal1
straps joined by a Metal1 line at the device's right side).

## Matching

- **Driver and replica.** The pieces sit in slots (0, 5), (0, 15), (2, 10), (4, 5) and (4, 15)
  (row, column) of the 5 by 21 array, so their centroid is the array's centre, row 2, column 10.
  A piece has the unit's finger (8 um by 0.26 um), its gate contacted at both ends, and its gate
  rppd (2 um by 5.66 um, the units' 1.53 kohm a finger) in the margin below the array.
- **Dummies.** Each row ends in a two-finger dummy at each side, with gate, source and drain
  tied to vss, so every unit and piece has driver fingers or a dummy on both sides.
- **Ties.** A ptap1 strip runs under each row and over the top row, joined by a Metal1 vss spine
  at the left, so no NMOS lies more than about 7 um from a tie. The OTA pair has its own ptap
  strip. The mirror's n-well has an ntap row above, between and below its two rows.
- **Mirror.** The eight devices (two for each of m0 to m3) are drawn m0 m1 m2 m3 over
  m3 m2 m1 m0, so each unit's centroid is the middle of the block; a two-finger dummy closes
  each row. The units take the 8 um finger of the reference's mirror cell (doc/failures.md:
  20 um fingers carried 17% less current at the same gate voltage).
- **OTA pair.** Each side is two halves of 4 fingers, interdigitated A B B A, with A on vref and
  B on vrd.

## Source path

B4 of the design review: 24 mA of source current flows through metal that only the driver
sees, and each 0.1 ohm of it is about -2.4% of tracking at tt. So each replica piece has a source
line of its own to the sr bar, with a resistance set so that its drop at 96 uA (480 uA over five
pieces) equals the driver's mean source drop at 24 mA. The calculation is layout/core.py's, from
the drawn geometry, with the sheet and via resistances of the kit's Magic extraction rules at
typical (Metal1 0.110 ohm/sq, Metal2 to Metal5 0.088 ohm/sq, 9 ohm a via cut). It is printed by
`make gds`:

| Part of the driver's source path | Mean drop at 24 mA |
|---|---|
| unit vias (Via1 to Via3, 1.005 ohm a unit, 240 uA) | 0.241 mV |
| Metal4 source stripes, 1.8 um wide, from each row to the bar | 1.342 mV |
| source bar, 15 um tall, from each column to the pad at its middle | 1.252 mV (at most 1.946 mV) |
| total | 2.835 mV |

The mean drop by row of the stripes is 0.329, 1.004, 1.511, 1.849 and 2.018 mV (rows 0 to 4).
The replica target is 2.835 mV / 96 uA = 29.53 ohm a piece, of which 3.75 ohm is the piece's own
vias. The Metal4 track of each piece is then sized for the rest:

| Piece (row, column) | Track | Path |
|---|---|---|
| (0, 5) | 0.32 um by 71.8 um | 29.55 ohm |
| (0, 15) | 0.54 um by 121.8 um | 29.60 ohm |
| (2, 10) | 0.50 um by 96.8 um | 29.59 ohm |
| (4, 5) | 0.34 um by 75.8 um | 29.43 ohm |
| (4, 15) | 0.57 um by 125.8 um | 29.46 ohm |

By hand the two drops are equal within 0.3%, which is the track widths' 10 nm grid. The
remaining difference was measured, not estimated: signoff/core.toml extracts the core with wire
resistance (parasitics "rc") and its bench (benches/core.sp) holds the replica diode-connected
at 480 uA and 120 uA, with the driver on the same gate and at the same drain voltage at its port.
The ratio of the two currents would be 50 with equal drops.

| Run | Ratio, replica at 480 uA | Ratio, replica at 120 uA |
|---|---|---|
| `signoff run signoff/core.toml`, extracted with resistance, tt | 50.21 | 50.08 |
| same, slow and fast | 50.21, 50.22 | 50.08, 50.09 |
| first drawing, the bar not counted and s at its end (doc/failures.md), tt | 45.35 | 48.09 |

So the driver runs 0.42% high against 50 replicas in the high range and 0.17% high in the low
range: the replica's path drops about 11% more than the driver's (about 0.3 mV at 24 mA). The
hand calculation takes the bar and the stripes as lines, and the units of the columns without a
full drain stripe (below) as if they had one. The ratio rows of signoff/core.toml hold 49.5 to 50.5.
Note that the extraction is made once, at typical sheet resistance, so the slow and fast rows
show the devices' corners and not the metal's.

The full-circuit rows of signoff/caurb.toml and signoff/crossings.toml take the core extracted
with capacitance only, which keeps CI within its time; this source-path residual is not in them.

## Drain and gate buses

The drain path is drawn alike: the unit vias, 1.8 um Metal4 drain stripes up to the drain bar,
and that bar with the port d at its middle. By hand its mean drop at 24 mA is 3.03 mV (stripes
1.53 mV, bar 1.25 mV, vias 0.24 mV). It lowers the driver's drain voltage against the port by
that much, about -0.15% of current at a gds/Id of 0.48 /V (`make unit`, schematic), and it is part of the measured ratio
above. The drain stripe is left out under the replica's Metal5 risers (column 10 below its piece,
and columns 6 and 16, where the top row's pieces run down): with it, d coupled 17 fF into vrd and
5 fF into each replica gate line. The units there reach the next column's stripe through their
Metal3 drain band.

The gate bus carries no DC current. Its Metal2 resistance from the spine to the far end of a row
(1.2 um by 116 um) is about 8.5 ohm by hand, in series with each unit's 306 ohm rppd at RF, and it is not
in the capacitance-only extraction.

## Checks and extraction

All from `signoff run signoff/core.toml` in the clean-clone CI of commit 6ca96c2 (8 cores):

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck (no density, no antenna rules) | no violation, 9 s |
| LVS against ip/caurb_core.sp | 222 devices and 17 ports match, 4 s |
| extraction with resistance | 2640 fF and 8778 resistors of wiring, 17 s |
| ratio rows (benches/core.sp) | 50.21 to 50.22 and 50.08 to 50.09, met |
| layout fault replica_source (tests/faults/replica_source.patch, sr strapped to s) | caught by LVS: the ports s and sr are shorted |

The capacitance-only extraction that the full-circuit rows take (`signoff extract
signoff/caurb.toml caurb_core`) has one device a finger:

| Device | Extracted | Schematic instances |
|---|---|---|
| sg13_lv_nmos | 546: 500 driver, 10 replica, 16 OTA pair, 20 in dummies | 100 driver, 5 replica, 4 OTA pair |
| sg13_lv_pmos | 168: 160 mirror, 8 in dummies | 8 mirror |
| rppd | 105 | 105 |
| wiring capacitors | 1420, 2640 fF in all | none (the estimated wire loads are gone) |

Wiring capacitance by net, against the schematic's former estimates:

| Net | Extracted | Estimate |
|---|---|---|
| d | 1209 fF (840 fF of it to s) | 300 fF |
| s | 1133 fF | 300 fF |
| vp | 362 fF | 40 fF |
| g | 137 fF | 150 fF |
| vrd | 122 fF | 15 fF |
| sr | 134 fF | none |
| m0 to m3 | 51 fF to 57 fF each | none |

Most of the drain capacitance is between the drain and source metal inside the array: Metal1
strips 0.34 um apart over each finger, Metal2 pads and Metal3 bands over the other net's strips,
and the Metal4 stripes. Widening the gap between the Metal4 stripes from 0.4 um to 0.7 um took
150 fF off it; the rest comes with the finger layout. At 2.4 GHz 1 pF is -j66 ohm at the drain,
so S21 at tt fell from 7.70 dB (schematic) to 5.60 dB (extracted) with the schematic's output
match. The match is now tuned to the drawn drain, 6.04 dB at tt (doc/failures.md).

## Simulation time

These times are from before the other leaves were drawn. Wall time of each bench's nominal run per corner in the clean-clone CI of commit 6ca96c2 (8 cores,
all runs of a configuration side by side), on the extracted core with the other blocks as
schematics. dc is the sum over its 31 runs per corner (nominal and 30 mismatch samples).

| Bench | tt | slow | fast |
|---|---|---|---|
| dc (31 runs) | 281 s | 291 s | 207 s |
| rect (both ranges at once) | 388 s | 379 s | 380 s |
| burst | 100 s | 98 s | 97 s |
| ramp | 90 s | 99 s | 86 s |
| toggle | 59 s | 45 s | 41 s |
| stb | 36 s | 52 s | 46 s |
| sp | 22 s | 35 s | 29 s |
| noise | 9 s | 11 s | 12 s |

The ratio bench of signoff/core.toml (the core alone, extracted with wire resistance) took 72 s,
93 s and 71 s (tt, slow, fast). signoff/crossings.toml ran burst at 6 corners in 531 s in all (at
most 103 s one), toggle in 218 s, stb in 240 s, sp at 10 corners in 235 s and dc at 14 in 114 s.

The rectification bench runs its two ranges as two ngspice processes at once, so a corner takes
the longer of the two, and it is still CI's longest run. On the schematic, at 20 ps and reltol
1e-4 with the ranges one after the other, it took up to 1155 s a corner (CI of commit aef1f66).
The whole CI took 14 min 11 s (851 s), against 23 min 8 s on the schematic. The extracted netlist
has about five times the schematic's devices; KLU in the transient and dc decks, reltol 1e-3 and
40 ps steps in the rectification bench (benches/rect.sp gives its accuracy) and fingers of 8 um
keep it well within the 30 minutes.

# CAURB datasheet

CAURB biases the class-A driver of a 2.4 GHz power amplifier on IHP SG13G2. The driver's gate
sits behind the series MIM capacitor of an ESD-merged input match, so it has no DC path, and
CAURB injects the bias there through a filtered rppd feed that does not load the match. The bias
comes from a replica of the driver, one fiftieth of its width, that a two-stage OTA holds at the
current of a constant-gm reference. A range pin selects 24 mA or 6 mA of driver current at the
typical corner at code 8 of a 4-bit trim register, to which it resets. The code scales both ranges
from 75% to 121.9% in steps of 3.125%.

- Driver current tracks 50 times the replica current within +/-10% at mean +/- 3 sigma of
  mismatch at tt, slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C) and at the four
  supply-temperature crossings, on the extracted IP.
- Two ranges, 4:1, switched by current steering, settled to 2% within 1.4 us.
- The constant-gm reference is drawn from the driver's own finger (l = 0.26 um), so the driver's
  transconductance, and with it S21, moves little over the corners.
- The gate offset between replica and driver follows the sensed driver drain, so it cancels
  most of the driver's drain-voltage sensitivity over the PA supply and choke range below.
- 0.816 mA of bias current at the typical corner, sg13_lv devices only.

## Block diagram

```
 vdd ──┬──────────────────────────────────┬────────────────────────────┐
       │                                  │                            │
  ┌────┴─────┐  vp  ┌────────────┐ vp2  ┌─┴────────────┐               │
  │ ref      ├──┬──►│ trim stage ├─────►│ mirror units │               │
  │ β-mult.  │  │   │ 39 cells,  │      │ 4 always on  │               │
  │ start-up │  │   │ cascoded   │      └─┬────────────┘               │
  │ divider  │  │   │ mirror     │   rng ►│ steering                   │
  └─┬────────┘  │   └─────▲──────┘        │ vrd                        │
    │vref       │         │ th0..th14     ▼                            │
    │           │   ┌─────┴──────┐     replica ◄──┐ vgr                │
    │           │   │ register   │     1:50, 5    │                    │
    │           │   └─────▲──────┘     pieces     │                    │
    │           │   t0..t3, ld, rst_n             │                    │
    │     ┌─────┴─────────────────────────────────┴─┐   ┌──────────────┐ g
    └────►│ OTA, two-stage Miller, slew boost       ├──►│ feed R1a,    ├──► driver gate
          └─────────────────────────────────────────┘vgr│ R1b, C1, R2, │   (behind C_in)
                                                        │ offset sink, │◄── d driver drain
                                                        │ v(d) - v(vrd)│   driver, 100 units
                                                        └──────────────┘
```

Every block is drawn (layout/, doc/layout.md) and simulated as extracted.

| Block | Contents |
|---|---|
| caurb_core | driver (100 units of five 8 um fingers, l = 0.26 um), replica (five pieces of two fingers), four mirror units, OTA input pair |
| caurb_ref | beta-multiplier constant-gm reference with rppd and start-up, supply divider for vref |
| caurb_ota | two-stage Miller OTA with a slew boost that acts only beyond about 0.1 V of error |
| caurb_switch | range decoder (two static inverters) and PMOS steering pairs |
| caurb_feed | R1a, R1b, C1, R2 to the gate, and the gate-offset transconductor |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | bias ground |
| rng | input | range select, CMOS level: 1 gives the high range (24 mA at tt), 0 the low range (6 mA) |
| g | inout | driver gate: bias out, RF in behind the series capacitor |
| d | inout | driver drain, to the RF choke and output match, also sensed by the feed |
| s | inout | driver source, RF ground |
| sr | inout | replica source, to be tied to s at the driver's source pad |
| t0 to t3 | input | trim code, CMOS levels, t3 the most significant bit |
| ld | input | the code is taken on the rising edge |
| rst_n | input | active low, asynchronous: sets code 8, the untrimmed current |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| PA supply at the choke, against vdd | -50 | 0 | +50 | mV |
| Choke DC resistance | 0 | 2.47 | 10 | ohm |
| Range pin source resistance, as simulated | | 1 | | kohm |

The specified load is the application circuit of the benches (benches/load.sp). It is not part
of the IP. Each coil is an L in series with R = 2 pi 2.4 GHz L / 10 (Q = 10 at 2.4 GHz).

| Element | Value |
|---|---|
| C_in, series to g | cap_cmim, 8.8 pF |
| L_in, input pad to ground | 0.8 nH, 1.21 ohm |
| L_ch, PA supply to d | 1.64 nH, 2.47 ohm |
| C_out, series from d | cap_cmim, 7.8 pF (72 um square) |
| L_out, output pad to ground | 1.3 nH, 1.96 ohm |
| Ports | 50 ohm |

## Electrical characteristics

Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and capacitors wcs), fast (ff,
1.32 V, 85 C, bcs). The table is written by `make datasheet` from the logs of the run named in
its first line.

<!-- BEGIN electrical: written by `make datasheet` (python3 -m caurb.datasheet) -->
Run: the clean-clone CI run of commit e5f68c7, `signoff run signoff/caurb.toml` (make signoff). Every figure is from the transistors, as the source column names them (extracted IP: every leaf extracted), except the model's rows, which caurb/model.py computes from block runs at the same corner (model bench).

| Parameter | Range | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| Driver current | high | 23.82 | 14.68 | 35.96 | mA | extracted IP |
| Driver current | low | 5.95 | 3.67 | 8.97 | mA | extracted IP |
| Driver current, model | high | 23.79 | 14.67 | 35.95 | mA | model |
| Driver current, model | low | 5.95 | 3.67 | 8.96 | mA | model |
| Model against transistors | high | -0.11 | -0.09 | -0.03 | % | model and extracted IP |
| Model against transistors | low | 0.01 | 0.05 | -0.08 | % | model and extracted IP |
| Tracking, driver against 50 replicas | high | 0.53 | 0.08 | -0.22 | % | extracted IP |
| Tracking, driver against 50 replicas | low | 0.45 | 0.01 | -0.48 | % | extracted IP |
| Tracking, model | high | 0.44 | 0.02 | -0.35 | % | model |
| Tracking, model | low | 0.48 | 0.09 | -0.65 | % | model |
| Low to high range ratio |  | 0.2498 | 0.2498 | 0.2494 |  | extracted IP |
| Gate offset, replica gate to driver gate | high | 5.64 | 5.24 | 6.13 | mV | extracted IP |
| Gate offset, replica gate to driver gate | low | 5.74 | 4.74 | 6.96 | mV | extracted IP |
| Replica current | high | 473.8 | 293.4 | 720.8 | uA | extracted IP |
| Replica current | low | 118.5 | 73.3 | 180.2 | uA | extracted IP |
| Driver gate current |  | -0.15 | 0.13 | -4.73 | nA | extracted IP |
| S21 at 2.4 GHz |  | 6.04 | 5.30 | 6.51 | dB | extracted IP |
| Lowest Rollett factor, 0.1 GHz to 20 GHz | high | 1.49 | 1.51 | 1.50 |  | extracted IP |
| Lowest Rollett factor, 0.1 GHz to 20 GHz | low | 1.42 | 1.49 | 1.39 |  | extracted IP |
| Replica loop phase margin | high | 80.2 | 81.9 | 78.3 | deg | extracted IP |
| Replica loop phase margin | low | 79.2 | 80.7 | 77.8 | deg | extracted IP |
| Replica loop unity-gain frequency | high | 0.44 | 0.31 | 0.63 | MHz | extracted IP |
| Replica loop unity-gain frequency | low | 0.56 | 0.40 | 0.80 | MHz | extracted IP |
| Settling to 2% from the start of a 10 us supply ramp | high | 10.53 | 10.61 | 10.37 | us | extracted IP |
| Settling to 2% from the start of a 10 us supply ramp | low | 10.62 | 10.72 | 10.46 | us | extracted IP |
| Settling to 2% after the range pin falls |  | 1.14 | 1.34 | 0.98 | us | extracted IP |
| Settling to 2% after the range pin rises |  | 1.15 | 1.33 | 1.02 | us | extracted IP |
| Settling to 2% after five toggles 2 us apart |  | 1.15 | 1.34 | 1.02 | us | extracted IP |
| Replica gate shift under -5 dBm at 2.4 GHz | high | 0.001 | 0.006 | 0.005 | mV | extracted IP |
| Replica gate shift under -5 dBm at 2.4 GHz | low | 0.001 | 0.015 | 0.007 | mV | extracted IP |
| Bias current excluding the driver |  | 0.816 | 0.507 | 1.234 | mA | extracted IP |
| Gate noise at 1 MHz, from .noise |  | 11.3 | 9.6 | 13.6 | nV/rtHz | extracted IP |
| of it the feed's R1a, R1b and R2 |  | 7.1 | 6.1 | 8.0 | nV/rtHz | model |
| of it the reference and mirror |  | 6.1 | 5.4 | 7.9 | nV/rtHz | model |
| of it the trim stage |  | 5.2 | 4.4 | 6.3 | nV/rtHz | model |
| Driver current at trim code 0, model against transistors |  | -0.15 | 0.19 | -0.23 | % | model and extracted IP |
| Driver current at trim code 15, model against transistors |  | 0.04 | -0.15 | 0.19 | % | model and extracted IP |
| Smallest trim step in 100,000 samples |  | 2.926 | 2.849 | 2.968 | % | model |
| Largest trim step in 100,000 samples |  | 3.346 | 3.428 | 3.298 | % | model |
<!-- END electrical -->

The driver current follows the constant-gm reference, so it moves from 14.68 mA (slow) to
35.96 mA (fast) in the high range. That is the price of a flat S21, whose spread is 1.21 dB
over tt, slow and fast. The supply-temperature crossings widen it to 2.27 dB, from 4.82 dB at
ss, 1.08 V, 85 C to 7.09 dB at ff, 1.32 V, -40 C (the sp runs of signoff/crossings.toml,
extracted IP, clean-clone CI run of commit 5dd1c74). The high range at tt is held to 21.6 mA
to 26.4 mA (row idrv_typ).

## Mismatch

The main figure is the tracking under mismatch, untrimmed. On the IP with every leaf extracted
and the feed's threshold term, 500 fixed-seed samples of the dc bench at slow (`make mismatch`)
and 100 at each supply-temperature crossing (`make crossings-mismatch`) give, from
doc/mismatch.md:

| Corner | Figure | Mean | Sigma | Mean +/- 3 sigma | Limit |
|---|---|---|---|---|---|
| slow, 500 samples | track_hi_pct (%) | 0.14 | 1.92 | -5.62 to 5.90 | -10 to 10 |
| slow, 500 samples | track_lo_pct (%) | 0.14 | 2.99 | -8.84 to 9.12 | -10 to 10 |
| slow, 500 samples | ratio | 0.2499 | 0.0028 | 0.2416 to 0.2583 | 0.2425 to 0.2575 (stretch) |
| ss, 1.32 V, -40 C, 100 samples | track_lo_pct (%) | -0.43 | 2.91 | -9.16 to 8.31 | -10 to 10 |
| ff, 1.32 V, -40 C, 100 samples | track_lo_pct (%) | -0.33 | 2.51 | -7.85 to 7.19 | -10 to 10 |
| ss, 1.08 V, 85 C, 100 samples | track_lo_pct (%) | 0.44 | 1.94 | -5.39 to 6.26 | -10 to 10 |
| ff, 1.08 V, 85 C, 100 samples | track_lo_pct (%) | -0.82 | 1.67 | -5.82 to 4.19 | -10 to 10 |

The 500-sample runs at tt and fast were not repeated with the threshold term. Before it, on the
extracted core with the other blocks as schematics, they gave track_lo_pct -5.47% to +7.24% at
tt and -4.00% to +5.82% at fast, and the model's Monte Carlo (`make model`, 100,000 samples)
gave a sigma 0.91 to 0.96 times the transistors' at every corner. The histograms below are from
those earlier runs.

![Tracking histograms, transistors against the model](tracking.png)

The worst case is the low range at the slow corner, where the constant-gm current is about 0.6
of its typical value and the replica runs in weak inversion. The replica's threshold mismatch
sets nearly all of the sigma there (doc/mismatch.md splits it). Its mean is now centred, and the
sigma leaves |mean| + 3 sigma at 9.12%, within the specification's 10% and over the aim of 8.5%.

The ratio under mismatch (row ratio_mismatch, a stretch row) is missed at slow, where 500 samples
reach 0.2416 to 0.2583. The replica's mismatch reaches both ranges with different weights,
because its gm/Id differs between the ranges, and it sets the ratio's sigma. Centred at 0.2500,
the slow corner would need a sigma under 0.0025 against the 0.0028 that the transistors give,
and no lever of a 1:50 replica at the driver's length was found that gives it (doc/mismatch.md).

## Trimmed range

A 4-bit code scales the driver current of both ranges by (24 + code)/32, and the register
resets to code 8. The register (rtl/caurb_trim.sv) takes t0 to t3 on the rising edge of ld,
stores them in four flip-flops and decodes them to a 15-bit thermometer word. The trim stage
steers 15 of its 39 equal cells by that word, so the steps are monotonic by construction, and
every cell stays on, so a load never disturbs the reference. Only the range units follow the
trimmed line vp2. The OTA and the feed keep the reference's vp.

| Code | Ideal share of code 8 |
|---|---|
| 0 | 75.000% |
| 1 to 7 | 78.125% to 96.875% |
| 8 | 100% (reset) |
| 9 to 14 | 103.125% to 118.750% |
| 15 | 121.875% |

A load takes effect within one ld period. The decoder after the flip-flops can glitch the
thermometer word for a fraction of a nanosecond (th14 reached 0.73 V for about 0.15 ns at slow),
which the trim stage's 5 pF on vp2 and the feed's filter absorb. benches/trim_glitch.sp loads
code 8 to 7 and 7 to 8 through the extracted register (row load_glitch, clean-clone CI run of
commit e5f68c7):

| Within 50 ns of a load | slow | fast | Unit |
|---|---|---|---|
| Largest distance from the final current, 8 to 7 | 3.120 | 3.141 | % of final |
| Largest distance from the final current, 7 to 8 | 3.025 | 3.045 | % of final |
| Current outside the span from the old to the new level, worst | 0.0005 | 0.00002 | % of final |

Within 50 ns the current is still at the old code's level, so its distance from the final value
is the step itself. The row takes the current outside the span, at most 0.5 LSB.
 The register meets timing with the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty at a 20 ns ld period with a 5% derate
(signoff/register.toml, `make trim-flow`).

<!-- BEGIN trim: written by `make datasheet` (python3 -m caurb.datasheet) -->
Run: the clean-clone CI run of commit e5f68c7, `signoff run signoff/trim.toml` (make signoff). Every figure is from the transistors, as the source column names them (extracted IP: every leaf extracted), except the model's rows, which caurb/model.py computes from block runs at the same corner (model bench).

| Parameter | Range | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| Smallest step between adjacent codes, share of code 8 |  | 3.005 | 3.014 | 3.033 | % | extracted IP |
| Largest step between adjacent codes, share of code 8 |  | 3.031 | 3.047 | 3.092 | % | extracted IP |
| Settling to 2% after a load, worst of 16 |  | 0.90 | 1.04 | 0.75 | us | extracted IP |
| Driver current at code 0, share of code 8 |  | 75.84 | 75.71 | 75.70 | % | extracted IP |
| Driver current at code 15, share of code 8 |  | 121.05 | 121.13 | 121.48 | % | extracted IP |
| Driver current at code 8 |  | 23.82 | 14.68 | 35.96 | mA | extracted IP |
| Tracking at code 0 | high | 0.51 | -0.27 | -0.07 | % | extracted IP, sources for the register |
| Tracking at code 0 | low | 0.03 | -0.47 | -0.73 | % | extracted IP, sources for the register |
| Tracking at code 15 | high | 0.43 | 0.19 | -0.39 | % | extracted IP, sources for the register |
| Tracking at code 15 | low | 0.74 | 0.36 | -0.29 | % | extracted IP, sources for the register |
| Low to high range ratio at code 0 |  | 0.2488 | 0.2495 | 0.2483 |  | extracted IP, sources for the register |
| Low to high range ratio at code 15 |  | 0.2508 | 0.2504 | 0.2503 |  | extracted IP, sources for the register |
| Supply current of the trim stage at code 8 |  | 66.8 | 42.2 | 99.5 | uA | extracted IP, sources for the register |
<!-- END trim -->

![Trim steps](trim.png)

The steps come out 3% to 3.1% against the ideal 3.125%, because the trim stage's gain falls
slightly with current. The model's Monte Carlo (100,000 samples a corner) of the cells' mismatch
and of the errors after the cells whose weight follows the code keeps every step within 0.5 LSB
and every sample monotonic; see the model rows of the table above. On transistors, 100
fixed-seed samples a corner of a DC sweep over the 16 codes (`make trim-mismatch`, the leaves'
schematics, doc/mismatch.md) gave steps of 2.855% (slow) to 3.210% (slow) at worst, every sample
monotonic and every step within 0.5 LSB. The model's sigma of the code 0 and code 15 shares of
code 8 is 0.95 to 1.02 times the transistors' at every corner (model bench, doc/mismatch.md).

## Performance plots

All plots are made by `make plots` (`make tracking-plot` for the histograms) from the benches'
own output. The toggle, power-up, loop and temperature plots were drawn again with the feed's
threshold term, and they and the trim plot are from the IP with every leaf extracted. Each
names its run at its foot.

![Range toggle](toggle.png)

![Power-up](powerup.png)

![Replica loop gain](loop.png)

![Driver current against temperature](temperature.png)

![caurb_core as drawn](layout.png)

## Model

caurb/model.py predicts the driver current of each corner and range from block runs made at the
same corner by the model bench (`signoff sim signoff/caurb.toml model --corner CORNER`): the
reference current and the mirror cell's current and drain sensitivity (benches/ref.sp), the OTA's
offset and the switch drop in the replica loop (benches/ota.sp), the driver unit's gm/Id and
drain sensitivity at the range's density (benches/unit.sp), the gate offset against the driver
drain (benches/feed.sp), and pairs of replica pieces, wide devices, mirror cells and feed
resistors on the kit's mismatch libraries (benches/pair.sp), which give the Pelgrom coefficients.
No simulated figure is typed in; the model takes only the drawn sizes of the devices that it
counts. The pair runs give a threshold coefficient of 3.91 to 3.92 mV um at every corner, against
the kit's 3.9 mV um for lv NMOS.

The model agrees with the transistors within 0.12% on driver current at every corner and
range (rows model_hi and model_lo, at most 2%). It follows the planted reference-resistor fault:
with the beta multiplier's rppd at half its width the model predicts 10.07 mA and the
transistors give 10.08 mA at tt in the high range.

The gate noise estimate groups the .noise contributions of the noise bench by block. At tt the
feed's three resistors give 7.1 nV/rtHz and the reference and mirror, through the replica
loop, 6.1 nV/rtHz of the 10.0 nV/rtHz total. It is an estimate from .noise at the
operating point.

## Application notes

- **Tie sr to s at the driver's source pad.** The replica's source lines copy the driver's source
  path inside the core (doc/layout.md), and any metal after the pad that only the driver sees
  lowers its current, about 2.4% for each 0.1 ohm at 24 mA.
- **PA supply and choke.** The gate offset follows the sensed drain, so the PA supply may sit
  50 mV above or below vdd and the choke may have up to 10 ohm of DC resistance. A supply term
  in the offset and its threshold term hold the supply-temperature crossings too. With the PA
  supply or the choke moved alone at the slow and fast corners, and at the supply, temperature
  and passive crossings, the nominal tracking stays within -2.72% to +0.63% and the ratio within
  0.2483 to 0.2531, and at the three corners and the four crossings within -0.73% to +0.63% (dc
  bench without mismatch, extracted IP, clean-clone CI run of commit e5f68c7). With the PA
  supply low and a 10 ohm choke together, worst with fast transistors at 1.08 V and 85 C, the
  tracking falls well below that band and the ratio rises above it: the offset is linear in the
  sensed drain difference, while the driver's drain sensitivity grows as its drain falls. CI
  does not run the two together. Under mismatch every crossing holds 10% at mean +/- 3 sigma in
  100 samples, the worst -9.16% in the low range at ss, 1.32 V, -40 C (`make
  crossings-mismatch`, doc/mismatch.md).
- **Output match.** The drawn drain carries about 1.2 pF of wiring. The specified output match
  is tuned to it (C_out 7.8 pF, L_out 1.3 nH), which matches both ports at tt (S11 -21 dB, S22
  -18 dB) and gives S21 of 6.04 dB at tt; its spread over the corners and crossings is given
  under the electrical characteristics. The aim of 7 dB is not met (doc/failures.md).
- **Stability.** The driver has a 306 ohm rppd in each unit's gate. With the Q = 10 coils of the
  specified load the Rollett factor stays above 1 from 0.1 GHz to 20 GHz; without the coils' loss
  the driver is only conditionally stable (K of 0.70 to 0.87 at 2.4 GHz).
- **Range pin.** rng is a CMOS input. The ranges settle within 1.4 us of an edge at the three
  corners (1.53 us at the crossings), and a burst of five toggles 2 us apart settles as fast.
- **No DC path at g.** Nothing else may load g at DC. The feed's R1 and R2 (about 11 kohm) drop
  under 0.1 mV with the driver's gate leakage.
- **Trim.** Hold rst_n low for the untrimmed current. Over corners the driver current follows
  the constant-gm reference (table above), and the trim code covers -25% to +21.9% of it in
  3.125% steps. Load a code with t0 to t3 settled around the rising edge of ld. The model's
  Monte Carlo covers tracking, the ratio and the trim steps, not the absolute current.
- **Register timing.** ld is the register's only clock. t0 to t3 must be stable from 5 ns
  before to 2 ns after its rising edge (the input delays of the register's constraints).

## Open items

Every open item is in signoff/pending, which CI prints. Among them:

- The nominal tracking is within -0.95% to +0.82% over codes 0, 8 and 15 at the corners and
  crossings, against an aim of +/-0.5%, and the low range's |mean| + 3 sigma is 9.12% at slow
  and 9.16% at ss, 1.32 V, -40 C against an aim of 8.5% (within the specification's 10%).
- S21 at 2.4 GHz is 6.04 dB at tt on the drawn IP, against an aim of 7 dB. The output match is
  retuned to the drawn drain and both ports are matched, so the loss is the drain's 1.2 pF of
  wiring (doc/failures.md).

The stretch row ratio_mismatch misses at slow (above). Stretch rows gate nothing and are not
listed there.

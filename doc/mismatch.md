# Mismatch

The main figure is how closely the driver current tracks 50 times the replica current, untrimmed,
under mismatch. The replica is 10 of the driver's 500 fingers (8 um, l = 0.26 um), drawn as five
separately placed pieces of two fingers against 100 driver units of five. The tables below are
from the IP with every leaf extracted (capacitance only) and the feed's threshold term; the sigma
sources further down are from the schematic. Every run uses signoff's fixed seeds.

## 500-sample runs

<!-- BEGIN table: written by `make mismatch` (python3 -m caurb.mismatch table) -->
Run: `signoff sim signoff/caurb.toml dc --corner CORNER --samples 500` for each corner, fixed seeds. The netlist column says whether the five leaves (IP) or caurb_core alone (core) were extracted.

| Corner | Figure | Extracted | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|---|
| slow | track_hi_pct (%) | IP | 0.14 | 1.92 | -5.62 | 5.90 |
| slow | track_lo_pct (%) | IP | 0.14 | 2.99 | -8.84 | 9.12 |
| slow | ratio | IP | 0.2499 | 0.0028 | 0.2416 | 0.2583 |
<!-- END table -->

The low range at slow is the worst case. With the feed's threshold term its mean is +0.14%,
against +0.80% in 200 samples before (design review, E5), but its sigma of 2.99% sets
|mean| + 3 sigma at 9.12%, against the aim of 8.5% (signoff/pending, tracking-margin) and the
specification's 10%. The first 30 samples, paired with the same samples of the CI run of commit
7e440f4, moved by -1.11% on average with a sigma of 0.44% and kept their spread (2.78% against
2.73%), so the feed's change moved the centre and not the sigma. The ratio under mismatch (the
stretch row ratio_mismatch) reaches 0.2416 to 0.2583 at slow, against 0.2425 to 0.2575.

The runs at tt and fast were not repeated with the threshold term (each takes about 6
CPU-hours). Before it, on the extracted core with the other blocks as schematics, they gave
track_lo_pct -5.47% to +7.24% at tt and -4.00% to +5.82% at fast at mean +/- 3 sigma, and on the
extracted IP at tt (commit 6230017) -6.00% to +6.97%.

## Supply-temperature crossings

The four crossings of supply and temperature run 100 fixed-seed samples each on the extracted
IP. Every crossing holds the main figure within 10% at mean +/- 3 sigma. The low range at ss,
1.32 V, -40 C reaches 9.16%, over the aim of 8.5%, and the other three stay within 7.85%.

<!-- BEGIN crossings: written by `make crossings-mismatch` (python3 -m caurb.mismatch crossings) -->
Run: `signoff sim signoff/crossings.toml dc --corner CORNER --samples 100` for each crossing, fixed seeds.

| Crossing | Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Lowest | Highest |
|---|---|---|---|---|---|---|---|
| ss_highv_cold | track_hi_pct (%) | -0.46 | 1.77 | -5.78 | 4.87 | -4.47 | 3.81 |
| ss_highv_cold | track_lo_pct (%) | -0.43 | 2.91 | -9.16 | 8.31 | -7.22 | 6.66 |
| ss_highv_cold | ratio | 0.2501 | 0.0030 | 0.2411 | 0.2590 | 0.2427 | 0.2578 |
| ff_highv_cold | track_hi_pct (%) | -0.23 | 1.50 | -4.74 | 4.28 | -3.73 | 3.39 |
| ff_highv_cold | track_lo_pct (%) | -0.33 | 2.51 | -7.85 | 7.19 | -6.33 | 5.62 |
| ff_highv_cold | ratio | 0.2498 | 0.0026 | 0.2419 | 0.2576 | 0.2432 | 0.2564 |
| ss_lowv_hot | track_hi_pct (%) | 0.58 | 1.21 | -3.05 | 4.20 | -2.42 | 3.62 |
| ss_lowv_hot | track_lo_pct (%) | 0.44 | 1.94 | -5.39 | 6.26 | -4.33 | 5.16 |
| ss_lowv_hot | ratio | 0.2497 | 0.0019 | 0.2439 | 0.2554 | 0.2451 | 0.2546 |
| ff_lowv_hot | track_hi_pct (%) | -0.67 | 1.03 | -3.75 | 2.40 | -3.25 | 1.95 |
| ff_lowv_hot | track_lo_pct (%) | -0.82 | 1.67 | -5.82 | 4.19 | -4.98 | 3.29 |
| ff_lowv_hot | ratio | 0.2497 | 0.0017 | 0.2445 | 0.2548 | 0.2455 | 0.2539 |
<!-- END crossings -->

## Trimmed range

The trim code moves the replica's density, so tracking and the range ratio are run at codes 0
and 15 as well, with 30 fixed-seed samples at each corner in CI (signoff/trim.toml, rows
track_hi_c0 to track_lo_c15). The step size and monotonicity under mismatch come from the
model: 100,000 samples a corner of the 39 cells' Pelgrom terms and of the errors after the cells
whose weight follows the code (below), which the model bench's pair runs give (rows
model_step_min, model_step_max and model_monotonic of signoff/caurb.toml).

On transistors, `make trim-mismatch` (not part of CI) takes 100 fixed-seed samples a corner of
benches/trim_codes.sp: a DC sweep over the 16 codes in the high range, with sources through
1 kohm in place of the register, which is logic and adds no mismatch. It runs on the leaves'
schematic netlists: a DC sweep sees no wiring capacitance and the drawn devices match the
schematics (LVS), and one sample takes about 30 s at tt against 3.6 min with every leaf
extracted. The nominal run at tt gave the same steps on both netlists to 0.0002 points (3.0227%
to 3.0427% schematic, 3.0228% to 3.0429% extracted). Each step is a share of the sample's own
code-8 current; a sample passes when every step is within 3.125% +/- 0.5 LSB, which also makes
it monotonic.

<!-- BEGIN trim: written by `make trim-mismatch` (python3 -m caurb.mismatch trim) -->
Run: `signoff sim signoff/trim.toml codes --corner CORNER --samples 100 --schematic` for each corner, fixed seeds: a DC sweep over the 16 codes in each sample, on the leaves' schematic netlists.

| Corner | Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Lowest | Highest |
|---|---|---|---|---|---|---|---|
| tt | smallest step (%) | 2.961 | 0.028 | 2.877 | 3.045 | 2.899 | 3.034 |
| tt | largest step (%) | 3.093 | 0.025 | 3.019 | 3.167 | 3.021 | 3.151 |
| tt | code 0 (% of code 8) | 75.727 | 0.148 | 75.282 | 76.171 | 75.418 | 76.194 |
| tt | code 15 (% of code 8) | 121.144 | 0.167 | 120.642 | 121.646 | 120.574 | 121.498 |
| slow | smallest step (%) | 2.944 | 0.038 | 2.829 | 3.059 | 2.855 | 3.044 |
| slow | largest step (%) | 3.125 | 0.034 | 3.022 | 3.228 | 3.024 | 3.210 |
| slow | code 0 (% of code 8) | 75.648 | 0.206 | 75.030 | 76.266 | 75.225 | 76.288 |
| slow | code 15 (% of code 8) | 121.171 | 0.235 | 120.466 | 121.876 | 120.368 | 121.668 |
| fast | smallest step (%) | 3.008 | 0.021 | 2.945 | 3.072 | 2.944 | 3.062 |
| fast | largest step (%) | 3.132 | 0.024 | 3.060 | 3.205 | 3.081 | 3.184 |
| fast | code 0 (% of code 8) | 75.585 | 0.116 | 75.235 | 75.934 | 75.337 | 75.930 |
| fast | code 15 (% of code 8) | 121.594 | 0.138 | 121.179 | 122.009 | 121.160 | 121.925 |

Samples with a step outside 3.125% +/- 0.5 LSB (a step down among them): tt: 0 of 100; slow: 0 of 100; fast: 0 of 100.
<!-- END trim -->

The model's Monte Carlo first took the trim cells' mismatch alone and treated everything after the
trim stage as one gain for every code. Against the 100 transistor samples above it gave about two
thirds of their sigma for code 0's and code 15's share of code 8 (model bench at commit 4f5bf1f,
100,000 samples a corner). What it left out are the errors whose weight follows the code. A
threshold offset moves a current by gm/Id times the offset, and gm/Id of every device after the
cells changes with the current that the code sets. At tt the driver unit's gm/Id is 15.9, 14.4 and
13.5 /V at codes 0, 8 and 15.

The model bench now finds these terms by block runs. benches/trim_bias.sp gives nd, ne and vp2 of
the trim stage alone at codes 0 and 15, two more unit runs give the replica's gate voltage at those
currents, and the pair deck (benches/pair.sp) runs every pair again at those biases. Each device's
move from code 8 to code 0 and to code 15 then has a covariance, which the bench sums over the
devices of each group by their drawn sizes and instance counts. caurb/model.py carries the sum to
every code, quadratic in the log of the code's current and zero at code 8, and multiplies each
code's current by it. The relative sigma of each group's move, in % of the code's current, from
the model bench after the change:

| Group | Devices | tt, code 0 | tt, code 15 | slow, code 0 | slow, code 15 | fast, code 0 | fast, code 15 |
|---|---|---|---|---|---|---|---|
| Core | driver against replica (5 pieces, 100 units) | 0.130 | 0.084 | 0.182 | 0.119 | 0.101 | 0.065 |
| Trim mirror | xnm against xnd | 0.071 | 0.046 | 0.099 | 0.064 | 0.055 | 0.036 |
| Range units | 8 mirror cells against xpd | 0.040 | 0.027 | 0.053 | 0.036 | 0.033 | 0.022 |
| Sum in the model | | 0.154 | 0.099 | 0.214 | 0.139 | 0.120 | 0.078 |
| Trim cells' drain (left out) | each cell in nd, at nd of the code | 0.00001 | 0.00001 | 0.00002 | 0.00001 | 0.00001 | 0.00001 |

The moves to code 0 and to code 15 are correlated at -0.9999 at every corner, as a threshold
offset gives. Three more terms were checked and left out:
- The cascodes xndc and xnc. In a scratch run at tt (400 copies of the cascoded mirror at nd
  and vp2 of codes 0, 8 and 15, on the mismatch library), the mirror's move to code 0 had a sigma
  of 0.0703% with the cascodes' mismatch and 0.0706% with it switched off (mm_ok=0), against
  0.071% from the pair run.
- The OTA offset. Its error at code 8 has a sigma of 0.013% at tt (model bench figures: slope
  0.027, gm/Id 14.4 /V, gds/Id 0.49 /V, sigma(v_os) 1.38 mV), so its change with the code is far
  below the table's terms.
- R1a against R_s in the feed. Its error at code 8 has a sigma of 0.077% at tt, and it moves with
  the code only as gm/Id and the driver's drain do (about 10% and 7% to code 0), which adds less
  than 1% to the sigma of the share.

The sigma of the share of code 8, in points, on transistors (the table above) and in the model
before and after:

| Corner | Code | Transistors | Model, before | Model, after | After over transistors |
|---|---|---|---|---|---|
| tt | 0 | 0.148 | 0.096 | 0.151 | 1.02 |
| tt | 15 | 0.167 | 0.114 | 0.166 | 1.00 |
| slow | 0 | 0.206 | 0.131 | 0.208 | 1.01 |
| slow | 15 | 0.235 | 0.157 | 0.231 | 0.98 |
| fast | 0 | 0.116 | 0.075 | 0.118 | 1.01 |
| fast | 15 | 0.138 | 0.090 | 0.131 | 0.95 |

Before and after are both `signoff sim signoff/caurb.toml model --corner CORNER` at each corner, at
commit 4f5bf1f with the feed as drawn before its threshold term, without and with these terms: the
model, on block runs of the extracted leaves.
Note that a sigma from 100 samples is itself uncertain by about 7%. The smallest step of the
model's 100,000 samples is now 2.926%, 2.849% and 2.968% at tt, slow and fast, and the largest
3.346%, 3.428% and 3.298%. The transistors' lowest step (2.899%, 2.855% and 2.944%) still lies
below the model's at tt and fast, because the model's steps are centred on 3.125% while the
nominal transistor steps at tt are 3.02% to 3.04%. The model rows keep their limits and stay well
inside them.

## Model Monte Carlo against the transistors

The model (caurb/model.py) draws, for each sample, the replica's and the driver's threshold and
length terms, the OTA's input-pair offset, the mirror cells and the feed's R1a and R_s, each
with the sigma that the model bench's pair runs give at the corner and the instance counts of the
netlist that the bench is given (ten replica fingers and 500 driver fingers in the extracted
core). The same draw feeds both ranges, with the coefficients of each range's density. It leaves
out the gate-offset transconductor's own devices (0.29% of the low range's sigma at slow in the
breakdown below), the OTA's loads and the reference.

<!-- BEGIN model: written by `make model` (python3 -m caurb.montecarlo) -->
Run: `make model`, the model bench (`signoff sim signoff/caurb.toml model --corner CORNER`) at each corner, then 100,000 model samples with seed 20261223 (python3 -m caurb.montecarlo). Transistors: the 500-sample table above.

| Corner | Figure | Transistors mean | Model mean | Transistors sigma | Model sigma | Model sigma / transistors' |
|---|---|---|---|---|---|---|
| tt | track_hi_pct (%) | 0.69 | 0.59 | 1.33 | 1.27 | 0.96 |
| tt | track_lo_pct (%) | 0.89 | 0.88 | 2.12 | 1.99 | 0.94 |
| tt | ratio | 0.2505 | 0.2507 | 0.0020 | 0.0019 | 0.93 |
| slow | track_hi_pct (%) | -0.18 | -0.26 | 1.89 | 1.78 | 0.94 |
| slow | track_lo_pct (%) | 0.04 | 0.05 | 2.91 | 2.72 | 0.94 |
| slow | ratio | 0.2505 | 0.2507 | 0.0027 | 0.0024 | 0.91 |
| fast | track_hi_pct (%) | 0.77 | 0.64 | 1.01 | 0.97 | 0.96 |
| fast | track_lo_pct (%) | 0.91 | 0.70 | 1.64 | 1.55 | 0.94 |
| fast | ratio | 0.2503 | 0.2502 | 0.0016 | 0.0015 | 0.94 |
<!-- END model -->

The model's sigma is 0.91 to 0.96 of the transistors'. The sources that it leaves out account for
about 1% of it. A sigma from 500 samples has a standard error of 3.2%, and each of the model's
pair runs (400 pairs) about 3.5%, so the gap is one to two of their combined standard errors. Its means
agree within 0.21%, which is the model's error on the nominal tracking.

The model runs below move one group of sources at a time. The ratio's sigma is the replica's:
with the replica's mismatch off it falls from 0.0024 to 0.0007 at slow, while the mirror cells
hardly count. The replica's threshold draw reaches the two ranges with different weights,
because its gm/Id is about 20 /V in the high range and 31 /V in the low range at slow. Centred at
0.2505, 500 samples at slow need a sigma under 0.0023 to keep mean +/- 3 sigma inside the
window, and the transistors give 0.0027. A replica and driver twice as wide at the same density
would give 0.0018, but at the product's 24 mA a wider driver runs at a lower density, where
gm/Id rises, and a 4.8 mm trial gained nothing on track_lo within the error of 160 samples
(doc/failures.md). The row stays printed as unmet at slow.

<!-- BEGIN levers: written by `make model` (python3 -m caurb.montecarlo) -->
| Corner | Model run | Sigma track_hi (%) | Sigma track_lo (%) | Sigma ratio | ratio, mean +/- 3 sigma |
|---|---|---|---|---|---|
| tt | as drawn | 1.27 | 1.99 | 0.0019 | 0.2452 to 0.2563 |
| tt | replica mismatch off | 0.19 | 0.30 | 0.0006 | 0.2490 to 0.2525 |
| tt | mirror cells off | 1.27 | 1.99 | 0.0018 | 0.2454 to 0.2561 |
| tt | replica and driver twice as wide at the same density | 0.91 | 1.42 | 0.0014 | 0.2466 to 0.2548 |
| tt | replica and driver four times as wide at the same density | 0.66 | 1.03 | 0.0011 | 0.2476 to 0.2539 |
| slow | as drawn | 1.78 | 2.72 | 0.0024 | 0.2434 to 0.2581 |
| slow | replica mismatch off | 0.27 | 0.40 | 0.0007 | 0.2485 to 0.2530 |
| slow | mirror cells off | 1.78 | 2.72 | 0.0024 | 0.2437 to 0.2578 |
| slow | replica and driver twice as wide at the same density | 1.27 | 1.95 | 0.0018 | 0.2453 to 0.2562 |
| slow | replica and driver four times as wide at the same density | 0.92 | 1.40 | 0.0014 | 0.2466 to 0.2549 |
| fast | as drawn | 0.97 | 1.55 | 0.0015 | 0.2456 to 0.2547 |
| fast | replica mismatch off | 0.15 | 0.24 | 0.0005 | 0.2487 to 0.2517 |
| fast | mirror cells off | 0.97 | 1.55 | 0.0014 | 0.2458 to 0.2545 |
| fast | replica and driver twice as wide at the same density | 0.69 | 1.11 | 0.0011 | 0.2468 to 0.2535 |
| fast | replica and driver four times as wide at the same density | 0.50 | 0.80 | 0.0009 | 0.2476 to 0.2528 |
<!-- END levers -->

## Extracted core against the schematic

The schematic of caurb_core has 222 device lines: 117 MOS instances (100 driver units, 5
replica pieces, 8 mirror devices, 4 OTA input halves) and 105 rppd. The extracted core has 819:
546 NMOS and 168 PMOS, one a finger (28 of them dummy fingers with every terminal on vss or vdd),
and the same 105 rppd, besides 1420 wiring capacitors (doc/layout.md).

The kit draws a device's threshold (delvto) and mobility (factuo) offsets once per instance with
a sigma of its coefficient over sqrt(w l), so cutting an instance into fingers leaves those terms
as they were: ten replica fingers of 8 um draw the same 0.855 mV as five pieces of 16 um. It draws
l and w once per instance with a fixed sigma (2 nm and 4 nm), so more instances average those
down. By the sensitivity table below, the replica's length term falls from 0.86% to 0.61% of
track_lo at slow and the driver's from 0.19% to 0.09%, so the total should fall from 2.87% to
2.80%, by 2.4%.

| Corner | Figure | Sigma, schematic | Sigma, extracted | Change |
|---|---|---|---|---|
| tt | track_hi_pct (%) | 1.27 | 1.34 | +5% |
| tt | track_lo_pct (%) | 2.02 | 2.12 | +5% |
| tt | ratio | 0.0019 | 0.0020 | +7% |
| slow | track_hi_pct (%) | 1.80 | 1.89 | +5% |
| slow | track_lo_pct (%) | 2.75 | 2.88 | +5% |
| slow | ratio | 0.0025 | 0.0027 | +6% |
| fast | track_hi_pct (%) | 0.96 | 1.01 | +5% |
| fast | track_lo_pct (%) | 1.57 | 1.65 | +5% |
| fast | ratio | 0.0016 | 0.0016 | +3% |

The schematic's figures are the 500-sample table of the schematic with its estimated wire loads
(`make mismatch` before the core was drawn); the ratio's change is rough, since that table kept
four decimals. The extracted figures here are from `make mismatch` on the same circuit, before R1a
and rs_lo were cut and the low range's level sink was added; in the table above, on the present
circuit, each sigma is within 0.03 of these. The nominal figures did not move (track_lo_nominal +1.17% and +1.16% at tt), as a
capacitance-only extraction leaves the DC circuit as drawn.

Sigma rose by about 5% where 2.4% less was expected. We read this as sampling, not as a change of
the circuit. A sigma from 500 samples has a standard error of 3.2%, and the extracted netlist has
other devices in another order, so its samples are fresh draws: the change between the two sets
has a standard error of about 4.5%, and +5% against -2.4% is 1.6 of those. The corners share
their seeds (sample N has seed N at every corner), so each set's sampling error is nearly the same
at every corner, which is why the change is the same in every row. No run here separates the two
causes further with transistors. The model, which takes its instance counts from the netlist
that it is given, puts the low range's sigma at slow at 2.78% for the schematic (five replica
pieces, 100 driver units) and 2.72% for the extracted core, 1.9% lower, with 100,000 samples each
(`signoff sim signoff/caurb.toml model --corner slow --schematic`, then caurb.model.montecarlo).

## Sources of the low-range sigma at slow

The two tables of this section were made by `make breakdown` on the schematic, before the core was
drawn and before R1a and rs_lo were cut to centre the low range (doc/failures.md). They were not
run again.

At slow the constant-gm current is about 0.6 of typical, so the low-range replica runs at
0.9 uA/um in weak inversion, where the tracking moves by about 3% per mV at the gate. Two
estimates follow. The first multiplies short sensitivity runs by the kit's mismatch parameters.
The second keeps the mismatch of one group of devices at a time, in a scratch copy where every
other kit device gets the kit's instance parameter mm_ok=0.

<!-- BEGIN sensitivity: written by `make breakdown` (python3 -m caurb.mismatch sensitivity) -->
Run: `python3 -m caurb.mismatch sensitivity` at slow: one nominal dc run a case in a scratch copy (the driver gate lifted 1 mV, or the replica's or driver's l or w moved by the kit's one-sigma draw), times the kit's mismatch parameters read from its library (schematic). The mobility term takes the current as proportional to factuo, which holds in weak inversion.

Tracking moves by 2.05% (high range) and 3.15% (low range) per mV at the driver gate.

| Source | One sigma | Sigma track_hi (%) | Sigma track_lo (%) |
|---|---|---|---|
| replica threshold | 0.855 mV (delvto over 5 instances) | 1.76 | 2.70 |
| replica length draw | 2 nm over 5 instances | 0.52 | 0.86 |
| replica width draw | 4 nm over 5 instances | 0.02 | 0.02 |
| replica mobility (factuo) | 0.110% of current | 0.11 | 0.11 |
| driver threshold | 0.121 mV (delvto over 100 instances) | 0.25 | 0.38 |
| driver length draw | 2 nm over 100 instances | 0.12 | 0.19 |
| driver width draw | 4 nm over 100 instances | 0.00 | 0.00 |
| driver mobility (factuo) | 0.016% of current | 0.02 | 0.02 |
| root sum of squares | | 1.86 | 2.87 |
<!-- END sensitivity -->

<!-- BEGIN breakdown: written by `make breakdown` (python3 -m caurb.mismatch breakdown) -->
Run: `python3 -m caurb.mismatch breakdown` at slow with 200 samples a group: each group keeps its own mismatch and every other kit device gets mm_ok=0 in a scratch copy (schematic).

| Mismatch kept in | Sigma track_hi (%) | Sigma track_lo (%) | Sigma ratio | Share of track_lo variance |
|---|---|---|---|---|
| replica | 1.80 | 2.76 | 0.0025 | 112% |
| driver and the gate resistors | 0.26 | 0.41 | 0.0004 | 2% |
| OTA and its input pair | 0.03 | 0.03 | 0.0000 | 0% |
| feed and gate offset | 0.19 | 0.29 | 0.0003 | 1% |
| reference, mirror units and switches | 0.14 | 0.10 | 0.0007 | 0% |
| all devices | 1.72 | 2.61 | 0.0023 | 100% |

The groups' root sum of squares for track_lo is 2.81%.
<!-- END breakdown -->

Both estimates agree on the replica's share: 2.70% from its threshold and 0.86% from its length
draw by sensitivity, 2.76% by the group run. The sigma of 200 samples is itself uncertain by
about 5%, which is why the replica's share reads above 100% against the all-devices run of the
same size (2.61%, against 2.75% from 500 samples). The OTA's offset hardly counts, because the
gate offset senses vrd and so follows it. The transconductor of the gate offset adds 0.29%.

The replica's threshold term dominates, and only more replica gate area lowers it. Because the
replica is fixed at 1/50 of the driver, that means a wider driver, which halves the low-range
density again and raises gm/Id with it (a 4.8 mm trial gave no gain within the error of
160 samples, see doc/failures.md). Splitting the replica into ten one-finger pieces would lower the
length term from 0.86% to about 0.6% and the total by about 0.1%. In the extracted core every
finger becomes a device of its own with its own draw, so the length terms will shrink there.

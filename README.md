# CAURB

CAURB is a two-range replica bias generator for the 2.4 GHz class-A driver stage of a power
amplifier on IHP SG13G2 (sg13_lv devices, 1.08 V to 1.32 V, -40 C to 85 C). The driver input is
an ESD-merged match: a series MIM capacitor to the gate and a shunt coil from the pad to ground.
Behind that capacitor the gate has no DC path, so CAURB injects the bias there through a
filtered resistor feed. The bias comes from a replica of the driver, one fiftieth of its width,
that a two-stage OTA holds at the current of a constant-gm reference. The range pin selects
24 mA or 6 mA at code 8 of a 4-bit trim register, which scales both ranges from 75% to 121.9%
and resets to code 8. Every block is drawn, and the top, caurb, is placed from the six drawn
leaves and the routed register, and comes with a LEF for the integrator.

The reference is gm-matched: the NMOS pair of the beta multiplier is drawn from the driver's own
finger length (l = 0.26 um), so it holds the driver's transconductance, not its current, nearly
constant over process and temperature. The driver is 4 mm wide (100 units of five 8 um fingers),
a width set by the replica's threshold mismatch in the low range at the slow corner. Its
high-range density (6 uA/um at tt) is therefore below that of the reference pair (15 uA/um), and
the S21 spread shows that the trade still holds: 1.21 dB over tt, slow and fast, and 2.27 dB
with the four supply-temperature crossings, against 3 dB (extracted IP, clean-clone CI run of
commit 5dd1c74).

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

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | bias ground |
| rng | input | range select, CMOS level: 1 gives 24 mA, 0 gives 6 mA |
| g | inout | driver gate: bias out, RF in behind the series capacitor |
| d | inout | driver drain, to the RF choke and output match, also sensed by the feed |
| s | inout | driver source, RF ground |
| sr | inout | replica source, tied to s at the driver's source pad |
| t0 to t3 | input | trim code, CMOS levels, t3 the most significant bit |
| ld | input | the code is taken on the rising edge |
| rst_n | input | active low, asynchronous: sets code 8, the untrimmed current |

## Trimmed range

The trim code scales the driver current of both ranges by (24 + code)/32, from 75% at code 0 to
121.9% at code 15 in steps of 3.125%. Code 8 is the untrimmed current, so with rst_n held low
the IP behaves as an untrimmed one. The low range stays a quarter of the high range at every
code.

| Code | Driver current, share of code 8 |
|---|---|
| 0 | 75.0% |
| 4 | 87.5% |
| 8 | 100% (reset) |
| 12 | 112.5% |
| 15 | 121.9% |

The register (rtl/caurb_trim.sv) holds the 4-bit code in four flip-flops, which rst_n sets
to code 8, and a decoder after them makes the 15-bit thermometer word for the trim stage. A
load can therefore glitch a few of the decoder's outputs for a fraction of a nanosecond (th14
reached 0.73 V for about 0.15 ns on a load from 8 to 7 at slow). The trim stage's cells stay on
and vp2 carries 5 pF, so such a glitch moves far less charge than one step: within 50 ns of a
load from 8 to 7 or 7 to 8 the driver current lies at most 0.0005% outside the span from the old
to the new level (benches/trim_glitch.sp, row load_glitch, CI run of commit e5f68c7). Fifteen flip-flops would avoid the glitch, but they would double the register's
transistors, which every simulation of the IP carries. The register goes through the kit's
stock OpenROAD flow (flow/trim) and is placed in the top as its routed layout. In every
simulation it runs as the kit's standard cells.

## Application

The specified load is the application fixture benches/load.sp. It is not part of the IP. Each
coil is an L in series with R = 2 pi 2.4 GHz L / 10 (Q = 10 at 2.4 GHz).

| Element | Value |
|---|---|
| C_in, series to g | cap_cmim 8.8 pF |
| L_in, pad to ground | 0.8 nH, 1.21 ohm |
| L_ch, PA supply to d | 1.64 nH, 2.47 ohm |
| C_out, series from d | cap_cmim 7.8 pF |
| L_out, output pad to ground | 1.3 nH, 1.96 ohm |
| ports | 50 ohm |

The PA supply that feeds the choke may sit from 50 mV below to 50 mV above vdd, and the
choke's DC resistance may be anything from 0 ohm to 10 ohm. signoff/crossings.toml runs each
of them alone at its ends at the slow and fast corners, besides the supply-temperature and
passive crossings; Results below gives the tracking and the ratio there. The two together at
their low ends (PA supply 50 mV below vdd and a 10 ohm choke) are not among those cases: the
gate offset is linear in the sensed drain difference, while the driver's drain sensitivity grows
as its drain falls, so there the offset under-corrects. Worst with fast transistors at 1.08 V and
85 C, the tracking falls well below the band in Results and the ratio rises above it.

## How it works

The OTA holds the replica drain vrd at vref, 0.208 vdd below the supply (250 mV at 1.2 V), so the
replica carries exactly the mirror's current. The driver drain sits higher, near the PA supply
less the choke drop, and at l = 0.26 um that raises the driver's current (drain-induced barrier
lowering). The driver gate is therefore held a few millivolts below the replica gate. A
degenerated transconductor in caurb_feed senses v(d), through a 20 kohm and 2 pF low-pass that
draws no DC current, against v(vrd), and sinks (v(d) - v(vrd))/R_s at the tap vt of the feed
resistor. The drop across R1a (0.91 kohm) is then R1a/R_s times the drain-voltage difference, the
unit's gate-referred drain sensitivity (about 1/30 in the high range and 1/40 in the low range,
from `make unit`). Part of R_s is shorted in the high range, because one value cannot serve both
densities. The low range also sinks a copy of the transconductor's bias at vt, and an always-on
level sink serves both ranges. The offset follows the PA supply, the choke drop and vdd together.
The unit's drain sensitivity falls as the supply rises, most at cold, so a resistor from the
replica-side follower to ground takes a current that follows vrd out of the sink (the supply
term). The level sinks follow the constant-gm current, which is lowest at ss, where the unit
needs the most offset, so a 450 kohm rppd from vt to ground sinks a current that follows the
driver's gate voltage and with it the threshold (the threshold term). The terms were fitted
together on the tracking at codes 0, 8 and 15 of both ranges, at the three corners and the four
supply-temperature crossings. On the extracted IP the nominal tracking is then within -0.95% to
+0.82% over all of them, and within -0.48% to +0.45% at code 8 of the low range at tt, slow and
fast (benches/trim_dc.sp with code 8 of the low range added, in a scratch copy; doc/failures.md).

The range pin steers three of the four mirror units between the replica and ground, and the
fourth passes an always-on switch of the same size, so vp never moves. A slow linear loop is
helped by a slew boost in the OTA that acts only on errors beyond about 0.1 V at vrd.

The trim stage, caurb_scale, sits between the reference's gate line vp and the range units'
gate line vp2. It has 39 equal PMOS cells on vp: 24 always go to an NMOS diode and 15 are
steered to it or dumped by the register's thermometer word. Every cell stays on, so the
reference never sees a load. A cascoded 1:1 mirror copies the diode's current into a PMOS diode,
half of the reference's own diode with two copies of its level resistor, whose gate is vp2. At
code 8 vp2 therefore equals vp. Only the range units take vp2. The OTA and the feed keep the
reference's vp, because the gate offset that the driver needs follows the drain step and not
the density (doc/failures.md).

Each driver unit has an rppd of 306 ohm in its gate, and each replica piece the same resistance
times fingers. The gate of a 4 mm driver is nearly lossless, and without these resistors the
driver is not stable in the specified load. With them the Rollett factor stays above 1 from
0.1 GHz to 20 GHz in both ranges at every corner and crossing that was run. The driver with its
gate resistors but without the coils' loss is still only conditionally stable (K of 0.70 to 0.87
at 2.4 GHz).

## Model

caurb/model.py predicts the driver current of each corner and range from block runs that the
model bench makes at the same corner (`signoff sim signoff/caurb.toml model --corner CORNER`,
caurb/modelbench.py): the reference current and mirror cell (benches/ref.sp), the OTA's offset
and the switch drop (benches/ota.sp), the driver unit's gm/Id and drain sensitivity at the range's
density (benches/unit.sp), the gate offset against the driver drain (benches/feed.sp), and pairs
of devices on the kit's mismatch libraries for the Pelgrom coefficients (benches/pair.sp). Each
term is a function with its equation beside it. The bench then runs the whole circuit's dc bench
and prints the model's error on driver current (rows model_hi and model_lo). `make model` runs
the bench at each corner and 100,000 samples of the model's Monte Carlo a corner, and compares
its sigma with the 500-sample runs in doc/mismatch.md. The model also groups the .noise
contributions of the gate noise by block, as an estimate.

## Results

doc/datasheet.md gives every figure per corner and range, with its source and run, and the plots.
The figures below are from the clean-clone CI run of commit e5f68c7 (`.ci/run`, every
configuration SIGNOFF PASS), with every leaf extracted (capacitance only) in every full-circuit
row, unless a line names another run.

- **Tracking under mismatch**, the main figure (30 fixed-seed samples at each corner): mean
  +/- 3 sigma within -5.20% to +5.45% in the high range and -8.20% to +8.45% in the low range,
  the worst the low range at slow. In 500 samples at slow (`make mismatch`, doc/mismatch.md) the
  low range gives -8.84% to +9.12% (mean +0.14%, sigma 2.99%), within the specification's 10%
  and over the aim of 8.5% (signoff/pending). The 500-sample runs at tt and fast predate the
  feed's threshold term.
- **Nominal tracking**: +0.53%, +0.08% and -0.22% (high range) and +0.45%, +0.01% and -0.48%
  (low range) at tt, slow and fast, and within -0.95% to +0.82% over codes 0, 8 and 15 at the
  corners and the four supply-temperature crossings (aim +/-0.5%, signoff/pending).
- **Supply-temperature crossings** (`make crossings-mismatch`, 100 samples, doc/mismatch.md):
  every crossing within 10% at mean +/- 3 sigma, the worst -9.16% in the low range at ss,
  1.32 V, -40 C.
- **Model**: within 0.11% of the transistors on driver current at every corner and range, and
  within 0.23% at trim codes 0 and 15.
- **Range ratio**: 0.2494 to 0.2498 nominal at tt, slow and fast. Under mismatch (stretch row
  ratio_mismatch) it is missed at slow, 0.2421 to 0.2580 in 30 samples (doc/failures.md).
- **Driver current** at tt, high range: 23.82 mA (idrv_typ, 21.6 mA to 26.4 mA). Over the
  corners it follows the constant-gm reference, 14.68 mA (slow) to 35.96 mA (fast),
  the trade for a flat S21: 5.30 dB to 6.51 dB at tt, slow and fast (spread 1.21 dB), and
  4.82 dB (ss, 1.08 V, 85 C) to 7.09 dB (ff, 1.32 V, -40 C) with the four supply-temperature
  crossings (spread 2.27 dB; the sp runs of signoff/crossings.toml in the clean-clone CI run of
  commit 5dd1c74, which gave the same 5.30 dB to 6.51 dB).
- **Stability and settling**: phase margin at least 77.8 deg, range toggles within 1.34 us,
  power-up within 10.72 us of the ramp start, Rollett factor at least 1.39 from 0.1 GHz to
  20 GHz.
- **Rectification** at most 0.015 mV against 3 mV, **bias current** 0.816 mA at tt,
  **gate noise** at 1 MHz at most 13.6 nV/rtHz (stretch row, 15 nV/rtHz).
- **Crossings without mismatch** (signoff/crossings.toml): nominal tracking within -2.72% to
  +0.63% and the ratio within 0.2483 to 0.2531 over the supply, temperature and passive
  crossings and the PA-supply and choke cases, each moved alone at slow and fast; phase margin
  at least 76.7 deg, settling within 1.49 us, Rollett factor at least 1.33.
- **Trimmed range** (signoff/trim.toml): steps of 3.00% to 3.09% between adjacent codes at tt,
  slow and fast against 3.125% +/- 1.5625%, each load settled to 2% within 1.04 us, code 0 at
  75.7% to 75.8% and code 15 at 121.0% to 121.5% of code 8, all through the register with every
  leaf extracted. A load from code 8 to 7 or 7 to 8 moves the current at most 0.0005% outside the
  span from the old to the new level within 50 ns (row load_glitch). At codes 0 and 15 (sources
  in place of the register, every other leaf extracted) the nominal tracking stays within
  -0.73% to +0.74% in both ranges at the three corners, the ratio within 0.2483 to 0.2508, and
  30 samples a corner give -6.14% to +5.71% (high range) and -9.12% to +8.44% (low range, slow)
  at mean +/- 3 sigma. The trim stage draws 66.8 uA at tt (budget 100 uA). Under mismatch, 100
  samples a corner of all 16 codes on the leaves' schematics (`make trim-mismatch`, commit
  b67777a, before the threshold term, doc/mismatch.md) gave steps of 2.855% to 3.210%, every
  sample monotonic. The model's sigma of the code 0 and code 15 shares is 0.95 to 1.02 times
  theirs (model bench, doc/mismatch.md).
- **Register** (signoff/register.toml): no failure in the self-checking testbench and no unknown
  output in the reset test; through the stock flow no route violation, and setup and hold slack
  of 4.64 ns and 0.61 ns at slow, 4.80 ns and 0.20 ns at fast with a 5% derate.

Each drawn leaf and the top pass the kit's DRC and LVS, in configurations of their own:

| Configuration | Cell | Area (um2) | Its row, worst over tt, slow and fast |
|---|---|---|---|
| signoff/core.toml | caurb_core | 33,528 | driver to 50 replicas at equal drain voltages, 50.21 (480 uA) and 50.09 (120 uA), extracted with wire resistance |
| signoff/ref.toml | caurb_ref | 8,492 | branch current 37.1 uA (slow) to 89.3 uA (fast) |
| signoff/ota.toml | caurb_ota | 13,245 | offset -0.47 mV to +0.96 mV |
| signoff/switch.toml | caurb_switch | 1,525 | drop across a switch at most 13.98 mV (slow) |
| signoff/feed.toml | caurb_feed | 45,004 | gate-offset gain 0.0233 to 0.0243 |
| signoff/scale.toml | caurb_scale | 8,496 | unit current on vp2 against vp at code 8, 1.0037 to 1.0097 |
| signoff/top.toml | caurb | 272,852 | driver current 23.79 mA at tt on the whole extracted flat, and its LEF |

The core's source-path residual (0.42% high and 0.17% low against 50 replicas) is seen only by
its own bench with wire resistance; the full-circuit rows take capacitance only. The aim of S21
at least 7 dB at tt on the drawn IP is missed (6.03 dB) and listed in signoff/pending.

## Files

| Path | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block, joined by ip/caurb.sp |
| rtl/ | the trim register, caurb_trim.sv |
| flow/trim/ | the register's run of the stock OpenROAD flow (config.mk, constraints, pins and grid), its figures script and the writer of its transistor netlist (spice.py) |
| layout/ | one klayout.db script a leaf (core.py, ref.py, ota.py, switch.py, feed.py, scale.py) on the helpers of draw.py, the register's port labels (trim.py), the top's placement (caurb.py), its LEF writer (lef.py) and the renderer (plot.py) |
| benches/ | ngspice testbenches, the block benches of the model, and the application fixture (benches/load.sp) |
| caurb/ | measurement code called by the benches, the model (model.py), its bench (modelbench.py) and Monte Carlo (montecarlo.py), the mismatch tables, the plots and the datasheet's table |
| tests/ | pytest tests of the measurement code, the model and the benches' wiring, the register's testbench and reset test (tests/rtl), planted faults |
| signoff/ | sign-off configurations (one a drawn leaf, register.toml for the register's benches and flow, top.toml for the top, caurb.toml and crossings.toml for the whole circuit, trim.toml for the trimmed range), the locked limits and the pending list |
| doc/ | the datasheet, the layout of the top and the leaves (layout.md), mismatch tables, plots, design review table and design failures |

## Running

| Command | What it does |
|---|---|
| `make` | the dc bench at tt |
| `make test` | pytest, then every GDS, the register's flow and the LEF, then `signoff run` on each configuration in signoff/ in two lanes side by side, each on half of the cores: caurb in one, and core, ref, ota, switch, feed, scale, register, top, crossings and trim in turn in the other. Each configuration's wall and CPU time is printed after its verdict (what CI runs through `.ci/run`) |
| `make gds` | draws every leaf and the top into build/gds/ and writes build/lef/caurb.lef (klayout with the kit's PCells); the core prints its source-path calculation |
| `make core` | `signoff run signoff/core.toml` alone: DRC, LVS, extraction and the ratio bench of the drawn core, and its layout fault |
| `make plots` | renders doc/caurb.png (the top) and doc/layout.png (the core) from the GDS, and draws doc/toggle.png, doc/powerup.png, doc/loop.png and doc/temperature.png from runs of the toggle, ramp, stb and dc benches at tt, slow and fast that it starts in build/plots (caurb/plots.py, about 7 minutes on 2 cores) |
| `make tracking-plot` | histograms of track_hi_pct, track_lo_pct and ratio at each corner, the samples of `make mismatch` against the model's Monte Carlo (build/model), into doc/tracking.png. It needs both and starts neither |
| `make crossings` | `signoff run signoff/crossings.toml` alone |
| `make rtl-test` | the register's self-checking testbench and reset test in Icarus |
| `make trim-flow` | the register through the stock OpenROAD flow, with its figures (about 1 minute) |
| `make trim-mismatch` | 100 fixed-seed samples of the trim steps at each corner, a DC sweep over the 16 codes on the leaves' schematics (benches/trim_codes.sp), into doc/mismatch.md (about 17 minutes on 8 cores) |
| `make crossings-mismatch` | 100 fixed-seed samples of the dc bench at the four supply-temperature crossings, into doc/mismatch.md |
| `make unit` | the driver unit's drain-voltage sensitivity at each corner |
| `make ref` | the reference block's bench at each corner |
| `make mismatch` | 500 fixed-seed samples of the dc bench at each corner, into doc/mismatch.md (about 33 minutes on 8 cores) |
| `make model` | the model bench at each corner, then the model's Monte Carlo against the 500-sample table, into doc/mismatch.md (about 3 minutes) |
| `make datasheet` | the datasheet's electrical table, from the logs of the last `make signoff` |
| `make breakdown` | the low-range sigma at slow split into its sources, into doc/mismatch.md (about 20 minutes on 8 cores) |

### CI time

`.ci/run` on a clean clone (`time bash .ci/run`, commit 69ca456) took 44 min 1 s on 8 cores and
310.7 CPU-minutes (user 307.9, system 2.8), and ended with SIGNOFF PASS for all eleven
configurations and 262 tests passed. No copy of the specification's lock sat beside that clone, so
its lock checks were not applicable; the run of commit 9367bd8 (the same circuits and benches) with
the lock beside it and an empty HOME took 43 min 10 s and 300.1 CPU-minutes (user 297.4, system
2.8) with the lock checks passed. On 2 cores 310.7 CPU-minutes is about 310.7 / 2 = 155 min of CPU
a core, over CI's 120 min, so CI does not yet land there (signoff/pending, ci-cpu). Earlier runs of
the same circuits, with the feed's sy riser 0.1 um nearer its sx riser: 39 min 37 s and 281.0
CPU-minutes (commit 92e1f3e, no lock beside it), 41 min 9 s and 291.5 (the same commit with the
lock and an empty HOME), 45 min 35 s and 314.5 (commit e5f68c7), 49 min 10 s and 346.9 (commit
f9e24f7) and 39 min 38 s and 278.8 (commit 5dd1c74), so these circuits have taken 278.8 to 346.9
CPU-minutes and these figures vary by up to a quarter from run to run. Before the feed's threshold
term, the trim model's new block runs and the load-glitch bench, the run took 41 min 20 s and 287.3
CPU-minutes (commit 7e440f4) and 45 min 48 s and 320.1 CPU-minutes for the same code (commit
82ce9a3); the new parts add a few CPU-minutes (the glitch bench 2.3, the model's extra runs about
1). Both aims are missed: 30 min on 8 cores and 150 CPU-minutes, which a 2-core machine needs to
finish within CI's 120 min with margin. The run before this series took 58 min 48 s and 369
CPU-minutes (commit 8bb911e). No row, sample count, corner or fault was dropped, and every drawn
leaf and the register stay extracted in every full-circuit configuration.

`make signoff` runs signoff/caurb.toml in one lane and the other ten configurations in turn in
the other, each lane on half of the cores. In the run of commit e5f68c7 the lanes ended 87 s
apart.

| Configuration | Wall (s), 4 cores | CPU (min) |
|---|---|---|
| signoff/caurb.toml | 2,538 | 169.9 |
| signoff/trim.toml | 1,386 | 78.5 |
| signoff/crossings.toml | 844 | 49.2 |
| signoff/core.toml | 288 | 10.7 |
| signoff/top.toml | 58 | 1.8 |
| ref, ota, switch, feed, scale, register | 4 to 11 each | 2.4 together |
| pytest, the GDS, the register's flow and the LEF | about 110 | 2.0 |

Each run prints its own CPU time as cpu_s (caurb/cpu.py for a deck, the children's time for a
command bench). By bench, summed over every configuration of the run of commit e5f68c7 (the
faults' reruns, DRC, LVS and extraction make up the rest):

| Bench | Runs | CPU (min) | CPU a run (s) |
|---|---|---|---|
| dc | 108 | 67.7 | 36 to 38 |
| rect | 3 | 66.3 | 1,313 to 1,334 |
| trimdc | 93 | 60.5 | 39.1 |
| burst | 9 | 25.8 | 168 to 181 |
| step | 3 | 15.0 | 300 |
| sp | 13 | 11.7 | 53 to 55 |
| toggle | 9 | 10.6 | 69 to 75 |
| stb | 9 | 10.5 | 68 to 73 |
| core | 3 | 9.3 | 187 |
| model | 3 | 8.7 | 173 |
| ramp | 3 | 7.4 | 149 |
| glitch | 2 | 2.3 | 68 |
| noise | 3 | 1.2 | 25 |
| ref, gain, offset, scale, drop | 21 | 0.8 | 0.4 to 3.4 |

The noise and model benches fell from about 62 CPU-minutes together (design review, F3) to
about 10, because the noise bench no longer solves its operating point on the sparse solver.
The rectification bench took 1,313 to 1,334 CPU-s a corner against an aim of 1200 (1,223 in the
run of commit 7e440f4). A run's CPU time also depends on what runs beside it: the dc bench took
34.5 CPU-s at tt on an idle machine and 36.8 CPU-s beside five long runs, and the rectification
bench at 40 ps took 2708 CPU-s at tt beside other runs against 1742 to 1812 a corner in CI
(doc/failures.md). Most of every dc and trimdc run is its cold operating points, each solved by
gmin stepping.

**Budget ahead.** From the run of commit 7e440f4, the plain IP takes 287 CPU-minutes (315 at
commit e5f68c7). The
RC-triggered clamp would add about 19: a discharge bench on the top extracted with wire
resistance at three corners (about 10, an estimate of 200 s a corner for a larger netlist), the
supply-ripple bench at three corners with and without PA-supply ripple (about 6, at 60 s a run
as the stb bench), the clamp's own configuration and its fault (about 3). The cascode driver
repeats every locked row, so it would add about 276: its own caurb configuration (160), a second
rectification bench's worth for its doubled fingers (61), its crossings (48) and its core's
configuration (7). The three together come to about 580 CPU-minutes, more than twice the 220
allowed, so they do not fit with the operating points as they are.

The planted faults are caught (the four of the analog blocks and the register's in the run of
commit e5f68c7). Three are slips drawn in both the schematic and the layout, so
LVS still matches and the extracted netlist carries them: the beta multiplier's rppd at half its width
drops the driver current at tt to 10.73 mA (idrv_typ; in the run of commit 6230017, before the
trim stage, it was 10.31 mA, and the model bench on a patched copy, `signoff sim
signoff/caurb.toml model --corner tt`, predicted 10.30 mA), the Miller capacitor at a tenth
drops pm_lo to 39.8 deg to 42.5 deg, and the swapped range decoder moves the ratio to 4.02 to
4.19. The fourth, sr strapped to s inside the drawn core, fails LVS of caurb_core ("the ports s
and sr are shorted"). The register's, a reset value of code 7
(tests/faults/trim_reset_code.patch), fails its self-checking testbench (2159 failures).

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice, KLayout and the IHP SG13G2 kit under $PDK_ROOT, and Python with NumPy and matplotlib.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every
failure is listed in signoff/pending, each with its reason.

The range decoder is two static inverters at transistor level in caurb_switch. The trim
register is the only clocked logic, with its RTL, Icarus testbenches and flow as above.

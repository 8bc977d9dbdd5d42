# CAURB

CAURB is a two-range replica bias generator for the 2.4 GHz class-A driver stage of a power
amplifier on IHP SG13G2 (sg13_lv devices, 1.08 V to 1.32 V, -40 C to 85 C). The driver input is
an ESD-merged match: a series MIM capacitor to the gate and a shunt coil from the pad to ground.
Behind that capacitor the gate has no DC path, so CAURB injects the bias there through a
filtered resistor feed. The bias comes from a replica of the driver, one fiftieth of its width,
that a two-stage OTA holds at the current of a constant-gm reference. The range pin selects
24 mA or 6 mA. Nothing is trimmed.

The reference is gm-matched: the NMOS pair of the beta multiplier is drawn from the driver's own
finger length (l = 0.26 um), so it holds the driver's transconductance, not its current, nearly
constant over process and temperature. The driver is 4 mm wide (100 units of five 8 um fingers),
a width set by the replica's threshold mismatch in the low range at the slow corner. Its
high-range density (6 uA/um at tt) is therefore below that of the reference pair (15 uA/um), and
the S21 spread over the corners (1.4 dB on the extracted core) shows that the trade still holds.

## Block diagram

```
 vdd ──┬────────────────┬──────────────────────────────────────────────┐
       │                │                                              │
  ┌────┴─────┐   vp  ┌──┴───────────┐                                  │
  │ ref      ├──┬───►│ mirror units │                                  │
  │ β-mult.  │  │    │ 4 always on  │                                  │
  │ start-up │  │    └──┬───────────┘                                  │
  │ divider  │  │  rng ►│ steering                                     │
  └─┬────────┘  │       │ vrd                                          │
    │vref       │       ▼                                              │
    │           │    replica ◄──┐ vgr                                  │
    │           │    1:50, 5    │                                      │
    │           │    pieces     │                                      │
    │     ┌─────┴───────────────┴─┐     ┌─────────────────────────┐ g  │
    └────►│ OTA, two-stage Miller ├────►│ feed R1a, R1b, C1, R2   ├───►│ driver gate
          │ with slew boost       │ vgr │ offset sink at vt,      │    │ (behind C_in)
          └───────────────────────┘     │ sensing v(d) - v(vrd)   │◄── d driver drain
                                        └─────────────────────────┘   driver, 100 units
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

## Application

The specified load is the application fixture benches/load.sp. It is not part of the IP. Each
coil is an L in series with R = 2 pi 2.4 GHz L / 10 (Q = 10 at 2.4 GHz).

| Element | Value |
|---|---|
| C_in, series to g | cap_cmim 8.8 pF |
| L_in, pad to ground | 0.8 nH, 1.21 ohm |
| L_ch, PA supply to d | 1.64 nH, 2.47 ohm |
| C_out, series from d | cap_cmim 10.1 pF |
| L_out, output pad to ground | 1.67 nH, 2.52 ohm |
| ports | 50 ohm |

The PA supply that feeds the choke may sit from 50 mV below to 50 mV above vdd, and the
choke's DC resistance may be anything from 0 ohm to 10 ohm. Both are rows of
signoff/crossings.toml at the slow and fast corners, where the dc bench gave tracking within
-1.04% to +3.13% and a ratio of 0.2461 to 0.2586 (extracted core, `signoff run
signoff/crossings.toml`). The ratio with a 10 ohm choke at fast, 0.2586, misses its row of
0.2575 and is listed in signoff/pending (see Results); on the schematic, before the low range was
centred, it was 0.2574.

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
densities. The offset follows the PA supply, the choke drop and vdd together.

The range pin steers three of the four mirror units between the replica and ground, and the
fourth passes an always-on switch of the same size, so vp never moves. A slow linear loop is
helped by a slew boost in the OTA that acts only on errors beyond about 0.1 V at vrd.

Each driver unit has an rppd of 306 ohm in its gate, and each replica piece the same resistance
times fingers. The gate of a 4 mm driver is nearly lossless, and without these resistors the
driver is not stable in the specified load. With them the Rollett factor stays above 1.1 from
0.1 GHz to 20 GHz in both ranges at every corner and crossing that was run. The driver with its
gate resistors but without the coils' loss is still only conditionally stable (K of 0.70 to 0.87
at 2.4 GHz).

## Results

The extracted columns are from the drawn core as extracted (capacitance only, layout/core.py,
doc/layout.md) with the other four blocks as schematics: the nominal figures from the
clean-clone CI run named below, the 500-sample figures from `make mismatch` (mean plus or minus
3 sigma of 500 fixed-seed samples, see doc/mismatch.md). The schematic columns are the
schematic's with its estimated wire loads, from the CI of commit aef1f66 and the `make mismatch`
run before the core was drawn; since then R1a and rs_lo were cut to centre the low range
(doc/failures.md), which the schematic columns do not have. Corners: tt (1.2 V, 27 C), slow (ss,
1.08 V, -40 C, resistors and capacitors wcs), fast (ff, 1.32 V, 85 C, bcs).

| Row | Limit | Schematic tt | Schematic slow | Schematic fast | Extracted tt | Extracted slow | Extracted fast |
|---|---|---|---|---|---|---|---|
| idrv_typ, high range (mA) | 21.6 to 26.4 at tt | 23.81 | 14.32 | 36.35 | 23.98 | 14.46 | 36.52 |
| driver current, low range (mA) |  | 5.97 | 3.54 | 9.22 | 6.01 | 3.58 | 9.25 |
| track_hi_nominal (%) | -10 to 10 | +0.94 | -0.01 | +1.02 | +1.63 | +0.95 | +1.49 |
| track_lo_nominal (%) | -10 to 10 | +1.17 | -1.04 | +2.44 | +1.86 | -0.13 | +2.87 |
| track_hi, 500 samples (%) | -10 to 10 | -2.94 to +4.67 | -5.52 to +5.30 | -1.90 to +3.84 | -2.36 to +5.67 | -4.70 to +6.68 | -1.52 to +4.53 |
| track_lo, 500 samples (%) | -10 to 10 | -5.01 to +7.10 | -9.47 to +7.04 | -2.35 to +7.04 | -4.49 to +8.28 | -8.74 to +8.64 | -2.08 to +7.85 |
| ratio | 0.2425 to 0.2575 | 0.2506 | 0.2474 | 0.2535 | 0.2506 | 0.2473 | 0.2534 |
| ratio_mismatch, 500 samples (stretch) | 0.2425 to 0.2575 | 0.2446 to 0.2562 | 0.2397 to 0.2547 | 0.2487 to 0.2581 | 0.2444 to 0.2567 | 0.2394 to 0.2553 | 0.2484 to 0.2583 |
| s21_db at 2.4 GHz, high range (dB) | spread at most 3 | 7.70 | 7.02 | 8.08 | 5.61 | 4.83 | 6.21 |
| k_min_hi, 0.1 GHz to 20 GHz | above 1 | 1.36 | 1.37 | 1.38 | 1.43 | 1.44 | 1.43 |
| k_min_lo, 0.1 GHz to 20 GHz | above 1 | 1.23 | 1.29 | 1.21 | 1.36 | 1.44 | 1.33 |
| pm_hi (deg) | at least 55 | 87.2 | 88.0 | 86.1 | 86.6 | 87.4 | 85.5 |
| pm_lo (deg) | at least 55 | 89.1 | 89.7 | 88.4 | 88.6 | 89.2 | 87.8 |
| t_hi_us, ramp (us) | at most 20 | 10.51 | 10.62 | 10.35 | 10.57 | 10.70 | 10.39 |
| t_lo_us, ramp (us) | at most 20 | 10.53 | 10.62 | 10.39 | 10.58 | 10.68 | 10.43 |
| start_pct (%) | 98 to 102 | 100 | 100 | 100 | 100 | 100 | 100 |
| t_down_us (us) | at most 5 | 0.94 | 1.09 | 0.81 | 0.96 | 1.12 | 0.84 |
| t_up_us (us) | at most 5 | 0.95 | 1.08 | 0.85 | 0.97 | 1.10 | 0.87 |
| t_burst_us, five toggles 2 us apart (us) | at most 5 | 0.95 | 1.09 | 0.85 | 0.97 | 1.12 | 0.87 |
| ibias_ma (mA) | at most 1.2 at tt | 0.738 | 0.451 | 1.121 | 0.738 | 0.451 | 1.121 |
| dv_hi_mv, rectification (mV) | at most 3 | 0.050 | 0.088 | 0.012 | 0.026 | 0.042 | 0.036 |
| dv_lo_mv, rectification (mV) | at most 3 | 0.028 | 0.051 | 0.008 | 0.053 | 0.038 | 0.051 |
| vn_1meg_nv, from .noise (stretch, nV/rtHz) | at most 15 | 11.5 | 9.7 | 13.7 | 11.1 | 9.3 | 13.3 |

The constant-gm reference moves the absolute driver current from 14.5 mA (slow) to 36.5 mA
(fast) in the high range, which is the trade for a flat S21 (1.37 dB spread on the extracted
core, 1.06 dB on the schematic). The drawn drain carries 1.2 pF of wiring against the 0.3 pF that
the schematic assumed, and the output match of the specified load was chosen for the schematic,
so S21 is about 2 dB lower on the extracted core (doc/layout.md); the specification binds the
spread and the Rollett factor, and an application retunes L_ch and C_out. The low-range tracking
at slow is the main figure's worst case: |mean| + 3 sigma is 8.74% on the extracted core, 1.26%
under the specification's 10% (9.47% on the schematic). doc/mismatch.md splits that sigma into its
sources and compares the extracted core's sigma with the schematic's. The ratio under mismatch is
a stretch row, met at tt and missed at slow and fast.

The drawn core passes the kit's DRC and LVS, and its own bench, on the core extracted with wire
resistance, puts the driver 0.42% (high range) and 0.17% (low range) above 50 replicas at equal
gate and drain voltages: the replica's source lines copy the driver's source path within that
(`signoff run signoff/core.toml`, doc/layout.md). The full-circuit rows take the core with
capacitance only.

The crossings (signoff/crossings.toml, extracted core) hold every row but one. The ratio at fast
with a 10 ohm choke is 0.2586 against 0.2575: it was 0.2572 before R1a and rs_lo were cut to
centre the low range at slow, and the two rows ask for opposite moves of the gate offset's one
slope (doc/failures.md). It is listed in signoff/pending. The widest nominal tracking there is
low-range tracking of -3.44% (ss, 1.32 V, -40 C) and +4.36% (ss, 1.08 V, 85 C), with a phase
margin of at least 84.1 deg, settling within 1.36 us, and a Rollett factor of at least 1.27 (the
choke cases included). Note that the crossings run
without mismatch. At ss, 1.32 V, -40 C, 100 samples on the schematic gave a low-range sigma of
2.47% and a lowest sample of -10.23%, about -12% at 3 sigma, because the gate offset follows the
unit's drain sensitivity less well there than at the locked corners. This is listed in
signoff/pending.

## Files

| Path | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block, joined by ip/caurb.sp |
| layout/ | layout/core.py, which draws caurb_core with the kit's PCells, and layout/plot.py, which renders it |
| benches/ | ngspice testbenches and the application fixture (benches/load.sp) |
| caurb/ | measurement code called by the benches as post scripts, and the mismatch tables |
| tests/ | pytest tests of the measurement code and of the stb bench's wiring, planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | the drawn core (doc/layout.md, doc/layout.png), plots of the benches' waveforms, mismatch tables, design review table and design failures |

## Running

| Command | What it does |
|---|---|
| `make` | the dc bench at tt |
| `make test` | pytest, then the drawn core, then `signoff run` on signoff/core.toml, signoff/caurb.toml and signoff/crossings.toml (what CI runs through `.ci/run`) |
| `make gds` | draws build/gds/caurb_core.gds (klayout with the kit's PCells) and prints the source-path calculation |
| `make core` | `signoff run signoff/core.toml` alone: DRC, LVS, extraction and the ratio bench of the drawn core, and its layout fault |
| `make plots` | renders doc/layout.png from the GDS, and draws doc/toggle.png, doc/powerup.png, doc/loop.png and doc/temperature.png from runs of the toggle, ramp, stb and dc benches at tt, slow and fast that it starts in build/plots (caurb/plots.py, about 7 minutes on 2 cores) |
| `make tracking-plot` | histograms of track_hi_pct, track_lo_pct and ratio at each corner, the samples of `make mismatch` against the model's Monte Carlo (build/model), into doc/tracking.png. It needs both and starts neither |
| `make crossings` | `signoff run signoff/crossings.toml` alone |
| `make unit` | the driver unit's drain-voltage sensitivity at each corner |
| `make ref` | the reference block's bench at each corner |
| `make mismatch` | 500 fixed-seed samples of the dc bench at each corner, into doc/mismatch.md (about 20 minutes on 8 cores) |
| `make breakdown` | the low-range sigma at slow split into its sources, into doc/mismatch.md (about 20 minutes on 8 cores) |

`.ci/run` on a clean clone with an empty HOME took 14 min 11 s on 8 cores (commit 6ca96c2),
with every row on the extracted core. signoff/core.toml took about 2.5 minutes, the caurb
configuration's rows 491 s (most of it the rectification bench, 380 s to 388 s a corner) and the
crossings' rows 192 s; doc/layout.md gives each bench's time per corner. CI ends with SIGNOFF PASS
for signoff/core.toml, and SIGNOFF OPEN for signoff/caurb.toml (the model rows are pending) and
signoff/crossings.toml (the ratio at fast with a 10 ohm choke is pending). The three planted faults
are caught: the Miller capacitor at a tenth drops pm_lo to 45.5 deg to 51.8 deg, the swapped range
decoder moves the ratio to 4.03 to 4.17, and sr strapped to s inside the drawn core fails LVS of
caurb_core (the ports s and sr are shorted).

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice, KLayout and the IHP SG13G2 kit under $PDK_ROOT. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is listed in signoff/pending, each
with its reason.

CAURB contains no clocked logic. The range decoder is two static inverters at transistor level
in caurb_switch, so there is no RTL, no Icarus test and no OpenROAD flow.

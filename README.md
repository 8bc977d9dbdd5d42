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
the S21 spread over the corners (1.1 dB) shows that the trade still holds.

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
-1.42% to +2.60% and a ratio of 0.2462 to 0.2574 (schematic, `signoff run
signoff/crossings.toml`). The ratio with a 10 ohm choke at fast is 0.2574, against a row of
0.2575, so 10 ohm is the largest choke resistance we allow.

## How it works

The OTA holds the replica drain vrd at vref, 0.208 vdd below the supply (250 mV at 1.2 V), so the
replica carries exactly the mirror's current. The driver drain sits higher, near the PA supply
less the choke drop, and at l = 0.26 um that raises the driver's current (drain-induced barrier
lowering). The driver gate is therefore held a few millivolts below the replica gate. A
degenerated transconductor in caurb_feed senses v(d), through a 20 kohm and 2 pF low-pass that
draws no DC current, against v(vrd), and sinks (v(d) - v(vrd))/R_s at the tap vt of the feed
resistor. The drop across R1a (1 kohm) is then R1a/R_s times the drain-voltage difference, the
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

Every figure below is from the schematic (no layout is drawn yet), with estimated wire loads.
The nominal figures come from `signoff sim signoff/caurb.toml BENCH --corner tt,slow,fast`, the
mismatch figures from `make mismatch` (mean plus or minus 3 sigma of 500 fixed-seed samples, see
doc/mismatch.md). Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and capacitors
wcs), fast (ff, 1.32 V, 85 C, bcs).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| idrv_typ, high range (mA) | 21.6 to 26.4 at tt | 23.81 | 14.32 | 36.35 |
| driver current, low range (mA) | | 5.97 | 3.54 | 9.22 |
| track_hi_nominal (%) | -10 to 10 | +0.94 | -0.01 | +1.02 |
| track_lo_nominal (%) | -10 to 10 | +1.17 | -1.04 | +2.44 |
| track_hi, 500 samples (%) | -10 to 10 | -2.94 to +4.67 | -5.52 to +5.30 | -1.90 to +3.84 |
| track_lo, 500 samples (%) | -10 to 10 | -5.01 to +7.10 | -9.47 to +7.04 | -2.35 to +7.04 |
| ratio | 0.2425 to 0.2575 | 0.2506 | 0.2474 | 0.2535 |
| ratio_mismatch, 500 samples (stretch) | 0.2425 to 0.2575 | 0.2446 to 0.2562 | 0.2397 to 0.2547 | 0.2487 to 0.2581 |
| s21_db at 2.4 GHz, high range (dB) | spread at most 3 | 7.70 | 7.02 | 8.08 |
| k_min_hi, 0.1 GHz to 20 GHz | above 1 | 1.36 | 1.37 | 1.38 |
| k_min_lo, 0.1 GHz to 20 GHz | above 1 | 1.23 | 1.29 | 1.21 |
| pm_hi (deg) | at least 55 | 87.2 | 88.0 | 86.1 |
| pm_lo (deg) | at least 55 | 89.1 | 89.7 | 88.4 |
| t_hi_us, ramp (us) | at most 20 | 10.51 | 10.62 | 10.35 |
| t_lo_us, ramp (us) | at most 20 | 10.53 | 10.62 | 10.39 |
| start_pct (%) | 98 to 102 | 100 | 100 | 100 |
| t_down_us (us) | at most 5 | 0.94 | 1.09 | 0.81 |
| t_up_us (us) | at most 5 | 0.95 | 1.08 | 0.85 |
| t_burst_us, five toggles 2 us apart (us) | at most 5 | 0.95 | 1.09 | 0.85 |
| ibias_ma (mA) | at most 1.2 at tt | 0.738 | 0.451 | 1.121 |
| dv_hi_mv, rectification (mV) | at most 3 | 0.050 | 0.088 | 0.012 |
| dv_lo_mv, rectification (mV) | at most 3 | 0.028 | 0.051 | 0.008 |
| vn_1meg_nv, from .noise (stretch, nV/rtHz) | at most 15 | 11.5 | 9.7 | 13.7 |

The constant-gm reference moves the absolute driver current from 14.3 mA (slow) to 36.4 mA
(fast) in the high range, which is the trade for a flat S21 (1.06 dB spread). The low-range
tracking at slow is the main figure's worst case: |mean| + 3 sigma is 9.47%, which leaves 0.53%
under the specification's 10%. doc/mismatch.md splits that sigma into its sources. The ratio
under mismatch is a stretch row, met at tt and missed at slow and fast.

The crossings (signoff/crossings.toml, schematic) hold every one of their rows. The widest
nominal figures there are low-range tracking of -4.48% (ss, 1.32 V, -40 C) and +3.79% (ss,
1.08 V, 85 C), a phase margin of at least 84.6 deg, settling within 1.34 us, and a Rollett factor
of at least 1.14 (the choke cases included). Note that the crossings run without mismatch. At ss, 1.32 V, -40 C, 100 samples gave a
low-range sigma of 2.47% and a lowest sample of -10.23%, about -12% at 3 sigma, because the gate
offset follows the unit's drain sensitivity less well there than at the locked corners. This is
listed in signoff/pending.

## Files

| Path | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block, joined by ip/caurb.sp |
| benches/ | ngspice testbenches and the application fixture (benches/load.sp) |
| caurb/ | measurement code called by the benches as post scripts, and the mismatch tables |
| tests/ | pytest tests of the measurement code and of the stb bench's wiring, planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | mismatch tables, design review table and design failures |

## Running

| Command | What it does |
|---|---|
| `make` | the dc bench at tt |
| `make test` | pytest, then `signoff run` on signoff/caurb.toml and signoff/crossings.toml (what CI runs through `.ci/run`) |
| `make crossings` | `signoff run signoff/crossings.toml` alone |
| `make unit` | the driver unit's drain-voltage sensitivity at each corner |
| `make ref` | the reference block's bench at each corner |
| `make mismatch` | 500 fixed-seed samples of the dc bench at each corner, into doc/mismatch.md (about 20 minutes on 8 cores) |
| `make breakdown` | the low-range sigma at slow split into its sources, into doc/mismatch.md (about 20 minutes on 8 cores) |

`.ci/run` on a clean clone with an empty HOME took 23 min 8 s on 8 cores (commit aef1f66). The
caurb configuration's rows took 1229 s, most of it the rectification bench, and the crossings'
rows 129 s. CI ends with SIGNOFF OPEN for signoff/caurb.toml (the model rows are pending) and
SIGNOFF PASS for signoff/crossings.toml. Both planted faults are caught: the Miller capacitor at
a tenth drops pm_lo to 48.2 deg to 54.1 deg, and the swapped range decoder moves the ratio to
4.06 to 4.21.

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice and the IHP SG13G2 kit under $PDK_ROOT. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is listed in signoff/pending, each
with its reason.

CAURB contains no clocked logic. The range decoder is two static inverters at transistor level
in caurb_switch, so there is no RTL, no Icarus test and no OpenROAD flow.

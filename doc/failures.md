# Design failures

Each entry gives what failed, the cause and the fix. Figures name the run that made them.

## Driver reads 8% to 15% high against its replica

The first simulation of the driver unit (`make unit`, benches/unit.sp, schematic, one 16 um unit at l = 0.26 um) showed that 250 mV more drain voltage raises the unit current by 8.3% at 15 uA/um and by 13.3% at 3.75 uA/um at tt, and by up to 14.8% at slow. The replica drain is held 250 mV below the supply while the driver drain sits near the supply, so the low-range tracking mean alone would be about +13%, past the 10% row before any mismatch, and the ratio would come out near 0.262.

Cause: drain-induced barrier lowering at l = 0.26 um. gds/Id is 0.35 /V to 0.62 /V, four to six times what the plan assumed. Note that the intrinsic gain gm/gds stays at 29 to 31 over both densities and all three corners, so the error expressed at the gate is nearly constant at 7.7 mV to 8.2 mV for a 250 mV step.

Fix: the reference sinks a small current (ioff) at the feed's middle node, so R1 lowers the driver gate by about 8 mV below the replica gate. ioff is a fixed fraction of the constant-gm current, so the drop follows the beta multiplier's resistor voltage, which falls at slow and rises at fast much as the needed offset does. The choke resistance is kept small (2.47 ohm) because its drop changes the drain-voltage difference between the ranges.

## Gate offset tracked the corners too steeply

With ioff a fixed fraction of the constant-gm current and sunk at the far end of R1, the gate offset came out at 4.6 mV, 6.9 mV and 9.7 mV (slow, tt, fast) against about 5.9 mV, 6.7 mV and 7.1 mV needed (dc bench, schematic). The tracking mean was +2.7% in the low range at slow and -2.8% in the high range at fast, and the low range at slow missed its row under mismatch: -5.5% to +12.5% (dc bench, 30 samples, schematic).

Cause: the beta multiplier's resistor voltage moves by -33% and +39% from tt to the slow and fast corners, while the needed offset follows the drain-voltage step, which is 0.208 vdd and so moves by only 10%.

Fix: R1 is split into R1a (1 kohm) and R1b (5 kohm), and the offset is set across R1a by two sinks of about equal size. ioff (3.3 uA at tt) still follows the constant-gm current, and an rppd of 127 kohm from the tap to ground draws a current that follows the gate voltage, which is high at slow and low at fast. The sum follows the needed offset within about 1 mV. The extra sink is larger in the high range, so the fixed mirror unit was drawn 1.6% narrower to centre the range ratio.

## Driver only conditionally stable in the fixture

The first match (series 8 pF, shunt 1.5 nH at the input) gave S21 of 16.9 dB but S11 of +3 dB at tt (sp bench, schematic). The 1.6 mm driver alone has a Rollett factor near 0.3 at 2.4 GHz.

Cause: feedback through the driver's gate-drain capacitance with an inductive output load.

Fix: the application fixture loads the input pad with 300 ohm and puts 5 ohm in series with the input capacitor. S21 is 11.3 dB at tt, and the Rollett factor stays above 1.13 from 0.1 GHz to 20 GHz at every corner.

## Rectification bench too slow for CI

The first rect bench took 11 minutes a corner with gear integration at 10 ps steps.

Cause: 100 separate driver instances at 2.4 GHz for 1.2 us in each range.

Fix: the burst now starts at the operating point, so only the 1 us burst is simulated, and the bench uses trapezoidal integration, which agreed with gear within 15 uV on the averaged gate level over a 0.1 us trial (against a 3 mV row). A trial at reltol = 1e-3 moved the result by 200 uV and was rejected.

## Reference start-up and offset sink

The first start-up branch sensed M1's gate through a weak pull-up. Its kick reached only about 0.1 uA and it drew 0.84 uA of static current. It now senses a copy of the mirror cell's current and kicks vp to ground with a rail-to-rail inverter, which moved the slow corner's 50% start from 0.84 V to 0.63 V of supply (ref bench).

A single long NMOS for the offset sink changed its current by 5% to 6% from 0.25 V to 0.65 V even at l = 30 um. A self-cascode with one wide finger on top changes by 0.5% to 0.8%.

## Replica loop too slow, then offset

A linear two-stage loop with the UGB held near 1 MHz took about 5 us a toggle, because the first stage must be tiny against the replica's own gain. A slew boost (a second pair that drives the first-stage output only beyond a dead zone of about 0.1 V) brought both toggles under 1.4 us at every corner.

A plain NMOS mirror in the first stage then left 15.5 mV of offset, because these devices gain 25% to 34% of current from 0.2 V to 0.7 V of drain voltage even at 2 um to 4 um length. A cascode mirror fixed it. Wide mirror devices were out of saturation at ff and 85 C (-7 mV of offset), and leakage of the boost devices at ff and 85 C gave up to -17 mV. Narrow long devices, a hold-down device and a 16:10 threshold ratio brought the offset to +1.4 mV.

## Low-range tracking at slow missed at 500 samples

The first cut (1.6 mm driver, replica of two 16 um units) met its 30-sample rows, but 500 fixed-seed samples at slow gave track_lo from -11.03% to +9.87% (sigma 3.48%, mean -0.58%), with track_hi at -7.26% to +5.00% (`signoff sim signoff/caurb.toml dc --corner slow --samples 500` on the first-cut netlist, schematic).

Cause: threshold mismatch of the replica. At slow the constant-gm current is about 0.6 of typical, so the low-range replica runs in weak inversion, where the dc bench moves by about 3% per mV at the driver gate. A wider driver helps less than its area suggests, because the density falls and gm/Id rises with it.

Width trials, each with the replica at 1/50 in separately placed pieces and the old gate offset not recentred (`--samples 160` at slow, schematic):

| Driver | Replica | Sigma track_lo | track_lo, mean +/- 3 sigma |
|---|---|---|---|
| 3.2 mm, 100 units of 4 x 8 um | 4 pieces of 2 x 8 um | 2.89% | -10.88% to +6.43% |
| 4.0 mm, 100 units of 5 x 8 um | 5 pieces of 2 x 8 um | 2.55% | -10.36% to +4.95% |
| 4.8 mm, 150 units of 4 x 8 um | 6 pieces of 2 x 8 um | 2.61% | -10.87% to +4.81% |

Fix: the 4.0 mm driver, because 4.8 mm gained nothing within the sampling error of 160 samples while it adds gate capacitance and finger count. The mean was then centred by the gate offset taken from the sensed drain voltage (next entries). With both, 500 samples at slow give track_lo from -9.47% to +7.04% (sigma 2.75%, mean -1.21%, `make mismatch`, schematic). The row is met with 0.53% to spare, short of the 8.5% we aimed for, and doc/mismatch.md gives the sources.

## Bare driver unstable in the specified load

With the pad and series resistors taken out of the fixture, the old match would have left the Rollett factor near 0.28 between 3.5 GHz and 4 GHz (numpy estimate from the bare driver's S-parameters simulated in ngspice). The 7 pF gate of the 4 mm driver is nearly lossless, and its 1.56 pF of Cgd gives a bare K of 0.1 to 0.25 at 2.4 GHz.

Fix: an rppd of 306 ohm in each driver unit's gate (3.06 ohm over the array) and the same resistance times fingers in each replica piece. K stays above 1.2 from 0.1 GHz to 20 GHz in both ranges at tt, slow and fast, and above 1.14 at the crossings and the choke cases, with the Q = 10 coils of the specified load (sp bench and signoff/crossings.toml). Note that the driver with its gate resistors but without the coils' loss still has K of 0.70 to 0.87 at 2.4 GHz.

## First re-match moved the DC rows

The first match for the 4 mm driver used a 1.0 nH choke (1.51 ohm at Q = 10). Its lower drop moved track_hi at tt from -0.84% to +0.09% (dc bench, schematic). The choke was kept at 1.64 nH and 2.47 ohm, and the output match moved to 10.1 pF and 1.67 nH for the same S21 within 0.02 dB.

## Gate offset from the sensed drain voltage

One R1a/R_s could not serve both ranges. The unit bench gives a gate-referred drain sensitivity of 0.029 to 0.031 in the high range and 0.024 to 0.025 in the low range, and a single R_s left track_lo at -3.4% at tt and -6.6% at slow, with the ratio at 0.2378 at slow (dc bench, schematic). Part of R_s (7 kohm of 28 kohm) is now shorted by an NMOS switch in the high range. This is a design value, the same at every corner.

Three smaller faults were met on the way (schematic):

- The first output sink, a self-cascode at 24 uA with a 0.5 um top device, changed its current by 7% from 0.22 V to 0.65 V at vt. A separately biased cascode with 512 um2 bottom devices changes by 0.4%.
- With 1 um followers the two sides of the pair sit 0.3 V to 0.5 V apart in drain voltage, and DIBL gave 0.77 uA of sink current at zero input, which pushed the ratio to 0.2578 at fast with a 10 ohm choke. 4 um followers leave 0.07 uA to 0.22 uA.
- At fast in the low range vt falls to 0.21 V, the sink's cascode leaves saturation, and the sink came up 1.25 uA short (about +1.3% of low-range tracking). A lower bias (15 uA) and a wider cascode bias diode brought that to 0.3 uA. It is not fully fixed, and it is part of the +2.4% low-range tracking at fast.

Sensing vref instead of vrd on the replica side kept the replica loop's UGB near 1 MHz, but one of 100 mismatch samples at slow lost its low-range operating point ("timestep too small"). The transconductor senses vrd, which closes a local loop through the OTA output and halves the UGB (0.36 MHz to 0.87 MHz) while raising the phase margin to 86 deg or more.

## Low-range tracking at ss, 1.32 V, -40 C under mismatch

The crossings hold their nominal rows, but at ss, 1.32 V, -40 C the low-range tracking is -4.48% without mismatch, and 100 samples gave a sigma of 2.47% and a lowest sample of -10.23%, about -12% at 3 sigma (`signoff sim signoff/crossings.toml dc --corner ss_highv_cold --samples 100`, schematic).

Cause: the unit's gate-referred drain sensitivity falls with the supply (step gain 0.0189 in the low range at ss, 1.32 V, -40 C against 0.0241 at slow), while the transconductor's R1a/R_s is fixed. At the locked corners the supply and temperature terms happen to cancel.

Fix: a supply term in the gate offset (the next entry). Before it, the case was listed in signoff/pending. On the extracted core with the low range's level sink (below), the same 100 samples give a nominal of -2.96%, a mean of -3.03%, a sigma of 2.71% and a lowest sample of -8.62%, so -11.15% at 3 sigma (`signoff sim signoff/crossings.toml dc --corner ss_highv_cold --samples 100`).

## Mirror units drawn with 20 um fingers carried 30% less

To cut the extracted device count, the mirror units were first drawn as 8 fingers of 20 um in place of 20 fingers of 8 um, the same width. The dc bench then gave a high-range driver current of 16.78 mA at tt against 23.81 mA (`signoff sim signoff/caurb.toml dc --corner tt`, both on the schematic with the change and on the extracted core), with the replica at 333 uA in place of 472 uA.

Cause: the reference's mirror cell and its one-finger and three-finger taps are drawn with 8 um fingers, and at the same gate voltage the kit's PMOS model gives a 20 um finger 17% less current per micrometre than an 8 um finger (one device of 160 um at 0.6 V below vdd, ngspice at tt). A mirror's units must take the finger of its reference.

Fix: the units went back to 20 fingers of 8 um, drawn in two rows of four in common centroid. The extracted core has 168 PMOS fingers (160 and 8 in dummies) in place of 68.

## Replica source copy without the driver's source bar

The first copy of the driver's source path counted the unit vias and the Metal4 stripes down to the source bar, but took the bar as a node, with the port s at its left end. Capacitance-only extraction cannot see this. With wire resistance extracted, the core bench (benches/core.sp, `signoff run signoff/core.toml`, parasitics "rc") gave a driver-to-replica current ratio of 45.35 in the high range and 48.09 in the low range at tt, against 50.

Cause: 24 mA runs along a 5 um by 105 um Metal4 bar to one end, a mean drop of about 15 mV that only the driver sees.

Fix: the bar is now the driver's source pad. It is 15 um tall, with the port s at its middle, and its drop (1.25 mV mean, from the drawn metal) is part of the path that each replica line copies. The core bench then gave 50.22 (high range) and 50.09 (low range) at tt, 50.21 to 50.23 over the three corners. The rest, about 11% more drop in the replica's path than in the driver's, is the hand calculation's own error (doc/layout.md); the ratio rows of signoff/core.toml hold 49.5 to 50.5.

## Drawn drain capacitance detunes the output match

The schematic carried 300 fF of estimated wiring on d. The first drawing of the core had 1397 fF on d, 1018 fF of it to s (`signoff extract signoff/caurb.toml caurb_core`), and S21 at tt fell from 7.70 dB to 5.12 dB (`signoff sim signoff/caurb.toml sp --corner tt`, extracted).

Cause: the drain and source metal of 500 fingers lie side by side inside the array, from the Metal1 strips to the Metal4 stripes, and the output match of the specified load was chosen for the schematic.

Fix, in part: 0.7 um in place of 0.4 um between the Metal4 source and drain stripes took 150 fF off d, and the core as drawn now has 1209 fF on d (840 fF to s) and S21 of 5.60 dB at tt. The specification binds the S21 spread and the Rollett factor, which the extracted core still holds at tt (k_min 1.43 and 1.36); the match itself belongs to the application, which can retune L_ch and C_out for the drawn drain. It was not retuned here, because the choke's resistance moves the DC rows.

## Rectification bench on the extracted core

The extracted core has one device a finger (546 NMOS, 168 PMOS), and the rectification bench's high range alone ran 660 s and its low range over 900 s at tt, both ranges side by side (sparse solver, reltol 1e-3, 40 ps steps). A full CI of three corners would then pass 30 minutes.

Cause: the transient is 1 us at 2.4 GHz, 25,000 steps of a netlist with five times the schematic's devices.

Fix: the bench runs both ranges at once as two ngspice processes (caurb/rect.py) and uses the KLU solver, which took 46 s against 76 s on a 0.1 us trial with the same gate level within 2 nV. At reltol 1e-3 and 40 ps the bench resolves about 0.5 mV against the 3 mV row: at tt on the extracted core it read 0.025 mV and 0.055 mV against 0.033 mV and 0.053 mV at 20 ps and 1e-4, but the schematic read 0.215 mV against 0.050 mV in the high range, and an earlier drawing of the core 0.31 mV and 0.45 mV (benches/rect.sp lists the runs). The transient decks of toggle, burst and ramp also use KLU; at tt each gave the same figures as the sparse solver to four significant digits, 1.7 to 1.9 times faster.

## Lost operating points in the 500-sample run

On the extracted core, `make mismatch` with KLU in the dc deck lost the low-range operating point of sample 215 at fast: gmin stepping ended in "Transient op failed, timestep too small". The sparse solver found that point (track_lo +4.05%, the same deck by hand), but its own run of the fast corner stuck in gmin stepping on samples 252 (high range) and 391 (low range) for over 15 minutes each, which KLU had solved in 7 s. KLU with source stepping in place of gmin stepping (gminsteps=0) solved those three in 3 s to 4 s, but then lost 9 of 500 samples at tt.

Cause: with 700 PSP devices the first Newton solve of a few samples wanders (the rppd models warn of voltages beyond their range), and the kit's PSP devices have internal noise nodes with no DC path, which KLU reports as a singular matrix. The samples' figures are ordinary (sample 252: track_lo +2.28%), so the circuit has one operating point there.

Fix: the dc deck uses KLU with 10 fS from every node to ground (rshunt = 1e14). The six failed samples that were run again (215, 252 and 391 at fast, 50, 110 and 119 at tt) converged in 7 s to 13 s, and the nominal tracking at tt moved by 0.0001% and the gate current by 3 pA (0.149 nA to 0.146 nA). A shunt of 1 pS moved the gate current by 0.29 nA and was not taken. The whole 500-sample run was made again with the shunt.

## Low-range tracking at slow on the extracted core, 30 samples

The first CI on the extracted core (clean clone, commit 517bace) failed track_lo at slow: 30 samples gave -10.15% at 3 sigma (mean -0.99%, sigma 3.05%). On the schematic the same 30 seeds had passed, and 500 samples on the extracted core gave -9.60% (doc/mismatch.md).

Cause: the low range at slow sat 1.0% below zero (nominal -1.04%) with a sigma near 2.9%, so little more than 0.4% was left in 500 samples, and the 30 fresh draws of the extracted netlist took it.

Fix, attempt 1: centre it. R1a went from 1 kohm to 0.91 kohm, which lowers the gate offset in both ranges, and rs_lo from 7 kohm to 5.5 kohm, which gives part of it back in the low range, so both ranges rose by the same amount and the ratio stayed where it was, as the crossings' ratio row (0.2572 at fast with a 10 ohm choke) has no room to move. The first try, with rs_lo raised to 8.6 kohm, went the wrong way: the low range rose 1.26% and the high range 0.50% at fast, and the ratio rose to 0.2552. With 5.5 kohm, `signoff sim signoff/caurb.toml dc` (extracted core) gave:

| Corner | track_hi_nominal | track_lo_nominal | ratio |
|---|---|---|---|
| tt | +0.93% to +1.63% | +1.16% to +1.86% | 0.25057 to 0.25056 |
| slow | -0.01% to +0.95% | -1.04% to -0.13% | 0.24741 to 0.24731 |
| fast | +0.99% to +1.49% | +2.34% to +2.87% | 0.25334 to 0.25340 |

and 30 samples at slow gave track_lo from -9.31% to +9.12% at 3 sigma.

The clean-clone CI of attempt 1 then missed the crossings' ratio row at fast with a 10 ohm choke: 0.2586 against 0.2575, where it had been 0.2572 (`signoff run signoff/crossings.toml`, extracted core). With a 10 ohm choke the high range's drain falls about 180 mV, so its sensed difference and its offset nearly vanish, and the lower low-range slope of R1a/R_s lifts only the low range's current. The offset is one slope a range, with no level term, so no choice of R1a and R_s centres the low range at slow and keeps that ratio: the two rows ask for opposite moves. The design keeps attempt 1, since track_lo is the specification's main row and its 500-sample figure at slow is -8.74% with it (9.60% without), and the crossings' ratio at the 10 ohm choke stands in signoff/pending with its figure. A level term in the gate offset (a sink that follows the constant-gm current, as in the first cut) is the next attempt.

## Pair runs of the model bench lost their operating point

The model bench takes its Pelgrom coefficients from 400 pairs of each device kind on the kit's
mismatch libraries (benches/pair.sp). With every kind in one deck, the slow corner's operating
point failed in gmin and source stepping and fell back to a transient operating point, which took
about 3 minutes. Each kind alone solved in 2 s, so each kind got a deck and a seed of its own.
The planted reference-resistor fault at tt then failed the same way on the 400 pairs of mirror
cells alone.

Cause: the kit's PSP devices carry internal noise nodes with no DC path, as in the 500-sample
runs of the dc bench.

Fix: the pair decks use KLU with 10 fS from every node to ground (rshunt = 1e14), as the dc deck
does. The mirror-cell pairs of the fault case then solved at once.

## Gate noise with a lower feed resistance

The stretch row for the gate noise at 1 MHz (at most 15 nV/rtHz, from .noise) was met at 11.1,
9.3 and 13.3 nV/rtHz (tt, slow, fast, extracted core), and the feed's R1a, R1b and R2 (about
11 kohm) alone give about 13.5 nV/rtHz at 85 C. Two attempts were made on the extracted core
(`signoff sim signoff/caurb.toml BENCH --corner CORNER`):

| Attempt | R1b, R2 | C1 | Noise tt | Noise slow | Noise fast | Kept |
|---|---|---|---|---|---|---|
| as before | 5 kohm, 4.95 kohm | 10 pF | 11.07 | 9.3 | 13.3 | |
| 1 | 2.5 kohm, 2.5 kohm | 20 pF | 12.67 | not run | not run | no |
| 2 | 5 kohm, 4.95 kohm | 20 pF | 9.92 | 8.29 | 12.00 | yes |

Cause of the first result: about half of the noise power at g at 1 MHz comes from vgr, from the
OTA and the reference's mirror through the replica loop (the model bench's grouping of the .noise
contributions, `signoff sim signoff/caurb.toml model --corner tt` with the 10 pF C1, puts
6.8 nV/rtHz of the 11.1 nV/rtHz at tt in the reference and mirror). A lower
R1 and R2 pass more of it at 1 MHz, which outweighs the lower thermal noise of the resistors.

Attempt 2 held every row that was run: rectification at most 0.047 mV, toggle 1.15 us (tt) to
1.34 us (slow), burst 1.15 us and ramp 10.66 us at tt, phase margin 86.2 deg and 88.3 deg at
tt, S21 within 0.004 dB of before and k_min at least 1.33 at the three corners, and the dc rows
unchanged to every digit. The toggles are about 0.2 us slower, since R1 C1 is now near 0.14 us at
slow. It is kept.

## Range ratio off centre over the corners

After the low range was centred at slow (above), the nominal ratio ran from 0.2473 (slow) to
0.2534 (fast) and reached 0.2586 at fast with a 10 ohm choke, against 0.2575 (`signoff run
signoff/crossings.toml`, extracted core). Under mismatch its sigma is 0.0027 at slow and
0.0017 at fast (500 samples), so the stretch row ratio_mismatch missed at slow and fast.

Cause: the model gives ratio/0.25 = (1 + t_lo)/(1 + t_hi), where t is each range's tracking
error, and t_lo - t_hi ran from -0.94% at slow to +1.27% at fast. The gate offset was one slope
of v(d) - v(vrd) a range, while the low range needs an offset that also grows with the
constant-gm current.

Fix, attempt 2 (attempt 1 was the centring entry above): the low range also sinks a copy of the
transconductor's bias at vt (two sink fingers, 1.8 uA at tt, cascoded like the main sink and
switched by a local inverter of rng under the cascode), rs_lo goes from 5.5 kohm to 24.5 kohm to
hand that level back at tt, and rs_hi from 21 kohm to 16.8 kohm so the high range sits with the
low one. A first version dumped the level current to vdd through an NMOS on rng, with no
inverter, and leaked about 40 nA into vt in the high range at fast. On the extracted core:

| Corner | Ratio before | Ratio after | track_hi after | track_lo after |
|---|---|---|---|---|
| tt | 0.25056 | 0.25044 | +0.67% | +0.85% |
| slow | 0.24731 | 0.25042 | -0.22% | -0.05% |
| fast | 0.25340 | 0.25034 | +0.76% | +0.89% |
| fast, 10 ohm choke | 0.25865 | 0.25139 | -0.79% | -0.24% |

Every crossing now holds the ratio (0.2484 to 0.2519), with phase margins of at least 84.5 deg.
30 samples at slow give track_lo from -9.35% to +9.20% (against -9.31% to +9.12% before) and the
ratio from 0.2416 to 0.2593, so ratio_mismatch still misses at slow: its 3 sigma of 0.0089 is
wider than the half-window of 0.0075, centred or not. It is met at tt and fast.

## Gate offset without a supply term

With the sensed slope and the low range's level alone, the nominal tracking on the extracted
core ran from +2.93% (low range, ss, 1.08 V, 85 C) to -2.96% (low range, ss, 1.32 V, -40 C), and
100 samples at ss, 1.32 V, -40 C reached -11.15% at mean - 3 sigma (entry above).

Cause: v(d) - v(vrd) grows as 0.208 vdd, while the unit's drain sensitivity falls as the supply
rises, most at cold. The offset therefore rose with the supply by about 5 mV/V more than the
driver needs.

Fix, attempt 1: a resistor from the replica-side follower's source sy to ground, which takes a
current that follows vrd out of the sink at vt, and an always-on level sink (four fingers of
6.6 um, 3.1 uA at tt) that gives its share back at tt. The low range's level sink grew from two
fingers of 8 um to two of 9.05 um. The three values were fitted by Newton steps on the dc bench
at tt, slow, fast and the four crossings (17 cases, nominal, extracted core). A first try took
the resistor from vrd itself, which drew about 3 uA from the replica drain and moved the range
ratio to 0.238, so it was moved to sy, whose current the follower carries. The nominal tracking
is now within -1.06% to +1.01% at the three corners and the four crossings, the ratio within
0.2467 to 0.2534 over every case of signoff/crossings.toml, and the PA-supply and choke cases
within -2.20% to +1.64% (`signoff sim signoff/caurb.toml dc --corner tt,slow,fast` and
`signoff sim signoff/crossings.toml dc`, extracted core, the other blocks as schematics).
`make crossings-mismatch` gives every crossing within 10% at mean +/- 3 sigma, the worst
-8.48% at ss, 1.32 V, -40 C (doc/mismatch.md).

## Output match on the drawn drain

On the extracted core S21 at 2.4 GHz was 5.60 dB at tt with the schematic's output match
(C_out 10.1 pF, L_out 1.67 nH), against an aim of at least 7 dB.

Attempt 1: C_out from 56 um to 82 um square and L_out from 1.0 nH to 1.67 nH, the choke kept at
1.64 nH and 2.47 ohm (`signoff sim signoff/caurb.toml sp --corner tt --at ...`, extracted core,
15 points). The best was C_out 7.8 pF (72 um) and L_out 1.3 nH, 6.04 dB at tt, with S11 at
-21 dB and S22 at -18 dB. It is kept: 5.27 dB (slow) to 6.52 dB (fast), a spread of 1.25 dB,
and k_min of at least 1.33 at the corners and every crossing that signoff/crossings.toml runs it at.

Attempt 2: the input match around that point (C_in 66 um and 88 um square, L_in 0.65 nH and
0.95 nH): at most 5.97 dB, so the input match stays.

Cause, from attempt 1: with both ports matched S21 is near the transducer gain that this driver
gives into Q = 10 coils, and the drain's 1.2 pF of wiring lowers it. A match cannot recover it.
The remaining lever is the drain capacitance of the drawn core (the drain and source metal of 500
fingers side by side), which was not changed here. The aim stays listed in signoff/pending with
its best figure.

## Drawing the other leaves

- **The feed's C1 broke the kit's largest MIM.** The first DRC of caurb_feed failed MIM.g (at
  most 5625 um2 in one MIM) at the single 115.4 um C1. C1 is now four abutted 57.7 um quarters
  under one TopMetal1 sheet, and the schematic splits xc1 the same way, since the kit's LVS adds
  the area and perimeter of parallel MIMs.
- **Switch sources left open.** The first LVS of caurb_switch failed because each off-switch's
  source pad had Metal2 but no Via1. It is drawn with its pad now.
- **Switch wiring at slow.** With wire resistance, in a scratch configuration outside CI, the
  first cut of caurb_switch added 2.5 mV at 480 uA and reached 16.39 mV at slow against the
  15 mV that the design allows. Wider tracks and more vias brought the wiring to 1.03 mV, 15.00 mV
  at slow at 120 uA a unit. The capacitance-only row gives 13.98 mV, and in the replica loop a unit
  carries about 71 uA at slow.
- **Device probes on extracted blocks.** benches/ref.sp read the branch current as
  @n.xref.xm2...[ids], which an extracted netlist, whose devices are renumbered, does not have.
  The model bench then failed. The bench now reads a copy of xm2 held at the block's own node
  voltages. For the same reason the model's noise grouping gave 0.0 nV/rtHz for the feed's
  resistors on the extracted feed. It now finds R1a, R1b and R2 by their nets and fails when it
  finds none.
- **Binding rows on undrawn blocks.** signoff fails a binding row whose bench holds a leaf with no
  layout, so the OTA's and the switch's own rows run on benches that hold the block alone.

## Fault builds racing in the temporary folder

In one clean-clone CI run (commit 11a5d5f) the range_decoder fault's build failed, so signoff
counted it as no catch: klayout stopped with "No such file or directory:
'/tmp/via_stack_code_pre.py'". The same fault was caught in the two runs before it.

Cause: the kit's PCell library writes each preprocessed module to a fixed name in the
temporary folder and deletes it after loading, and signoff builds the three faults side by side.

Fix: the Makefile gives every klayout run a temporary folder of its own (TMPDIR). It was
checked by rebuilding the switch, the top and the LEF, but not yet by a clean-clone CI run.

## Trim stage mirror and noise

The first cut of caurb_scale took the trimmed current through a plain NMOS mirror at
l = 1 um, with nd near 0.28 V in weak inversion. The mirror's output drain sits on vp2, near
0.75 V, so the stage ran 29% high at code 15 at tt, and the gain moved with the supply.

Fix: a low-voltage cascode (xndc, xnc) with its gate from one more cell through copies of
xndc and xnd. Code 8 now gives 1.004 (tt), 1.024 (slow) and 1.002 (fast) of the untrimmed unit
current on the schematic, and 0.6% over 1.08 V to 1.32 V at tt.

With xpd at a quarter of the reference's diode (15 uA), the noise bench gave 11.6, 9.6 and
14.2 nV/rtHz at tt, slow and fast, against 9.8, 8.4 and 11.7 nV/rtHz without the stage. xpd was
the largest part of the stage's share (5.1 nV/rtHz at fast), because its noise reaches vp2
unfiltered: a 5 pF cap on vp2 puts the pole near 8 MHz, and an RC filter's own resistor noise
would exceed what it removes. xpd and the mirror now run at 30 uA (half of xp2, two copies of
xrlev), which gave 11.1, 9.4 and 13.3 nV/rtHz (scratch configuration, feed on vp2, schematic
trim stage). The added current at tt is 67 uA of the 100 uA budget.

## Feed bias on the trimmed line

The plan biased the feed from vp2, so that the gate offset follows the trimmed density. On the
extracted IP with the schematic trim stage, the nominal tracking then moved with the code:
track_lo was +3.50% at code 0 and -2.04% at code 15 at tt (+3.68% and -1.52% at slow, +2.22% and
-3.63% at fast), against +0.37% at code 8. The 30-sample runs reached +12.93% (track_lo, code 0,
slow) and +10.20% (tt) at mean + 3 sigma, over the 10% row.

Cause: the gate offset that the unit needs is set by the drain step (0.208 vdd and the choke
drop) and barely changes with density, while a feed biased from vp2 scales its level sinks with
the code.

Fix: the feed keeps the reference's own vp. The nominal tracking at codes 0 and 15 is then within
-1.41% to +1.38% at the three corners (same netlists).

## Register transients with KLU

With the register's 729 transistors in the IP, the toggle bench with KLU ran for over 10 min at
tt and was stopped, against 74 s before. With 10 fS shunts (rshunt=1e14) it took 2 min, with the
same settling times as the sparse solver (4 min 50 s). Every KLU bench now has the shunts.

Each edge in the register still costs the whole circuit picosecond steps, about 15 s at tt.
A 24 us transient that loaded codes 0 and 15 through the register for the dc rows ran for over
10 min, so those rows take the thermometer levels from sources at the trim stage's inputs
(benches/trim_dc.sp), and the one transient a corner (benches/trim_step.sp) loads all 16 codes
through the register with no edge that the loads do not need: about 3 min 20 s for the three
corners side by side.

## Trim steps at fast

Two first cuts of benches/trim_step.sp failed at fast, where tt and slow passed:
- With the next code's bits changing as ld fell, the run stopped at 2.0003 us with a timestep
  too small, at reltol 1e-3 and at 1e-4 alike.
- With the bits moved 0.5 us later and reltol 1e-3, the extracted register loaded codes 7, 8
  and 9 as 15. The same deck gave the right codes with every leaf as a schematic, and so did
  the extracted register alone at fast at reltol 1e-4.

Fix: the bits change 1.5 us after each load, and the deck keeps the configuration's reltol of
1e-4. All 16 codes then come out right at the three corners (steps 3.02% to 3.11%).

## Register size

The first register kept the thermometer word in 15 flip-flops, glitch-free at its outputs. It
came to 706 transistors, more than half of the 1285 in the five analog leaves, and every
simulation of the IP carries it. The register now stores the 4-bit code and decodes it after the
flip-flops: 316 transistors, with the same figures from the flow (no route violation, setup and
hold slack positive at slow and fast). A load can glitch a few outputs for tens of
picoseconds, which moves far less charge into vp2's 5 pF than one step.

## Lost operating point at code 15

In a 30-sample run of benches/trim_dc.sp at tt, sample 20 lost its operating point at code 15
in the high range: dynamic gmin, true gmin and source stepping failed, and the transient
operating point stopped with "timestep too small". Each code was then set by alterparam and a
reset, so every operating point started from nothing.

Fix: the deck alters the thermometer sources and the range pin between operating points, so
each starts from the one before. The nominal figures were unchanged to the last digit printed.

## Operating point of the stability bench

In the first clean-clone CI run with the register, the stb bench at tt stopped without output
and at fast was still in its operating point after 12 min, while the dc bench, with KLU and
10 fS shunts, solved each operating point in seconds. The stb bench used the sparse solver
without shunts. Run again by hand at tt it took 11 min 19 s with the shunts alone and 52 s with
KLU and the shunts (phase margins 80.7 deg and 78.3 deg). The bench now has both.

## Operating point of the S-parameter bench

The second clean-clone CI run with the register (commit cbe12e9) failed signoff/caurb.toml on the
sp bench alone: at tt and slow ngspice had not finished after signoff's 30 minutes, for the same
reason as the stb bench (sparse solver, no shunts, gmin stepping on the whole IP). Every other
row of signoff/caurb.toml passed in that run, and its three faults were caught. Run again by
hand at tt with KLU and 10 fS shunts, the bench took 42 s and gave S21 of 6.03 dB and Rollett
factors of 1.49 and 1.42, as before. The bench now has both. A CI run with the fix was not
made in this session.

## Placing the trim stage and the register

- **Register labels.** The flow labels its ports t[0] and VDD, while its netlist names them t0
  and vdd, so LVS of the routed block alone failed with "the port t0 has no label". layout/trim.py
  now relabels a copy for the full-circuit configurations, and the top drops the block's own
  labels, since only the top's labels name ports.
- **Register netlist names.** After the register went to four flip-flops, flow/trim/spice.py
  stopped with "the instances' port order differs from the kit's subcircuits": yosys wrote the
  code bits as code_1_ and the routed Verilog as code[1], so the two netlists' nets did not
  match by name. The script now maps both to code1.
- **A th pin found in a merged region.** The top first looked up the register's pins in a merged
  region, so out[12]'s pin was taken together with its route jog and the track landed 0.42 um
  off (DRC M3.b and an LVS mismatch). Pins are now looked up unmerged.
- **A port that was no rectangle.** An overlap tab merged with a port stub into an L shape, and
  layout/lef.py stopped with "port t0 is drawn as no rectangle". Each stub is one rectangle now.

## The trim run under mismatch

- **Through the register.** `make trim-mismatch` first ran the step bench, a transient through
  the register, 100 samples a corner: about 3 min of a core a sample, near 15 hours in all, so it
  was never made. The steps are set by the trim stage and the mirror, and the register adds no
  mismatch, so the run now takes benches/trim_codes.sp, with sources in place of the register.
- **Every leaf extracted.** An operating point at each of the 16 codes took 3.6 min a sample at
  tt with every leaf extracted (each operating point solves the 500-finger core with its wiring
  capacitors), and 36 s on the schematics, with the same steps to 0.0002 points. The run takes
  the schematics. The 39 trim cells are one instance each in both netlists, so the draws that
  set the steps are alike; the mirror, the diode and the core have more instances extracted
  than in the schematics, which scales every code alike.
- **One operating point a code, KLU.** In the first 100-sample run (tt, slow; fast was not
  reached), 5 samples at tt and 1 at slow lost an operating point: gmin and source stepping
  failed, then the transient operating point stopped with "timestep too small". In slow sample
  90 it was code 15, and that sample alone at code 15, from scratch, solved to 18.39 mA.
- **A DC sweep over the codes, KLU.** One swept source sets the thermometer bits, each point
  starting from the one before. Sample 90 at slow then solved, but 6 samples at tt and 13 at fast
  lost a point, at codes from 1 to 15, naming node rng in all but one. Neither 500 iterations a
  point (itl2) nor bits that move smoothly over quarter-code points mended all of four failed
  samples (tt 46 and 55, fast 18 and 21).
- **The same sweep with the sparse solver.** With the sparse solver and the same 10 fS shunts,
  all four solved every code, with the currents of the runs that had solved them to 0.002%. The
  bench now uses the sparse solver; the other trim benches keep KLU, with which every CI sample
  has solved.

## The model's trim steps under mismatch are too narrow

The 100-sample transistor run (`make trim-mismatch`) spread code 0's and code 15's shares of
code 8 about 1.5 times as widely as the model's 100,000 samples at every corner, and its lowest
step in 100 samples lay below the model's lowest in 100,000 (2.855% against 2.872% at slow). The
model takes only the trim cells' mismatch in the steps and one gain for everything after the
trim stage. Not mended: the code-dependent share of the later devices' offsets was not split out
or modelled. The steps stay well inside the rows (2.855% to 3.210% against 1.5625% to 4.6875%),
and doc/mismatch.md gives both figures side by side.

## Operating points that need gmin stepping

Every operating point of the whole IP starts with a singular matrix (at xfeed.px, xota.zero
or an internal node of a device) and is found by dynamic gmin stepping: about 1200 Newton
iterations of 11 ms at tt on the extracted IP, 13 s of each dc run's 24 s. The reference bench
needs gmin stepping at ss, 1.32 V, -40 C on its extracted block, and the trim benches' cold
points fall through to source stepping at fast. The runs below were made on the dc bench at tt
(commit 8bb911e, every leaf extracted) unless they name another.

- **Shunts.** With 1 nS from every node to ground (rshunt, a diagnostic only) the singular
  matrix went away, but Newton from the cold start still failed within 3000 iterations. The
  singular node is therefore not the cause.
- **Where Newton fails.** Started from the solved point at every node (4 iterations), then with
  one group of nodes left cold at a time, the operating point failed for three groups alone:
  the reference's start-up sense node with its stack of four long NMOS (run, sa1 to sa3), the
  feed's cascoded bias diode (nb, nbx), and the internal nodes of the register's four
  flip-flops, which reset leaves with several stack nodes set only by leakage. One flip-flop
  alone solved, four together did not. Every single node alone solved in 4 to 24 iterations.
- **Attempt 1, the start-up stack.** 1 Mohm from sa1 or run to ground made the whole circuit
  solve with the rest at its point (22 and 26 iterations), but the extracted reference block
  alone at ss, 1.32 V, -40 C still needed gmin stepping with it, and so did a stack of two and
  a single device. The schematic of the same block solved directly (60 iterations).
- **Attempt 2, the feed's bias diode.** 1 Mohm or 10 Mohm from nbx to ground, 1 Mohm from nb,
  and 100 kohm from nb to nbx each left the group failing.
- **Attempt 3, all three groups set.** With the three groups at their operating values and
  every other node cold, dynamic gmin stepping was still needed (1313 iterations). The cold
  start of the whole IP, not one node, is what Newton cannot solve. The kit's MOS and resistor
  models are compiled Verilog-A without voltage limiting, so a first Newton step from zero
  volts can run far out of range.
- **Solver settings, as CPU levers.** Source stepping alone (gminsteps=0) took 346 iterations
  at tt but failed at slow, and the transient operating point then failed too. gminfactor=100
  and itl2 of 20 or 100 changed the iterations by under 20%. A two-point DC sweep of the range
  pin, and a sweep in 20 mV steps, fell back to gmin stepping at the range change.
  None of these was kept.

Not mended. The part stays in signoff/pending. What was kept is the count of cold starts: the
trim benches sweep their codes, and the noise bench starts from nodesets (below).

## Noise operating point on the sparse solver

KLU refuses .noise in this ngspice, so the noise bench solved its operating point by gmin
stepping on the sparse solver, at about twelve times KLU's cost a Newton iteration: 337 CPU-s
to 764 CPU-s a run in CI, and the model bench repeated it. The bench (caurb/noise.py) now
solves the operating point on KLU, writes every node voltage as a .nodeset, and runs .noise on
the sparse solver from there, which needs a few iterations. 27 CPU-s at tt (`signoff sim`),
with 11.43 nV/rtHz at 1 MHz as before, and 29 CPU-s to 31 CPU-s a run in the CI run of commit
82ce9a3.

## CPU time in the logs

ngspice's rusage prints the elapsed time, not the CPU time, in batch mode (a deck that slept
2 s in a shell line read 2.007 s). Every deck therefore ends with a shell line that runs
caurb/cpu.py, which reads the CPU time of the ngspice process above it from /proc, and the
command benches print their simulations' CPU time. The script first printed to standard
output, where its line landed inside one of ngspice's own lines in a model bench log, because
ngspice buffers that output in blocks when it goes to a file; it now prints to standard error.
Most figures here were made on 8 cores
beside other runs, and a run's CPU time depends on them: the dc bench took 34.5 CPU-s at tt on
an idle machine and 36.8 CPU-s beside five long runs, and the rectification bench at 40 ps took
2708 CPU-s at tt beside other runs, against 1742 to 1812 a corner in CI (design review, F2).

## Trim codes by DC sweep

benches/trim_dc.sp set each of its five operating points by altering sources, in the belief that
each started from the one before. Each started cold, with gmin stepping, and some with true gmin
and source stepping after it (85 CPU-s at tt). Each range is now a DC sweep over its codes, so
only its first point starts cold: 32 CPU-s at tt with the same figures to 0.00001 points, and
30 samples at tt and at fast solved every point. Where a range's later point fails to follow,
ngspice falls back to a cold start, as at fast. In the CI run of commit 82ce9a3 the 93 runs took
59.3 CPU-minutes (38.3 s a run) beside the other lane, so the gain there was smaller than alone.

## Transient step sizes

The rectification bench ran 1 us at 40 ps steps, with the step held at 40 ps by the local
truncation error. Capped at 80 ps with the default trtol, the run rejected 375 of 1293 steps
in 50 ns and cost the same. At 80 ps with trtol 20, 50 ns took half the iterations, and the full
runs moved the figures from 0.0242 mV and 0.0047 mV to 0.0006 mV and 0.0003 mV at tt (high and
low range). Looser abstol and vntol saved 14% of the iterations and were not kept. The
quiet level is now the transient's first point, which drops one cold operating point a range.
At 80 ps and trtol 20 a corner still took 1592 CPU-s at tt beside other runs, and 1,483 CPU-s
on average in the CI run of commit 82ce9a3, against 1742 CPU-s to 1812 CPU-s at 40 ps (design
review, F2) and an aim of 1200.

The toggle, burst and ramp benches allowed at most 10 ns or 20 ns a step. At 50 ns the settling
times at tt moved by at most 0.016 us, for 45% to 50% less CPU time. Every transient also
starts with an operating point of its own, so the toggle bench now takes its high range's level
from its transient's first point, and each of the burst bench's two transients takes its level
from the other's first point. That dropped one and two cold operating points, with the same
figures: toggle 92 to 66 CPU-s and burst 213 to 161 CPU-s at tt.

## Nominal tracking off centre over the corners

On the extracted IP the nominal tracking of the low range was +1.04% at slow and -1.06% at fast,
and over codes 0, 8 and 15 at the three corners and the four supply-temperature crossings both
ranges ran from -1.72% (high range, code 0, ss, 1.32 V, -40 C) to +1.38% (low range, code 15,
slow). The aim is +/-0.5% at every corner, crossing and code, so that the mean leaves room for
3 sigma of mismatch under 8.5%.

We ran a scratch copy of benches/trim_dc.sp that adds code 8 of the low range, so both ranges at
codes 0, 8 and 15, on the leaves' schematics (6 s to 12 s of CPU a run), and turned each tracking error into the gate
offset that the unit needs from a run with R1a 20% longer. Cause, in three parts:

- The level sinks follow the constant-gm current, which is lowest at ss, while the unit needs
  the most offset there. The low range needed about 0.9 mV more offset at ss than at ff,
  beside what it had.
- The high range's drain sensitivity is 1.55 times higher at 1.08 V and 85 C than at 1.32 V and
  -40 C (ss), while the offset moved by 1.18 times. No term of the feed follows the
  temperature and the supply apart.
- The offset follows vp, not the trimmed current, so the low range's tracking rises by 0.6% to
  0.8% from code 0 to code 15 at every corner. A feed on vp2 overshot this the other way
  (entry "Feed bias on the trimmed line").

Attempt 1: one minimax fit of every term of the feed (R1a, both level sinks, the supply
term's resistor, R_s of each range, the pair's width) and a new resistor from vt to ground,
linearised at the old design. It predicted +/-0.63% and gave +1.51% (low range, code 15, ff,
1.32 V, -40 C), because the steps were far outside the linear range.

Attempt 2: the same terms fitted on the slopes of the offset error against supply, temperature
and process. It overshot the process term at slow (-1.01%, then -1.18% in the low range at
code 8).

Attempt 3: a minimax fit with every term kept within 30% of its value and the new resistor
within 450 kohm, then the supply term set by two runs. This is kept. A 450 kohm rppd from vt to
ground sinks a current that follows the driver's gate voltage, so its threshold, and gives
0.3 mV more offset at slow than at fast. The low range's level sink is now two fingers of
7.05 um, the always-on one four of 7.65 um, R_s 83.2 um and 65.3 um of rppd, the supply
term 4 x 102.3 um, and the pair 10.4 um wide. On the extracted IP (every leaf drawn, the scratch
bench's sources for the register) the low range at code 8 is +0.01% at slow, +0.45% at tt and
-0.48% at fast, and over every corner, crossing and code the tracking runs from -0.95% (both
ranges, code 0, ss, 1.32 V, -40 C) to +0.82% (high range, code 0, ss, 1.08 V, 85 C). The
leaves' schematics gave the same to 0.1 points. The +/-0.5% aim is still missed at the crossings and at codes 0 and 15 (signoff/pending,
tracking-centre). What remains needs a term that follows the trimmed current and one that
follows temperature and supply apart in the high range.

## Load glitch row measured the step

The first cut of the load-glitch row took the largest distance of the driver current from its
final value within 50 ns of a load, with a limit of one step (3.125%). It failed at 3.130%
(slow) and 3.160% (fast), from loads of code 8 to 7. Within 50 ns the current has barely left
the old code's level, so that distance is the step itself, and from 8 to 7 it is a share of the
smaller code-7 current.

Fix: the bench still prints that distance (glitch_down_pct, glitch_up_pct), and the row judges
the current outside the span from the old to the new level (beyond_max_pct) against 0.5 LSB.
At slow the thermometer word does glitch (th14 reached 0.73 V for about 0.15 ns on the load
from 8 to 7), and the current moved at most 0.0006% outside the span.

## The trim model's spread

The model's Monte Carlo gave about two thirds of the transistors' sigma for the share of code 0
and code 15 in code 8 (0.096 against 0.148 points at tt), and its lowest step in 100,000 samples
lay above the transistors' lowest in 100 at every corner.

Cause: it took the trim cells' mismatch alone and treated everything after the cells as one
gain for every code. A threshold offset after the cells (driver against replica, the trim
mirror, the range units against xpd) moves a current by gm/Id times the offset, and gm/Id
changes with the code.

Fix: the model bench runs every pair again at the biases of codes 0 and 15 (benches/trim_bias.sp
gives them) and carries each group's move into the Monte Carlo. The model's sigma is now 0.95 to
1.02 times the transistors' at every corner and both codes (doc/mismatch.md).

## Low-range margin at slow under mismatch

With the mean centred by the threshold term, 500 samples at slow on the extracted IP still gave
the low range |mean| + 3 sigma of 9.12% (mean +0.14%, sigma 2.99%), and 100 samples at ss, 1.32 V,
-40 C gave 9.16%, against the aim of 8.5% (`make mismatch`, `make crossings-mismatch`).

Cause: the sigma is set by the replica's threshold mismatch in weak inversion, and 8.5% needs it
under 2.83% even with a zero mean. A paired check of the first 30 samples against the CI run of
commit 7e440f4 showed that the feed's change moved the centre and kept the spread.

Fix: none yet. The aim stays in signoff/pending (tracking-margin).

## Feed risers too close for the wide-line space

A DRC run outside signoff on the layout of commit 907ccef found one Metal3 space of 0.23 um in caurb_feed, between the sy and sx risers beside the resistor field (both 0.8 um wide, side by side for 17.2 um), and the same place in the top. The kit asks 0.24 um beside a line wider than 0.39 um over a run of more than 1 um. signoff's DRC did not report it.

Cause: layout/feed.py checked its routing only against the plain space of each metal (0.21 um on Metal3).

Fix: the sy riser, its cuts and its Metal1 jog moved 0.1 um left, so the risers are 0.27 um apart. The script's own report now takes the wider space beside a line wider than 0.39 um (0.3 um on Metal1) over a run of more than 1 um; on the old drawing it reports this pair, on the new none.

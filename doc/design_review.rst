Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases by hand and reported only faults that they could show. A second set of cases,
also found by reading the plan, was added later (S1 to S3). The first cut as built was then
read, run at held-out cases and reviewed again (B1 to B6), and so was the signed-off design (C1
to C3) with the plan for the trimmed range (D1 to D4), and the trimmed range with CI's time (E1
to E5 and F1 to F5), and then the documents (G1). The table keeps each case, its severity, the
fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The replica drain sits 250 mV below the supply while the driver drain sits near it, so
       drain-voltage sensitivity makes the driver read high, more so in the low range, and moves
       the ratio.
     - serious
     - Measured first (table below). The error is far larger than budgeted, so the driver gate is
       fed 6 mV to 9 mV below the replica gate: R1 is split, and two sinks at its tap draw
       current through R1a (a copy of the constant-gm current, and an rppd to ground whose
       current follows the gate voltage). The choke resistance is 2.47 ohm, and the fixed mirror
       unit is drawn 1.6% narrower to centre the ratio. The replica stays at two units (32 um),
       because a wider one would raise gm/Id and the offset error with it.
     - benches/unit.sp (``make unit``); rows track_hi_nominal, track_lo_nominal, ratio; the dc
       bench prints the drain-voltage difference and the gate offset.
   * - R2
     - Low-range tracking at slow fails on threshold mismatch alone with a 16 um replica.
     - serious
     - Replica of two 16 um units, driver of 100, every unit its own instance.
     - rows track_lo and track_hi (30 samples at three corners).
   * - R3
     - Gate-switched mirror units dump charge on vp at a rising range edge and stop the
       reference.
     - serious
     - Current steering at the drains: all four units conduct always, three are steered by PMOS
       pairs, the fourth passes an always-on switch of the same size.
     - rows toggle_down and toggle_up at every corner.
   * - R4
     - The loop gain contains the replica's own gain, so a Miller OTA compensated on its own
       slews far too slowly.
     - serious
     - The loop is shaped as a whole in caurb_ota (see its notes), for UGB near 1 MHz and slew of
       at least 0.3 V/us at slow.
     - rows pm_hi, pm_lo, toggle_down, toggle_up, ramp_hi, ramp_lo.
   * - R5
     - A feed time constant of 0.64 us uses up the toggle budget at slow.
     - serious
     - R1 6 kohm (as R1a 1 kohm and R1b 5 kohm; R1a is now 0.91 kohm), C1 10 pF, R2 5 kohm.
     - rows toggle_down, toggle_up.
   * - R6
     - Settling judged against the waveform's own final value passes a circuit that died.
     - serious
     - The toggle and ramp benches compute each range's operating point in the same deck and
       settle against it.
     - tests/test_measure.py and tests/test_post.py (dead final value must fail); rows
       toggle_down, toggle_up, ramp_hi, ramp_lo, startup.
   * - R7
     - At slow the reference starts late in the supply ramp.
     - serious
     - Power-up budgeted as reference start plus a full-swing slew; start_pct judged against the
       operating point.
     - rows ramp_hi, ramp_lo, startup at slow; benches/ref.sp prints t_run_us.
   * - M1
     - A reference pair at 20 uA is too small for an untrimmed current.
     - minor
     - M1 a quarter unit (4 um), M2 one unit, 60 uA a branch.
     - benches/ref.sp; the model bench's block runs (``make model``).
   * - M2
     - Driver gate leakage through a high-value feed shifts the gate.
     - minor
     - R1 + R2 near 11 kohm.
     - dc bench prints ig_hi_na.
   * - M3
     - vref is 0.208 vdd, 225 mV to 275 mV, not a fixed 250 mV.
     - minor
     - Kept, because the rppd ratio is process-free. The datasheet states it.
     - dc bench prints vdrop_ref_mv.
   * - M4
     - The noise estimate left out mirror and vp noise.
     - minor
     - vp carries a cap_cmim to vdd in caurb_ref. The noise stretch row yields to toggle
       settling.
     - noise stretch row.
   * - M5
     - S21 spread is not set by rppd alone.
     - minor
     - A low-Q match: 8 pF in series at the input, so the MIM corners detune little.
     - goal s21_spread_db.
   * - S1
     - With the replica drain 210 mV below the driver drain, no listed lever cancels the
       drain-voltage error, and low-range tracking ends unmet.
     - serious
     - Held, and worse than stated (gds/Id 0.56 /V in the low range). Fixed as in R1, with the
       sink current at the feed's middle node.
     - as R1.
   * - S2
     - Tracking and ratio depend on the choke's DC resistance, and the user is given no limit.
     - serious
     - The README states the largest choke resistance, 2.47 ohm, which is the benches' own value.
       The datasheet repeats it, and signoff/crossings.toml now runs 0 ohm to 10 ohm.
     - dc bench at 2.47 ohm at every corner; one run at 0 ohm outside CI (ratio 0.2461 to
       0.2509).
   * - S3
     - With 30 fixed-seed samples the tracking rows can pass a design whose true 3 sigma is
       above 10%.
     - serious
     - A 500-sample run at each corner, as a make target, compared later with the model's sigma.
     - ``make mismatch`` on the extracted core and ``make model`` (the model's Monte Carlo
       against it), both in doc/mismatch.md.
   * - B1
     - 500 samples at slow gave low-range tracking of -11.03% to +9.87% on the first cut. The
       replica's threshold mismatch in weak inversion sets nearly all of it.
     - serious
     - Driver widened to 4 mm (100 units of five 8 um fingers), replica in five pieces of two
       fingers placed apart, mean recentred by the sensed gate offset (B2). 500 samples now give
       -9.47% to +7.04% at slow, 0.53% under the limit and short of the 8.5% aimed for.
     - ``make mismatch`` and ``make breakdown`` (doc/mismatch.md); rows track_lo and track_hi.
   * - B2
     - The gate offset cancels the drain-voltage error only while the PA supply equals vdd and
       the choke is 2.47 ohm.
     - serious
     - The offset is taken from v(d) - v(vrd) by a degenerated transconductor that sinks at the
       feed tap, with part of R_s shorted in the high range. The fixed mirror unit is back to
       full width.
     - signoff/crossings.toml rows track_hi, track_lo and ratio with the PA supply 50 mV above
       and below vdd and the choke at 0 ohm and 10 ohm, at slow and fast.
   * - B3
     - The driver was stable only with resistors that are neither in the IP nor in the specified
       load.
     - serious
     - An rppd of 306 ohm in each driver unit's gate and the same resistance times fingers in
       each replica piece. The fixture is cut back to the specified load and re-matched.
     - rows k_min_hi and k_min_lo of the sp bench in signoff/caurb.toml (tt, slow, fast) and
       signoff/crossings.toml (the six crossings and four choke cases); goal s21_spread_db.
   * - B4
     - Source-bus resistance at 24 mA is invisible to a capacitance-only extraction.
     - serious
     - Each replica piece has its own source line to the sr bar, sized so that its drop at
       96 uA equals the driver's mean source drop at 24 mA (2.835 mV by hand from the drawn
       metal, the source bar included; doc/layout.md).
     - rows ratio_hi and ratio_lo of signoff/core.toml on the core extracted with wire
       resistance: 50.21 and 50.08 at tt, 50.21 to 50.22 and 50.08 to 50.09 over the corners
       (`signoff run signoff/core.toml`); LVS of the strap and the layout fault replica_source.
   * - B5
     - The offset fit has no supply term, so the supply crossing may move low-range tracking.
     - minor
     - Held. Kept as rows at ss with 1.32 V and the other crossings. On the extracted core the
       nominal there is -2.96%, and 100 samples reach -11.15% at 3 sigma. Not mended yet.
     - signoff/crossings.toml row track_lo at ss_highv_cold; its mismatch spread is listed in
       signoff/pending.
   * - B6
     - An extracted driver of one-finger devices can take the rectification bench past the CI
       limit.
     - serious
     - Fingers of 8 um, 500 in the driver: the extracted core has 546 NMOS and 168 PMOS
       fingers. The rectification bench runs its two ranges as two processes at once, at
       reltol 1e-3 with 40 ps steps and the KLU solver.
     - the bench times per corner in doc/layout.md, from the clean-clone CI run that the
       README names.
   * - B7
     - The slew boost was checked by one step each way only.
     - minor
     - A burst of five toggles 2 us apart must settle after the last.
     - row burst in signoff/caurb.toml and signoff/crossings.toml.
   * - C1
     - At ss, 1.32 V, -40 C the low-range tracking is -2.96% nominal with a sigma of 2.7%, so
       100 samples reach about -11% at mean - 3 sigma. The offset's fixed slope does not follow
       the unit's drain sensitivity over the supply.
     - serious
     - A supply term in the gate offset (a resistor from the replica-side follower to ground and
       an always-on level sink in caurb_feed), fitted at the three corners and the four
       supply-temperature crossings: nominal tracking within -1.06% to +1.01% there.
     - ``make crossings-mismatch`` (doc/mismatch.md); rows track_hi, track_lo and ratio of
       signoff/crossings.toml.
   * - C2
     - Four of the five leaves were schematics with estimated wire loads, and there was no top,
       no LVS of the whole and no LEF.
     - serious
     - Each leaf drawn by its own script under layout/, with its own analog configuration and
       row; the top placed and wired by layout/caurb.py, with its LEF from layout/lef.py.
     - signoff/ref.toml, ota.toml, switch.toml, feed.toml and top.toml; the layout keys of
       signoff/caurb.toml and signoff/crossings.toml.
   * - C3
     - The drawn drain carries about 1.2 pF of wiring, and S21 fell by about 2 dB.
     - serious
     - Output match retuned to the drawn drain (C_out 7.8 pF, L_out 1.3 nH), 6.04 dB at tt. The
       aim of 7 dB is not met: with both ports matched the loss is the drain capacitance, which
       was not changed (doc/failures.md).
     - sp bench: goal s21_spread_db, rows k_min_hi and k_min_lo; signoff/pending.
   * - D1
     - A 1/32 trim cell in a range unit is 1.25 fingers in the low range, so whole fingers put
       the reset ratio at 0.2375 or 0.2875.
     - serious
     - The trim acts one stage upstream of the mirror (caurb_scale), and the range units stay
       whole.
     - rows ratio_c0 and ratio_c15 of signoff/trim.toml, and the ratio row at code 8.
   * - D2
     - Always-on trim cells in the range units would add 105 uA at every code.
     - serious
     - The upstream stage: 40 cells of 0.92 uA and a 30 uA diode branch, 67 uA at tt and code 8.
     - row added of signoff/trim.toml.
   * - D3
     - A feed biased from the reference would leave the gate offset at the untrimmed density.
     - serious
     - Tried as planned, with the feed on vp2: the nominal tracking then moved with the code, to
       +3.5% at code 0 and -2.0% at code 15 (low range, tt), and 30 samples reached +12.9% at
       slow. The needed offset follows the drain step, not the density, so the feed keeps vp:
       -1.41% to +1.38% over both codes, ranges and corners (doc/failures.md).
     - rows track_*_c0 and track_*_c15 of signoff/trim.toml, nominal and 30 samples.
   * - D4
     - 16 codes by 101 samples by 3 corners of transients do not fit in CI.
     - serious
     - Linearity under mismatch from the model (100,000 samples a corner); on transistors one
       transient a corner through the register; the 100-sample run as ``make trim-mismatch``,
       a DC sweep over the 16 codes with sources for the register, on the leaves' schematics
       (about 6 min a corner on 8 cores): steps 2.855% to 3.210%, no sample outside 0.5 LSB.
     - rows step_min, step_max and step_settle of signoff/trim.toml; the model bench's trim
       figures; the trim table of doc/mismatch.md.
   * - E1
     - .ci/run took 58 min 48 s on 8 cores and 369 CPU-minutes, so on a 2-core machine it
       would need about three hours against CI's 120 min.
     - serious
     - CPU time cut with every row, sample count, corner and fault kept: noise from a KLU
       operating point, trim codes by DC sweep, wider transient steps, fewer cold operating
       points, rectification at 80 ps steps, and the configurations in two lanes. The aim of
       150 CPU-minutes is missed: 287 CPU-minutes and 41 min 20 s on 8 cores (clean-clone CI run
       of commit 7e440f4; 320 and 45 min 48 s for the same code at 82ce9a3), from 369 and
       58 min 48 s at 8bb911e.
     - the README's CI line, with its breakdown by configuration and bench; .ci/run prints its
       own CPU time; signoff/pending row ci-cpu.
   * - E2
     - Every operating point of the whole IP starts with a singular matrix and needs gmin
       stepping, and the extracted reference block needs it at ss, 1.32 V, -40 C.
     - serious
     - Not mended after three attempts (the reference's start-up stack, the feed's cascoded
       bias diode, the register's flip-flops in reset). With those three groups set to their
       operating values and every other node cold, gmin stepping was still needed, so the
       cold start of the whole IP is what fails (doc/failures.md). The number of cold starts
       was cut instead.
     - the logs of the dc, trimdc, noise and ref runs; signoff/pending row operating-points.
   * - E3
     - The README said that the register holds the thermometer word in flip-flops so that a
       load never glitches, while the RTL holds four flip-flops and decodes after them.
     - minor
     - The README says what the RTL does. benches/trim_glitch.sp loads code 8 to 7 and 7 to 8
       through the extracted register. Within 50 ns of a load the current is still at the old
       code's level, so its distance from the final value is the step (3.13% and 3.03% at slow,
       3.16% and 3.06% at fast). The current outside the span from the old to the new level is at
       most 0.0005% (clean-clone CI run of commit e5f68c7), against 0.5 LSB.
     - row load_glitch of signoff/trim.toml at slow and fast; the datasheet's trim table.
   * - E4
     - Across 100 samples a corner the transistors spread the share of codes 0 and 15 about 1.5
       times as widely as the model.
     - minor
     - Block runs at the biases of codes 0 and 15 give the moves whose weight follows the code
       (driver against replica, the trim mirror, the range units against xpd), and the model
       carries them to every code. Its sigma of the two shares is now 0.95 to 1.02 times the
       transistors' at every corner.
     - the model bench's trim figures; the comparison in doc/mismatch.md.
   * - E5
     - The low range sat off centre at the process corners (+1.04% at slow, -1.06% at fast on the
       extracted IP), which took most of the margin under mismatch.
     - serious
     - The level sinks follow the constant-gm current, lowest at ss, where the unit needs the
       most offset. A 450 kohm rppd from vt to ground adds a term that follows the driver's gate
       voltage, and the level sinks, R_s and the supply term were fitted with it. The low range
       at code 8 is now +0.01% at slow, +0.45% at tt and -0.48% at fast, and over codes 0, 8 and
       15 at the corners and crossings the tracking is within -0.95% to +0.82%, against an aim
       of +/-0.5% (three attempts, doc/failures.md). Under mismatch the low range at slow is
       +0.14% +/- 3 x 2.99% in 500 samples (9.12%) and at ss, 1.32 V, -40 C 9.16% in 100,
       against the aim of 8.5%: the mean is centred, and the sigma is above the 2.83% that the aim
       allows.
     - the dc and trimdc rows; `make mismatch` at slow and `make crossings-mismatch` at ss,
       1.32 V, -40 C on the extracted IP (doc/mismatch.md); signoff/pending rows
       tracking-centre and tracking-margin.
   * - F1
     - The cascode driver repeats every locked row and doubles the rectification bench, so
       the plain IP, the clamp and the cascode driver do not fit the budget.
     - serious
     - A bottom-up budget a bench, from this CI run, with the clamp and the cascode driver
       (README). They come to about 580 CPU-minutes and do not fit in 220.
     - the budget ahead in the README's CI line.
   * - F2
     - On 2 cores two rectification jobs of two processes each reach signoff's 30 min limit.
     - serious
     - Steps of up to 80 ps with trtol 20 and the quiet level from the transient's first
       point: 1,223 CPU-s and 1,483 CPU-s a corner in two CI runs against the aim of 1200,
       which is missed. The bench's limit is 45 min,
       from its measured CPU time.
     - the rect bench's cpu_s figure and each range's log.
   * - F3
     - The noise cost is its gmin-stepped operating point on the sparse solver, and the model
       bench repeats it.
     - serious
     - caurb/noise.py solves the operating point on KLU, writes it as nodesets, and runs
       .noise from there on the sparse solver: 21 CPU-s to 31 CPU-s a run in two CI runs against
       the aim of 60, and 121 CPU-s to 181 CPU-s a model run.
     - the cpu_s figures of the noise and model benches.
   * - F4
     - One configuration at a time leaves cores idle in each one's tail.
     - minor
     - make signoff runs caurb in one lane and the other configurations in turn in another,
       each on half of the cores.
     - the README's CI line.
   * - F5
     - The budget ranked its levers by wall time, and trimdc was missing from it.
     - minor
     - Every deck prints its ngspice process's CPU time (caurb/cpu.py), and every command bench
       its simulations'. The README ranks the benches by CPU.
     - the cpu_s figure of every run; the README's breakdown.
   * - G1
     - The documents gave the tracking band for the PA supply and choke together, and the S21
       spread over all corners, from fewer cases.
     - minor
     - Each now names the cases run.
     - signoff/crossings.toml, dc and sp.

Drain-voltage sensitivity of the driver unit
--------------------------------------------

One 40 um unit (5 fingers of 8 um, l = 0.26 um), schematic, from ``make unit``
(benches/unit.sp at each corner). The current is set at vdd - 250 mV to 240 uA (high range,
6 uA/um) and 60 uA (low range, 1.5 uA/um). dI is the change from vdd - 250 mV to vdd at the same
gate voltage, and the step gain is the gate drop that cancels it, per volt of drain step.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm/Id high (1/V)
     - gm/Id low (1/V)
     - gds/Id high (1/V)
     - gds/Id low (1/V)
     - dI high
     - dI low
     - Step gain high
     - Step gain low
   * - tt
     - 14.4
     - 22.4
     - 0.48
     - 0.63
     - +11.5%
     - +15.1%
     - 0.0307
     - 0.0250
   * - slow
     - 16.7
     - 26.8
     - 0.54
     - 0.74
     - +12.8%
     - +17.6%
     - 0.0293
     - 0.0241
   * - fast
     - 12.8
     - 19.5
     - 0.42
     - 0.53
     - +10.0%
     - +12.7%
     - 0.0302
     - 0.0244

Uncorrected, the low-range tracking mean would be +13% to +18%. The step gain differs by range
but hardly by corner, so the sensed offset uses one R_s for each range. With it the dc bench
gives tracking means of -1.04% to +2.44% and a ratio of 0.2474 to 0.2535 over the three corners
(schematic).

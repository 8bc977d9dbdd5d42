CAURB rectification at the replica gate under -5 dBm at 2.4 GHz
* caurb/rect.py writes one deck a range from this template. It fills in the run's header
* and netlist, the project's root, the range (hi or lo) and the line that selects it.

.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include $ROOT/ip/caurb.sp
.include $ROOT/benches/load.sp

vsup vdd 0 {vdd}
vpa vpa 0 {vdd}
vrng rng_src 0 {vdd}
rrng rng_src rng 1k
vs s 0 0
vsr sr 0 0

xdut vdd 0 rng g d s sr t0 t1 t2 t3 ld rst_n caurb
* trim register held in reset (code 8), its inputs low through 1 kohm
vlogic logic_lo 0 0
rt0 logic_lo t0 1k
rt1 logic_lo t1 1k
rt2 logic_lo t2 1k
rt3 logic_lo t3 1k
rld logic_lo ld 1k
rrst logic_lo rst_n 1k
xload rfin rfout g d vpa 0 caurb_load
rpout rfout 0 50

* -5 dBm available from 50 ohm is 0.356 V peak open-circuit, on for the whole 1 us run
vrf rf_src 0 dc 0 sin(0 0.3557 2.4G 0)
rrf rf_src rfin 50

.save v(xdut.vgr) v(g)

* trapezoidal steps run about a third faster here than gear and agree within
* 15 uV on the averaged gate level
.options method=trap

* TRANSIENT ACCURACY AND SOLVER
* This bench alone runs at reltol 1e-3 with 40 ps steps, because the finger-split
* driver of the extracted core takes the old settings (1e-4, 20 ps) past the CI time:
* at tt on the extracted core those took 1246 s against 590 s, both beside other runs.
* Full 1 us runs at tt (high and low range, mV):
*   extracted core, 20 ps and 1e-4: 0.033 and 0.053; 40 ps and 1e-3: 0.025 and 0.055
*   schematic, 40 ps and 1e-3: 0.215 and 0.035 (20 ps and 1e-4 with the former
*   estimated wire loads, CI of commit aef1f66: 0.050 and 0.028)
* An earlier drawing of the core read 0.31 and 0.45 at 40 ps and 1e-3. So at these
* settings the bench resolves about 0.5 mV, a sixth of the 3 mV row.
* KLU in place of the default sparse solver: a 0.1 us run of the high range on the
* extracted core took 46 s against 76 s, with the averaged gate level equal within 2 nV.
.options reltol=1e-3 klu rshunt=1e14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RANGE
$SELECT
op
let vq = v(xdut.vgr)
set opplot = $curplot
setplot const
let vgr_quiet_$RANGE = {$opplot}.vq

* RF DRIVE
tran 40p 1u 0 40p
let vgr = v(xdut.vgr)
let vgr_quiet = 0*time + vgr_quiet_$RANGE
let t_end = 0*time + 1u
wrdata rect_$RANGE.dat vgr vgr_quiet t_end
.endc
.end

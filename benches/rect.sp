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

xdut vdd 0 rng g d s sr caurb
xload rfin rfout g d vpa 0 caurb_load
rpout rfout 0 50

* -5 dBm available from 50 ohm is 0.356 V peak open-circuit, on for the whole 1 us run
vrf rf_src 0 dc 0 sin(0 0.3557 2.4G 0)
rrf rf_src rfin 50

.save v(xdut.vgr) v(g)

* trapezoidal steps run about a third faster here than gear and agree within
* 15 uV on the averaged gate level
.options method=trap

* TRANSIENT ACCURACY
* This bench alone runs at reltol 1e-3 with 40 ps steps, because the finger-split
* driver of the extracted core takes the old settings (1e-4, 20 ps) past the CI time.
* At tt on the schematic, a full 1 us run gave FIGURES_PENDING.
.options reltol=1e-3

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

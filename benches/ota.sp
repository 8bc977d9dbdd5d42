CAURB OTA offset and switch drop in the replica loop, without the feed

* The driver is held off (g at ground, d at the supply), so the loop holds the replica
* alone. vrd - vref is the OTA's offset in its own loop.
vsup vdd 0 {vdd}
vrng rng_src 0 {vdd}
rrng rng_src rng 1k
vg g 0 0
vd d 0 {vdd}
vs s 0 0
vsr sr 0 0

xcore vdd 0 vp m0 m1 m2 m3 vrd vgr g d s sr vref ota_a ota_b ota_t caurb_core
xref vdd 0 vp vref iota caurb_ref
xota vdd 0 iota vref vrd ota_a ota_b ota_t vgr caurb_ota
xsw vdd 0 rng m0 m1 m2 m3 vrd caurb_switch

.options klu rshunt=1e14

.control
op
let os_hi_mv = 1000*(v(vrd) - v(vref))
let switch_hi_mv = 1000*(v(m0) - v(vrd))
let vgr_hi_mv = 1000*v(vgr)
set opplot = $curplot
setplot const
let os_hi_mv = {$opplot}.os_hi_mv
let switch_hi_mv = {$opplot}.switch_hi_mv
let vgr_hi_mv = {$opplot}.vgr_hi_mv

alter vrng dc = 0
op
let os_lo_mv = 1000*(v(vrd) - v(vref))
let switch_lo_mv = 1000*(v(m0) - v(vrd))
let vgr_lo_mv = 1000*v(vgr)

echo "os_hi_mv = $&os_hi_mv"
echo "os_lo_mv = $&os_lo_mv"
echo "switch_hi_mv = $&switch_hi_mv"
echo "switch_lo_mv = $&switch_lo_mv"
echo "vgr_hi_mv = $&vgr_hi_mv"
echo "vgr_lo_mv = $&vgr_lo_mv"

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

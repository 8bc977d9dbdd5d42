CAURB operating point in both ranges

.include $ROOT/ip/caurb.sp
.include $ROOT/benches/load.sp

vsup vdd 0 {vdd}
* dvpa moves the PA supply that feeds the choke away from vdd
.param dvpa=0
vpa vpa 0 {vdd+dvpa}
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
rpin rfin 0 50
rpout rfout 0 50

* KLU, with 10 fS from every node to ground (rshunt). On the extracted core, without the
* shunt, some mismatch samples lost their operating point: one of 500 at fast with KLU,
* two with the sparse solver (which ran on for over 15 minutes), and 9 of 500 at tt with
* KLU and source stepping alone. With the shunt the six that were run again (samples 215,
* 252 and 391 at fast, 50, 110 and 119 at tt) converged in 7 s to 13 s.
* It moves the nominal tracking at tt by 0.0001% and the gate current by 3 pA
* (doc/failures.md).
.options klu rshunt=1e14

.control
op
let idrv = -i(vpa)
let irep = i(vsr)
let vd = v(d)
let vrd = v(xdut.vrd)
let vgoff = v(xdut.vgr) - v(g)
let vdrop_ref = v(vdd) - v(xdut.vref)
let vr2 = v(xdut.vf) - v(g)

* the second op opens a new plot, so the high range is kept in const
set opplot = $curplot
setplot const
let idrv_hi = {$opplot}.idrv
let irep_hi = {$opplot}.irep
let vd_hi = {$opplot}.vd
let vrd_hi = {$opplot}.vrd
let vgoff_hi = {$opplot}.vgoff
let vdrop_ref = {$opplot}.vdrop_ref
let vr2_hi = {$opplot}.vr2

alter vrng dc = 0
op
let idrv_lo = -i(vpa)
let irep_lo = i(vsr)
let vd_lo = v(d)
let vrd_lo = v(xdut.vrd)
let vgoff_lo = v(xdut.vgr) - v(g)

* ROW FIGURES
let idrv_hi_ma = 1000*idrv_hi
let idrv_lo_ma = 1000*idrv_lo
let track_hi_pct = 100*(idrv_hi/(50*irep_hi) - 1)
let track_lo_pct = 100*(idrv_lo/(50*irep_lo) - 1)
let ratio = idrv_lo/idrv_hi
echo "idrv_hi_ma = $&idrv_hi_ma"
echo "idrv_lo_ma = $&idrv_lo_ma"
echo "track_hi_pct = $&track_hi_pct"
echo "track_lo_pct = $&track_lo_pct"
echo "ratio = $&ratio"

* DRAIN VOLTAGES AND GATE OFFSET
let vdrop_ref_mv = 1000*vdrop_ref
let vd_hi_mv = 1000*vd_hi
let vrd_hi_mv = 1000*vrd_hi
let vd_lo_mv = 1000*vd_lo
let vrd_lo_mv = 1000*vrd_lo
let vdiff_hi_mv = 1000*(vd_hi - vrd_hi)
let vdiff_lo_mv = 1000*(vd_lo - vrd_lo)
let vgoff_hi_mv = 1000*vgoff_hi
let vgoff_lo_mv = 1000*vgoff_lo
let irep_hi_ua = 1e6*irep_hi
let irep_lo_ua = 1e6*irep_lo
echo "vdrop_ref_mv = $&vdrop_ref_mv"
echo "vd_hi_mv = $&vd_hi_mv"
echo "vrd_hi_mv = $&vrd_hi_mv"
echo "vd_lo_mv = $&vd_lo_mv"
echo "vrd_lo_mv = $&vrd_lo_mv"
echo "vdiff_hi_mv = $&vdiff_hi_mv"
echo "vdiff_lo_mv = $&vdiff_lo_mv"
echo "vgoff_hi_mv = $&vgoff_hi_mv"
echo "vgoff_lo_mv = $&vgoff_lo_mv"
echo "irep_hi_ua = $&irep_hi_ua"
echo "irep_lo_ua = $&irep_lo_ua"

* gate current, from the drop across R2 at its drawn 5 kohm
let ig_hi_na = 1e9*vr2_hi/5k
echo "ig_hi_na = $&ig_hi_na"

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

CAURB tracking and range ratio at trim codes 0 and 15, and the trim stage's supply current

.include $ROOT/benches/load.sp

vsup vdd 0 {vdd}
vpa vpa 0 {vdd}
vrng rng_src 0 {vdd}
rrng rng_src rng 1k
vs s 0 0
vsr sr 0 0

* LEAVES, WIRED AS IN CAURB
* The register's outputs th0 to th14 come from sources through 1 kohm, as a register
* holding the code would drive them, and the trim stage takes its supply through an
* ammeter. Nothing else differs from ip/caurb.sp. Loading the codes through the register
* needs a transient of about two minutes a run at tt, which benches/trim_step.sp makes
* once a corner; an operating point keeps the 30-sample runs short.
xcore vdd 0 vp2 m0 m1 m2 m3 vrd vgr g d s sr vref ota_a ota_b ota_t caurb_core
xref vdd 0 vp vref iota caurb_ref
xota vdd 0 iota vref vrd ota_a ota_b ota_t vgr caurb_ota
xsw vdd 0 rng m0 m1 m2 m3 vrd caurb_switch
xfeed vdd 0 rng vp vrd d vgr vf g caurb_feed
xscale vdd_scale 0 vp vp2 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 caurb_scale
vscale vdd vdd_scale 0

* THERMOMETER CODE
* code 8 to start with, as from reset
.param code=8
.func bit(k) {code > k ? vdd : 0}
vth0 th0_src 0 {bit(0)}
vth1 th1_src 0 {bit(1)}
vth2 th2_src 0 {bit(2)}
vth3 th3_src 0 {bit(3)}
vth4 th4_src 0 {bit(4)}
vth5 th5_src 0 {bit(5)}
vth6 th6_src 0 {bit(6)}
vth7 th7_src 0 {bit(7)}
vth8 th8_src 0 {bit(8)}
vth9 th9_src 0 {bit(9)}
vth10 th10_src 0 {bit(10)}
vth11 th11_src 0 {bit(11)}
vth12 th12_src 0 {bit(12)}
vth13 th13_src 0 {bit(13)}
vth14 th14_src 0 {bit(14)}
rth0 th0_src th0 1k
rth1 th1_src th1 1k
rth2 th2_src th2 1k
rth3 th3_src th3 1k
rth4 th4_src th4 1k
rth5 th5_src th5 1k
rth6 th6_src th6 1k
rth7 th7_src th7 1k
rth8 th8_src th8 1k
rth9 th9_src th9 1k
rth10 th10_src th10 1k
rth11 th11_src th11 1k
rth12 th12_src th12 1k
rth13 th13_src th13 1k
rth14 th14_src th14 1k

* APPLICATION
xload rfin rfout g d vpa 0 caurb_load
rpin rfin 0 50
rpout rfout 0 50

.options klu rshunt=1e14

.control
* Each code is set by altering the sources, not by a reset, so every operating point starts from
* the one before. After alterparam and reset, one of 30 samples at tt lost its operating point
* at code 15, high range (doc/failures.md).
* CODE 8
op
let idrv_hi_c8 = -i(vpa)
let added = i(vscale)
let level = v(vdd)
set opplot = $curplot
setplot const
let idrv_hi_c8 = {$opplot}.idrv_hi_c8
let added = {$opplot}.added
let level = {$opplot}.level

* CODE 0, HIGH THEN LOW RANGE
foreach k 0 1 2 3 4 5 6 7
  alter vth$k dc = 0
end
op
let idrv_hi_c0 = -i(vpa)
let irep_hi_c0 = i(vsr)
set opplot = $curplot
setplot const
let idrv_hi_c0 = {$opplot}.idrv_hi_c0
let irep_hi_c0 = {$opplot}.irep_hi_c0
alter vrng dc = 0
op
let idrv_lo_c0 = -i(vpa)
let irep_lo_c0 = i(vsr)
set opplot = $curplot
setplot const
let idrv_lo_c0 = {$opplot}.idrv_lo_c0
let irep_lo_c0 = {$opplot}.irep_lo_c0

* CODE 15, LOW THEN HIGH RANGE
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vth$k dc = $&level
end
op
let idrv_lo_c15 = -i(vpa)
let irep_lo_c15 = i(vsr)
set opplot = $curplot
setplot const
let idrv_lo_c15 = {$opplot}.idrv_lo_c15
let irep_lo_c15 = {$opplot}.irep_lo_c15
alter vrng dc = $&level
op
let idrv_hi_c15 = -i(vpa)
let irep_hi_c15 = i(vsr)
set opplot = $curplot
setplot const
let idrv_hi_c15 = {$opplot}.idrv_hi_c15
let irep_hi_c15 = {$opplot}.irep_hi_c15

* ROW FIGURES
let track_hi_c0_pct = 100*(idrv_hi_c0/(50*irep_hi_c0) - 1)
let track_lo_c0_pct = 100*(idrv_lo_c0/(50*irep_lo_c0) - 1)
let track_hi_c15_pct = 100*(idrv_hi_c15/(50*irep_hi_c15) - 1)
let track_lo_c15_pct = 100*(idrv_lo_c15/(50*irep_lo_c15) - 1)
let ratio_c0 = idrv_lo_c0/idrv_hi_c0
let ratio_c15 = idrv_lo_c15/idrv_hi_c15
let idrv_hi_c0_ma = 1000*idrv_hi_c0
let idrv_hi_c8_ma = 1000*idrv_hi_c8
let idrv_hi_c15_ma = 1000*idrv_hi_c15
let scale0_pct = 100*idrv_hi_c0/idrv_hi_c8
let scale15_pct = 100*idrv_hi_c15/idrv_hi_c8
let added_ua = 1e6*added
echo "track_hi_c0_pct = $&track_hi_c0_pct"
echo "track_lo_c0_pct = $&track_lo_c0_pct"
echo "track_hi_c15_pct = $&track_hi_c15_pct"
echo "track_lo_c15_pct = $&track_lo_c15_pct"
echo "ratio_c0 = $&ratio_c0"
echo "ratio_c15 = $&ratio_c15"
echo "idrv_hi_c0_ma = $&idrv_hi_c0_ma"
echo "idrv_hi_c8_ma = $&idrv_hi_c8_ma"
echo "idrv_hi_c15_ma = $&idrv_hi_c15_ma"
echo "scale0_pct = $&scale0_pct"
echo "scale15_pct = $&scale15_pct"
echo "added_ua = $&added_ua"
.endc
.end

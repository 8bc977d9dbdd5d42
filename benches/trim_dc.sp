CAURB tracking and range ratio at trim codes 0 and 15, and the trim stage's supply current

.include $ROOT/benches/trim_leaves.sp

* THERMOMETER CODE, one source a bit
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

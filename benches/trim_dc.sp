CAURB tracking and range ratio at trim codes 0 and 15, and the trim stage's supply current

.include $ROOT/benches/trim_leaves.sp

* THERMOMETER CODE, from one swept source
* Each range is one DC sweep of vstep over its codes (8, 0 and 15 in the high range, 15 and 0
* in the low one), so every point after the first starts from the one before. Separate
* operating points each started cold, at about 2.6 times the CPU time at tt.
vstep step 0 0
bcode code 0 v = v(step) < 0.5 ? 8 : (v(step) < 1.5 ? 0 : 15)
bth0 th0_src 0 v = v(code) > 0.5 ? v(vdd) : 0
bth1 th1_src 0 v = v(code) > 1.5 ? v(vdd) : 0
bth2 th2_src 0 v = v(code) > 2.5 ? v(vdd) : 0
bth3 th3_src 0 v = v(code) > 3.5 ? v(vdd) : 0
bth4 th4_src 0 v = v(code) > 4.5 ? v(vdd) : 0
bth5 th5_src 0 v = v(code) > 5.5 ? v(vdd) : 0
bth6 th6_src 0 v = v(code) > 6.5 ? v(vdd) : 0
bth7 th7_src 0 v = v(code) > 7.5 ? v(vdd) : 0
bth8 th8_src 0 v = v(code) > 8.5 ? v(vdd) : 0
bth9 th9_src 0 v = v(code) > 9.5 ? v(vdd) : 0
bth10 th10_src 0 v = v(code) > 10.5 ? v(vdd) : 0
bth11 th11_src 0 v = v(code) > 11.5 ? v(vdd) : 0
bth12 th12_src 0 v = v(code) > 12.5 ? v(vdd) : 0
bth13 th13_src 0 v = v(code) > 13.5 ? v(vdd) : 0
bth14 th14_src 0 v = v(code) > 14.5 ? v(vdd) : 0

.options klu rshunt=1e14

.control
* HIGH RANGE, CODES 8, 0 AND 15
dc vstep 0 2 1
let idrv = -i(vpa)
let irep = i(vsr)
let added = i(vscale)
set hiplot = $curplot
setplot const
let idrv_hi_c8 = {$hiplot}.idrv[0]
let added = {$hiplot}.added[0]
let idrv_hi_c0 = {$hiplot}.idrv[1]
let irep_hi_c0 = {$hiplot}.irep[1]
let idrv_hi_c15 = {$hiplot}.idrv[2]
let irep_hi_c15 = {$hiplot}.irep[2]

* LOW RANGE, CODES 15 AND 0
alter vrng dc = 0
dc vstep 2 1 -1
let idrv = -i(vpa)
let irep = i(vsr)
set loplot = $curplot
setplot const
let idrv_lo_c15 = {$loplot}.idrv[0]
let irep_lo_c15 = {$loplot}.irep[0]
let idrv_lo_c0 = {$loplot}.idrv[1]
let irep_lo_c0 = {$loplot}.irep[1]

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

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

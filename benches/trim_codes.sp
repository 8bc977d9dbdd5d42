CAURB driver current at all 16 trim codes, high range, for the trim runs under mismatch

.include $ROOT/benches/trim_leaves.sp

* THERMOMETER CODE, from one swept source
* The register is logic and adds no mismatch, so sources stand in for it (the transient through
* the register is benches/trim_step.sp). Bit k is high while vcode is above k + 0.5, so a DC
* sweep of vcode over 0 to 15 in steps of 1 sets the codes in turn, each point starting from the
* one before.
vcode code 0 8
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

* The sparse solver: with KLU, 19 of 300 samples lost a point of the sweep (doc/failures.md).
.options rshunt=1e14

.control
dc vcode 0 15 1
let idrv = -i(vpa)

* FIGURES: each step as a share of code 8's current
let steps = 100*(idrv[1,15] - idrv[0,14])/idrv[8]
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let idrv_c8_ma = 1000*idrv[8]
let scale0_pct = 100*idrv[0]/idrv[8]
let scale15_pct = 100*idrv[15]/idrv[8]
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "idrv_c8_ma = $&idrv_c8_ma"
echo "scale0_pct = $&scale0_pct"
echo "scale15_pct = $&scale15_pct"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let step = steps[$k]
  echo "step$k = $&step"
end

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

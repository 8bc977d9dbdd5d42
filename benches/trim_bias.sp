CAURB trim stage alone, bias of its mirror and of vp2 at codes 0, 8 and 15

* The frame of benches/scale.sp: vp from one mirror cell closed through a copy of xrlev at
* the reference current, and a range unit on vp2 against a copy of it on vp.
vsup vdd 0 {vdd}
xp pd vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xrlev pd vp 0 rppd w=2u l=13.5u b=0
.param iref=60u
iref vp 0 {iref}

* THERMOMETER CODE, from one swept source as in benches/trim_codes.sp
vcode code 0 8
bth0 tb0 0 v = v(code) > 0.5 ? v(vdd) : 0
bth1 tb1 0 v = v(code) > 1.5 ? v(vdd) : 0
bth2 tb2 0 v = v(code) > 2.5 ? v(vdd) : 0
bth3 tb3 0 v = v(code) > 3.5 ? v(vdd) : 0
bth4 tb4 0 v = v(code) > 4.5 ? v(vdd) : 0
bth5 tb5 0 v = v(code) > 5.5 ? v(vdd) : 0
bth6 tb6 0 v = v(code) > 6.5 ? v(vdd) : 0
bth7 tb7 0 v = v(code) > 7.5 ? v(vdd) : 0
bth8 tb8 0 v = v(code) > 8.5 ? v(vdd) : 0
bth9 tb9 0 v = v(code) > 9.5 ? v(vdd) : 0
bth10 tb10 0 v = v(code) > 10.5 ? v(vdd) : 0
bth11 tb11 0 v = v(code) > 11.5 ? v(vdd) : 0
bth12 tb12 0 v = v(code) > 12.5 ? v(vdd) : 0
bth13 tb13 0 v = v(code) > 13.5 ? v(vdd) : 0
bth14 tb14 0 v = v(code) > 14.5 ? v(vdd) : 0
rt0 tb0 th0 1k
rt1 tb1 th1 1k
rt2 tb2 th2 1k
rt3 tb3 th3 1k
rt4 tb4 th4 1k
rt5 tb5 th5 1k
rt6 tb6 th6 1k
rt7 tb7 th7 1k
rt8 tb8 th8 1k
rt9 tb9 th9 1k
rt10 tb10 th10 1k
rt11 tb11 th11 1k
rt12 tb12 th12 1k
rt13 tb13 th13 1k
rt14 tb14 th14 1k

xscale vdd 0 vp vp2 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 caurb_scale

vu u 0 {0.792*vdd}
xu u vp2 vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
vu0 u0 0 {0.792*vdd}
xu0 u0 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u

.options rshunt=1e14

.control
save v(xscale.nd) v(xscale.ne) v(vp2) v(vdd) i(vu) i(vu0)
dc vcode 0 15 1
let vnd = v(xscale.nd)
let vne = v(xscale.ne)
let vsg2 = v(vdd) - v(vp2)
let gain = i(vu)/i(vu0)

* FIGURES AT CODES 0, 8 AND 15
foreach k 0 8 15
  let value = vnd[$k]
  echo "vnd$k = $&value"
  let value = vne[$k]
  echo "vne$k = $&value"
  let value = vsg2[$k]
  echo "vsg$k = $&value"
  let value = gain[$k]
  echo "gain$k = $&value"
end

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

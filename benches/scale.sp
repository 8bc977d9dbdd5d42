CAURB trim stage alone, range-unit current on vp2 against vp at codes 0, 8 and 15

* vp comes from a diode as the reference draws it: one mirror cell closed through a
* copy of xrlev, at the reference's 60 uA. One range unit sits on vp2 and a copy of it
* on vp, each with its drain at the replica drain's 0.208 vdd below the supply.
vsup vdd 0 {vdd}
xp pd vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xrlev pd vp 0 rppd w=2u l=13.5u b=0
.param iref=60u
iref vp 0 {iref}

.param code=8
.func bit(k) {code > k ? vdd : 0}
vt0 tb0 0 {bit(0)}
vt1 tb1 0 {bit(1)}
vt2 tb2 0 {bit(2)}
vt3 tb3 0 {bit(3)}
vt4 tb4 0 {bit(4)}
vt5 tb5 0 {bit(5)}
vt6 tb6 0 {bit(6)}
vt7 tb7 0 {bit(7)}
vt8 tb8 0 {bit(8)}
vt9 tb9 0 {bit(9)}
vt10 tb10 0 {bit(10)}
vt11 tb11 0 {bit(11)}
vt12 tb12 0 {bit(12)}
vt13 tb13 0 {bit(13)}
vt14 tb14 0 {bit(14)}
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
op
let gain8 = i(vu)/i(vu0)
echo "vnd8_v = $&xscale.nd"
echo "vne8_v = $&xscale.ne"
let isup8 = -i(vsup)
set opplot = $curplot
setplot const
let gain8 = {$opplot}.gain8
let isup8 = {$opplot}.isup8

alterparam code = 0
reset
op
let gain0 = i(vu)/i(vu0)
set opplot = $curplot
setplot const
let gain0 = {$opplot}.gain0

alterparam code = 15
reset
op
let gain15 = i(vu)/i(vu0)

* ROW FIGURES
let scale0_pct = 100*gain0/gain8
let scale15_pct = 100*gain15/gain8
echo "gain0 = $&gain0"
echo "gain8 = $&gain8"
echo "gain15 = $&gain15"
echo "scale0_pct = $&scale0_pct"
echo "scale15_pct = $&scale15_pct"

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

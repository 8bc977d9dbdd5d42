CAURB reference block, operating point and power-up ramp

.param tramp=10u

vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcell vcs 0 dc {vdd} pwl(0 0 {tramp} {vdd})

xref vdd 0 vp vref iota caurb_ref

* CORE MIRROR LOAD
* eight cells on vp, drains held 0.25 V under the supply as the replica loop holds them,
* and one of them 0.2 V under it for the cell's drain sensitivity
vd1 vcs d1 0.25
vd2 vcs d2 0.2
vdall vcs dall 0.25
xc1 d1 vp vcs vcs sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xc2 d2 vp vcs vcs sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xc3 dall vp vcs vcs sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xc4 dall vp vcs vcs sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xc5 dall vp vcs vcs sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xc6 dall vp vcs vcs sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xc7 dall vp vcs vcs sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xc8 dall vp vcs vcs sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u

* OTA DIODE
viota iota ndio 0
xdio ndio ndio 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* XM2 COPY
* An extracted block has no device probes, so the branch current is that of a copy of
* xm2 held at the block's own gate, drain and source voltages. Unlike the voltage across
* xrref, this reads the true current when the resistor is drawn at another width.
egate ng 0 xref.vn 0 1
edrain nd 0 vp 0 1
esource ns 0 xref.vs 0 1
vsense nd ndc 0
xcopy ndc ng ns 0 sg13_lv_nmos w=16u l=0.26u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

.control
save v(vdd) v(vp) v(vref) v(xref.vs) i(vsup) i(vd1) i(vd2) i(viota) i(vsense)

* OPERATING POINT
op
let icell_op = -i(vd1)
let cell_gdsid = (icell_op + i(vd2))/icell_op/0.05
let vsg_cell_mv = 1000*(v(vdd) - v(vp))

* POWER-UP RAMP
tran 20n 40u
let icell = -i(vd1)
let iref = i(vsense)
let itotal = -i(vsup)
let iota = i(viota)
let drop = v(vdd) - v(vref)
let vr = v(xref.vs)

* FIGURES FROM THE LAST 5 US
meas tran iref_avg avg iref from=35u to=40u
meas tran vr_avg avg vr from=35u to=40u
meas tran drop_avg avg drop from=35u to=40u
meas tran iota_avg avg iota from=35u to=40u
meas tran itotal_avg avg itotal from=35u to=40u
meas tran icell_end find icell at=40u
let level = 0.9*icell_end
meas tran t_run find time when icell=level rise=1

let iref_ua = 1e6*iref_avg
let vr_mv = 1e3*vr_avg
let vref_drop_mv = 1e3*drop_avg
let iota_ua = 1e6*iota_avg
let itotal_ua = 1e6*itotal_avg
let icell_ua = 1e6*icell_end
let t_run_us = 1e6*t_run
let run_pct = 100*icell_end/op1.icell_op
echo "iref_ua = $&iref_ua"
echo "vr_mv = $&vr_mv"
echo "vref_drop_mv = $&vref_drop_mv"
echo "iota_ua = $&iota_ua"
echo "itotal_ua = $&itotal_ua"
echo "icell_ua = $&icell_ua"
echo "t_run_us = $&t_run_us"
echo "run_pct = $&run_pct"
let rref_ohm = vr_avg/iref_avg
let cell_gdsid = op1.cell_gdsid
let vsg_cell_mv = op1.vsg_cell_mv
echo "rref_ohm = $&rref_ohm"
echo "cell_gdsid = $&cell_gdsid"
echo "vsg_cell_mv = $&vsg_cell_mv"

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

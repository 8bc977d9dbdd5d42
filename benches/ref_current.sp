CAURB reference block, branch current on the drawn block

.param tramp=10u

vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcell vcs 0 dc {vdd} pwl(0 0 {tramp} {vdd})

xref vdd 0 vp vref iota caurb_ref

* CORE MIRROR LOAD
* eight cells on vp, drains held 0.25 V under the supply as the replica loop holds them
vd1 vcs d1 0.25
vdall vcs dall 0.25
xc1 d1 vp vcs vcs sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xc2 dall vp vcs vcs sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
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
* xrref, this reads the true current when a resistor is drawn at another width.
egate ng 0 xref.vn 0 1
edrain nd 0 vp 0 1
esource ns 0 xref.vs 0 1
vsense nd ndc 0
xcopy ndc ng ns 0 sg13_lv_nmos w=16u l=0.26u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

.control
save v(vdd) v(vp) v(vref) v(xref.vs) i(vsup) i(vd1) i(viota) i(vsense)

tran 20n 40u
let iref = i(vsense)
let icell = -i(vd1)
let iota = i(viota)
let drop = v(vdd) - v(vref)

* FIGURES FROM THE LAST 5 US
meas tran iref_avg avg iref from=35u to=40u
meas tran icell_avg avg icell from=35u to=40u
meas tran iota_avg avg iota from=35u to=40u
meas tran drop_avg avg drop from=35u to=40u
meas tran vr_avg avg v(xref.vs) from=35u to=40u

let iref_ua = 1e6*iref_avg
let icell_ua = 1e6*icell_avg
let iota_ua = 1e6*iota_avg
let vref_drop_mv = 1e3*drop_avg
let vr_mv = 1e3*vr_avg
echo "iref_ua = $&iref_ua"
echo "icell_ua = $&icell_ua"
echo "iota_ua = $&iota_ua"
echo "vref_drop_mv = $&vref_drop_mv"
echo "vr_mv = $&vr_mv"
.endc
.end

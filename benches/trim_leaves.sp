* CAURB at leaf level for the trim benches (included by benches/trim_dc.sp and
* benches/trim_codes.sp): the top's leaves with the register replaced by sources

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
* once a corner; operating points keep the sample runs short.
xcore vdd 0 vp2 m0 m1 m2 m3 vrd vgr g d s sr vref ota_a ota_b ota_t caurb_core
xref vdd 0 vp vref iota caurb_ref
xota vdd 0 iota vref vrd ota_a ota_b ota_t vgr caurb_ota
xsw vdd 0 rng m0 m1 m2 m3 vrd caurb_switch
xfeed vdd 0 rng vp vrd d vgr vf g caurb_feed
xscale vdd_scale 0 vp vp2 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 caurb_scale
vscale vdd vdd_scale 0

* THERMOMETER CODE
* The including deck drives th0_src to th14_src.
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

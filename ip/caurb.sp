.subckt caurb vdd vss rng g d s sr t0 t1 t2 t3 ld rst_n
xcore vdd vss vp2 m0 m1 m2 m3 vrd vgr g d s sr vref ota_a ota_b ota_t caurb_core
xref vdd vss vp vref iota caurb_ref
xota vdd vss iota vref vrd ota_a ota_b ota_t vgr caurb_ota
xsw vdd vss rng m0 m1 m2 m3 vrd caurb_switch
xfeed vdd vss rng vp vrd d vgr vf g caurb_feed
xscale vdd vss vp vp2 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 caurb_scale
xtrim vdd vss t0 t1 t2 t3 ld rst_n th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 caurb_trim
.ends caurb

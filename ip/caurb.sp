.subckt caurb vdd vss rng g d s sr
xcore vdd vss vp m0 m1 m2 m3 vrd vgr g d s sr vref ota_a ota_b ota_t caurb_core
xref vdd vss vp vref iota caurb_ref
xota vdd vss iota vref vrd ota_a ota_b ota_t vgr caurb_ota
xsw vdd vss rng m0 m1 m2 m3 vrd caurb_switch
xfeed vdd vss rng vp vrd d vgr vf g caurb_feed
.ends caurb

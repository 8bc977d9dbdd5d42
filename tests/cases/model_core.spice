* test case for caurb.modelbench.core_devices: two replica fingers on sr, three driver units on s
.subckt caurb_core vdd vss vp vrd vgr g d s sr
xr1 vrd vgr sr vss sg13_lv_nmos w=8u l=0.26u ng=1
xr2 sr vgr vrd vss sg13_lv_nmos w=8u l=0.26u ng=1
xd1 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5
xd2 s g d vss sg13_lv_nmos w=40u
+ l=0.26u ng=5
xd3 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5
xdummy vss vss vss vss sg13_lv_nmos w=8u l=0.26u ng=1
xm1 vrd vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20
.ends caurb_core

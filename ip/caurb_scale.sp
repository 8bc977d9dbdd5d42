.subckt caurb_scale vdd vss vp vp2 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14

* CELLS
* Every cell stays on whatever the code, so the reference never sees a step.
xc0 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u $ 0.92 uA at tt, a 32nd of the trimmed branch at code 8
xc1 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc2 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc3 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc4 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc5 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc6 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc7 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc8 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc9 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc10 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc11 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc12 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc13 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc14 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc15 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc16 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc17 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc18 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc19 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc20 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc21 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc22 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xc23 nd vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xt0 c0 vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u $ as xc0
xt1 c1 vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xt2 c2 vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xt3 c3 vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xt4 c4 vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xt5 c5 vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xt6 c6 vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xt7 c7 vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xt8 c8 vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xt9 c9 vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xt10 c10 vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xt11 c11 vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xt12 c12 vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xt13 c13 vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xt14 c14 vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u

* STEERING
* th high sends a cell to the diode, low dumps it. nd sits near 0.4 V, so the
* NMOS steer keeps at least 0.6 V of drive at slow, and the dumped drain stops
* at the PMOS threshold, which keeps the cell in saturation.
xon0 nd th0 c0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 1 mV of drop at 0.92 uA (tt)
xoff0 vss th0 c0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ smallest switch, the drop does not count
xon1 nd th1 c1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff1 vss th1 c1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon2 nd th2 c2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff2 vss th2 c2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon3 nd th3 c3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff3 vss th3 c3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon4 nd th4 c4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff4 vss th4 c4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon5 nd th5 c5 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff5 vss th5 c5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon6 nd th6 c6 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff6 vss th6 c6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon7 nd th7 c7 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff7 vss th7 c7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon8 nd th8 c8 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff8 vss th8 c8 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon9 nd th9 c9 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff9 vss th9 c9 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon10 nd th10 c10 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff10 vss th10 c10 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon11 nd th11 c11 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff11 vss th11 c11 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon12 nd th12 c12 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff12 vss th12 c12 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon13 nd th13 c13 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff13 vss th13 c13 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon14 nd th14 c14 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff14 vss th14 c14 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MIRROR
* A low-voltage cascode holds the mirror's output drain at its input drain, so the
* trimmed current does not follow vp2, which moves with vdd. Without it the plain
* mirror ran 7% high at l = 4 um.
xnd ne nd vss vss sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 29 uA at code 8
xndc nd vb ne vss sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ l = 2 um holds ne and nc within 60 mV (tt)
xnm nc nd vss vss sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as xnd
xnc vp2 vb nc vss sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as xndc

* CASCODE BIAS
* one more cell through copies of xndc and xnd at their density, so ne and nc sit
* near 0.4 V
xb vb vp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u $ as xc0
xb1 vb vb vbx vss sg13_lv_nmos w=0.62u l=2u ng=1 as=0.211p ad=0.211p ps=1.92u pd=1.92u $ xndc's density at one cell's current
xb2 vbx vbx vss vss sg13_lv_nmos w=0.62u l=4u ng=1 as=0.211p ad=0.211p ps=1.92u pd=1.92u $ xnd's density at one cell's current

* VP2
* Half of the reference's diode xp2 with two copies of its level resistor in series,
* so at code 8 vp2 equals vp and the range units keep their current. xpd's noise
* reaches the driver gate unfiltered, so it runs at 30 uA: a quarter of xp2 at 15 uA
* gave 14.2 nV/rtHz at fast against 13.3 nV/rtHz now.
xpd vp2x vp2 vdd vdd sg13_lv_pmos w=80u l=1u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u $ ten cell fingers, 30 uA at tt
xrl0 vp2x vl1 vss rppd w=2u l=13.5u b=0 $ as xrlev
xrl1 vl1 vp2 vss rppd w=2u l=13.5u b=0
xcvp2 vp2 vdd cap_cmim w=58u l=58u $ 5 pF, as on vp
.ends caurb_scale

.subckt caurb_core vdd vss vp m0 m1 m2 m3 vrd vgr g d s sr vref ota_a ota_b ota_t

* DRIVER
* 100 units of 40 um (5 fingers of 8 um) at l = 0.26 um, 4 mm for 24 mA at 6 uA/um.
* The width is set by the replica's threshold mismatch in the low range at slow,
* not by the RF gain. Every unit is its own instance, so the kit draws its l and w
* mismatch once per unit.
xdrv1 d g1 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv2 d g2 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv3 d g3 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv4 d g4 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv5 d g5 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv6 d g6 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv7 d g7 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv8 d g8 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv9 d g9 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv10 d g10 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv11 d g11 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv12 d g12 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv13 d g13 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv14 d g14 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv15 d g15 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv16 d g16 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv17 d g17 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv18 d g18 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv19 d g19 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv20 d g20 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv21 d g21 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv22 d g22 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv23 d g23 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv24 d g24 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv25 d g25 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv26 d g26 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv27 d g27 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv28 d g28 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv29 d g29 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv30 d g30 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv31 d g31 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv32 d g32 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv33 d g33 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv34 d g34 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv35 d g35 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv36 d g36 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv37 d g37 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv38 d g38 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv39 d g39 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv40 d g40 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv41 d g41 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv42 d g42 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv43 d g43 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv44 d g44 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv45 d g45 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv46 d g46 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv47 d g47 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv48 d g48 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv49 d g49 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv50 d g50 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv51 d g51 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv52 d g52 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv53 d g53 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv54 d g54 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv55 d g55 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv56 d g56 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv57 d g57 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv58 d g58 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv59 d g59 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv60 d g60 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv61 d g61 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv62 d g62 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv63 d g63 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv64 d g64 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv65 d g65 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv66 d g66 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv67 d g67 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv68 d g68 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv69 d g69 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv70 d g70 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv71 d g71 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv72 d g72 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv73 d g73 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv74 d g74 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv75 d g75 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv76 d g76 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv77 d g77 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv78 d g78 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv79 d g79 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv80 d g80 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv81 d g81 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv82 d g82 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv83 d g83 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv84 d g84 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv85 d g85 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv86 d g86 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv87 d g87 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv88 d g88 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv89 d g89 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv90 d g90 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv91 d g91 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv92 d g92 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv93 d g93 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv94 d g94 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv95 d g95 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv96 d g96 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv97 d g97 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv98 d g98 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv99 d g99 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv100 d g100 s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u

* REPLICA
* 10 driver fingers against 500, in five pieces of two fingers that the layout
* places apart, so the per-instance l and w draws average over five
xrep1 vrd vgr1 sr vss sg13_lv_nmos w=16u l=0.26u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrep2 vrd vgr2 sr vss sg13_lv_nmos w=16u l=0.26u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrep3 vrd vgr3 sr vss sg13_lv_nmos w=16u l=0.26u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrep4 vrd vgr4 sr vss sg13_lv_nmos w=16u l=0.26u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrep5 vrd vgr5 sr vss sg13_lv_nmos w=16u l=0.26u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* DRIVER GATE RESISTORS
* The bare driver has a Rollett factor near 0.1 at 2.4 GHz, because its 7 pF gate is
* nearly lossless. 3.06 ohm over the array gives the most S21 that keeps K above 1.1
* from 0.1 GHz to 20 GHz in the specified load at every corner, range and crossing run.
* Less needs a detuned match, and each ohm more costs about 1.4 dB. Note that the
* driver with these resistors has K of 0.70 to 0.87 at 2.4 GHz on its own, so it
* relies on the loss of the Q = 10 coils.
xrg1 g g1 vss rppd w=2u l=2.1u b=0 $ 306 ohm, 1.53 kohm a finger
xrg2 g g2 vss rppd w=2u l=2.1u b=0
xrg3 g g3 vss rppd w=2u l=2.1u b=0
xrg4 g g4 vss rppd w=2u l=2.1u b=0
xrg5 g g5 vss rppd w=2u l=2.1u b=0
xrg6 g g6 vss rppd w=2u l=2.1u b=0
xrg7 g g7 vss rppd w=2u l=2.1u b=0
xrg8 g g8 vss rppd w=2u l=2.1u b=0
xrg9 g g9 vss rppd w=2u l=2.1u b=0
xrg10 g g10 vss rppd w=2u l=2.1u b=0
xrg11 g g11 vss rppd w=2u l=2.1u b=0
xrg12 g g12 vss rppd w=2u l=2.1u b=0
xrg13 g g13 vss rppd w=2u l=2.1u b=0
xrg14 g g14 vss rppd w=2u l=2.1u b=0
xrg15 g g15 vss rppd w=2u l=2.1u b=0
xrg16 g g16 vss rppd w=2u l=2.1u b=0
xrg17 g g17 vss rppd w=2u l=2.1u b=0
xrg18 g g18 vss rppd w=2u l=2.1u b=0
xrg19 g g19 vss rppd w=2u l=2.1u b=0
xrg20 g g20 vss rppd w=2u l=2.1u b=0
xrg21 g g21 vss rppd w=2u l=2.1u b=0
xrg22 g g22 vss rppd w=2u l=2.1u b=0
xrg23 g g23 vss rppd w=2u l=2.1u b=0
xrg24 g g24 vss rppd w=2u l=2.1u b=0
xrg25 g g25 vss rppd w=2u l=2.1u b=0
xrg26 g g26 vss rppd w=2u l=2.1u b=0
xrg27 g g27 vss rppd w=2u l=2.1u b=0
xrg28 g g28 vss rppd w=2u l=2.1u b=0
xrg29 g g29 vss rppd w=2u l=2.1u b=0
xrg30 g g30 vss rppd w=2u l=2.1u b=0
xrg31 g g31 vss rppd w=2u l=2.1u b=0
xrg32 g g32 vss rppd w=2u l=2.1u b=0
xrg33 g g33 vss rppd w=2u l=2.1u b=0
xrg34 g g34 vss rppd w=2u l=2.1u b=0
xrg35 g g35 vss rppd w=2u l=2.1u b=0
xrg36 g g36 vss rppd w=2u l=2.1u b=0
xrg37 g g37 vss rppd w=2u l=2.1u b=0
xrg38 g g38 vss rppd w=2u l=2.1u b=0
xrg39 g g39 vss rppd w=2u l=2.1u b=0
xrg40 g g40 vss rppd w=2u l=2.1u b=0
xrg41 g g41 vss rppd w=2u l=2.1u b=0
xrg42 g g42 vss rppd w=2u l=2.1u b=0
xrg43 g g43 vss rppd w=2u l=2.1u b=0
xrg44 g g44 vss rppd w=2u l=2.1u b=0
xrg45 g g45 vss rppd w=2u l=2.1u b=0
xrg46 g g46 vss rppd w=2u l=2.1u b=0
xrg47 g g47 vss rppd w=2u l=2.1u b=0
xrg48 g g48 vss rppd w=2u l=2.1u b=0
xrg49 g g49 vss rppd w=2u l=2.1u b=0
xrg50 g g50 vss rppd w=2u l=2.1u b=0
xrg51 g g51 vss rppd w=2u l=2.1u b=0
xrg52 g g52 vss rppd w=2u l=2.1u b=0
xrg53 g g53 vss rppd w=2u l=2.1u b=0
xrg54 g g54 vss rppd w=2u l=2.1u b=0
xrg55 g g55 vss rppd w=2u l=2.1u b=0
xrg56 g g56 vss rppd w=2u l=2.1u b=0
xrg57 g g57 vss rppd w=2u l=2.1u b=0
xrg58 g g58 vss rppd w=2u l=2.1u b=0
xrg59 g g59 vss rppd w=2u l=2.1u b=0
xrg60 g g60 vss rppd w=2u l=2.1u b=0
xrg61 g g61 vss rppd w=2u l=2.1u b=0
xrg62 g g62 vss rppd w=2u l=2.1u b=0
xrg63 g g63 vss rppd w=2u l=2.1u b=0
xrg64 g g64 vss rppd w=2u l=2.1u b=0
xrg65 g g65 vss rppd w=2u l=2.1u b=0
xrg66 g g66 vss rppd w=2u l=2.1u b=0
xrg67 g g67 vss rppd w=2u l=2.1u b=0
xrg68 g g68 vss rppd w=2u l=2.1u b=0
xrg69 g g69 vss rppd w=2u l=2.1u b=0
xrg70 g g70 vss rppd w=2u l=2.1u b=0
xrg71 g g71 vss rppd w=2u l=2.1u b=0
xrg72 g g72 vss rppd w=2u l=2.1u b=0
xrg73 g g73 vss rppd w=2u l=2.1u b=0
xrg74 g g74 vss rppd w=2u l=2.1u b=0
xrg75 g g75 vss rppd w=2u l=2.1u b=0
xrg76 g g76 vss rppd w=2u l=2.1u b=0
xrg77 g g77 vss rppd w=2u l=2.1u b=0
xrg78 g g78 vss rppd w=2u l=2.1u b=0
xrg79 g g79 vss rppd w=2u l=2.1u b=0
xrg80 g g80 vss rppd w=2u l=2.1u b=0
xrg81 g g81 vss rppd w=2u l=2.1u b=0
xrg82 g g82 vss rppd w=2u l=2.1u b=0
xrg83 g g83 vss rppd w=2u l=2.1u b=0
xrg84 g g84 vss rppd w=2u l=2.1u b=0
xrg85 g g85 vss rppd w=2u l=2.1u b=0
xrg86 g g86 vss rppd w=2u l=2.1u b=0
xrg87 g g87 vss rppd w=2u l=2.1u b=0
xrg88 g g88 vss rppd w=2u l=2.1u b=0
xrg89 g g89 vss rppd w=2u l=2.1u b=0
xrg90 g g90 vss rppd w=2u l=2.1u b=0
xrg91 g g91 vss rppd w=2u l=2.1u b=0
xrg92 g g92 vss rppd w=2u l=2.1u b=0
xrg93 g g93 vss rppd w=2u l=2.1u b=0
xrg94 g g94 vss rppd w=2u l=2.1u b=0
xrg95 g g95 vss rppd w=2u l=2.1u b=0
xrg96 g g96 vss rppd w=2u l=2.1u b=0
xrg97 g g97 vss rppd w=2u l=2.1u b=0
xrg98 g g98 vss rppd w=2u l=2.1u b=0
xrg99 g g99 vss rppd w=2u l=2.1u b=0
xrg100 g g100 vss rppd w=2u l=2.1u b=0

* REPLICA GATE RESISTORS
* Same resistance times fingers as a driver unit, so the gate leakage drops match
xrgr1 vgr vgr1 vss rppd w=2u l=5.66u b=0 $ 766 ohm for two fingers
xrgr2 vgr vgr2 vss rppd w=2u l=5.66u b=0
xrgr3 vgr vgr3 vss rppd w=2u l=5.66u b=0
xrgr4 vgr vgr4 vss rppd w=2u l=5.66u b=0
xrgr5 vgr vgr5 vss rppd w=2u l=5.66u b=0

* MIRROR UNITS
* two reference cells a unit, 120 uA at tt; m0 always to the replica, m1 to m3 steered
* Fingers of 8 um like the reference's mirror cell: at 20 um fingers the same width gave
* 17% less current at the same gate voltage (doc/failures.md).
xmir0a m0 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xmir0b m0 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xmir1a m1 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xmir1b m1 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xmir2a m2 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xmir2b m2 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xmir3a m3 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xmir3b m3 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u

* OTA INPUT PAIR
* 16 um2 a side for sigma(dVT) 1.4 mV, weak inversion at 1.2 uA, tail at 0.5 V at slow.
* Each side is two halves that the layout interdigitates.
xina1 ota_a vref ota_t vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xina2 ota_a vref ota_t vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xinb1 ota_b vrd ota_t vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xinb2 ota_b vrd ota_t vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

.ends caurb_core

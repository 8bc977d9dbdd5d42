.subckt caurb_core vdd vss vp m0 m1 m2 m3 vrd vgr g d s sr vref ota_a ota_b ota_t

* DRIVER
* 100 units of 40 um (5 fingers of 8 um) at l = 0.26 um, 4 mm for 24 mA at 6 uA/um.
* The width is set by the replica's threshold mismatch in the low range at slow,
* not by the RF gain. Every unit is its own instance, so the kit draws its l and w
* mismatch once per unit.
xdrv1 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv2 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv3 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv4 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv5 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv6 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv7 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv8 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv9 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv10 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv11 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv12 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv13 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv14 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv15 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv16 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv17 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv18 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv19 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv20 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv21 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv22 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv23 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv24 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv25 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv26 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv27 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv28 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv29 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv30 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv31 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv32 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv33 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv34 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv35 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv36 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv37 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv38 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv39 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv40 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv41 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv42 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv43 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv44 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv45 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv46 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv47 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv48 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv49 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv50 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv51 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv52 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv53 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv54 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv55 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv56 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv57 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv58 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv59 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv60 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv61 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv62 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv63 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv64 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv65 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv66 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv67 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv68 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv69 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv70 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv71 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv72 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv73 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv74 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv75 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv76 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv77 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv78 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv79 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv80 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv81 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv82 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv83 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv84 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv85 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv86 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv87 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv88 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv89 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv90 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv91 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv92 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv93 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv94 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv95 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv96 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv97 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv98 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv99 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xdrv100 d g s vss sg13_lv_nmos w=40u l=0.26u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u

* REPLICA
* 10 driver fingers against 500, in five pieces of two fingers that the layout
* places apart, so the per-instance l and w draws average over five
xrep1 vrd vgr sr vss sg13_lv_nmos w=16u l=0.26u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrep2 vrd vgr sr vss sg13_lv_nmos w=16u l=0.26u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrep3 vrd vgr sr vss sg13_lv_nmos w=16u l=0.26u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrep4 vrd vgr sr vss sg13_lv_nmos w=16u l=0.26u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrep5 vrd vgr sr vss sg13_lv_nmos w=16u l=0.26u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* MIRROR UNITS
* two reference cells a unit, 120 uA at tt; m0 always to the replica, m1 to m3 steered
xmir0a m0 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xmir0b m0 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xmir1a m1 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xmir1b m1 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xmir2a m2 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xmir2b m2 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xmir3a m3 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xmir3b m3 vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u

* OTA INPUT PAIR
xina ota_a vref ota_t vss sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ weak inversion at 1.2 uA, tail at 0.5 V at slow
xinb ota_b vrd ota_t vss sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 16 um2, sigma(dVT) 1.4 mV

* WIRE LOADS
* gate, drain and source buses over the 4 mm array, scaled from the 1.6 mm first cut by width
xcwg g vss cparasitic c=150f
xcwd d vss cparasitic c=300f
xcws s vss cparasitic c=300f
xcwvp vp vss cparasitic c=40f
xcwvrd vrd vss cparasitic c=15f
xcwvgr vgr vss cparasitic c=15f

.ends caurb_core

.subckt caurb_ref vdd vss vp vref iota

* BETA MULTIPLIER
xm1 vn vn vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ quarter unit, 15 uA/um at 60 uA
xm2 vp vn vs vss sg13_lv_nmos w=16u l=0.26u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ one driver unit, K = 4
xrref vs vss vss rppd w=2u l=13.5u b=0 $ 1.78 kohm, 60 uA at tt
xp1 vn vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u $ core mirror cell
xp2 pd vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u $ core mirror cell
* The diode closes through a copy of xrref, which drops V_R and keeps the
* Vsd of xp2 near the 0.25 V of the core cells.
xrlev pd vp vss rppd w=2u l=13.5u b=0 $ same as xrref
xcvp vp vdd cap_cmim w=58u l=58u $ 5 pF, top plate on vp

* START-UP
* The sense copy xs1 holds run high while the reference runs. If the
* reference stops, run falls and xs8 pulls vp down again.
xs1 run vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one cell finger, I_ref/20
xs2 run vdd sa1 vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack of four, 0.3 uA
xs3 sa1 vdd sa2 vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs4 sa2 vdd sa3 vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs5 sa3 vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs6 kick run vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter
xs7 kick run vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter
xs8 vp kick vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ kick, starts slow by 0.65 V

* OTA BIAS
xp3 iota vp vdd vdd sg13_lv_pmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ three cell fingers, 9.4 uA at tt

* SUPPLY DIVIDER
* vdd - vref is 5 of 24 equal units (0.208 vdd)
xrd1 vdd tap1 vss rppd w=1u l=19u b=0 $ 5 kohm unit
xrd2 tap1 tap2 vss rppd w=1u l=19u b=0
xrd3 tap2 tap3 vss rppd w=1u l=19u b=0
xrd4 tap3 tap4 vss rppd w=1u l=19u b=0
xrd5 tap4 vref vss rppd w=1u l=19u b=0
xrd6 vref tap6 vss rppd w=1u l=19u b=0
xrd7 tap6 tap7 vss rppd w=1u l=19u b=0
xrd8 tap7 tap8 vss rppd w=1u l=19u b=0
xrd9 tap8 tap9 vss rppd w=1u l=19u b=0
xrd10 tap9 tap10 vss rppd w=1u l=19u b=0
xrd11 tap10 tap11 vss rppd w=1u l=19u b=0
xrd12 tap11 tap12 vss rppd w=1u l=19u b=0
xrd13 tap12 tap13 vss rppd w=1u l=19u b=0
xrd14 tap13 tap14 vss rppd w=1u l=19u b=0
xrd15 tap14 tap15 vss rppd w=1u l=19u b=0
xrd16 tap15 tap16 vss rppd w=1u l=19u b=0
xrd17 tap16 tap17 vss rppd w=1u l=19u b=0
xrd18 tap17 tap18 vss rppd w=1u l=19u b=0
xrd19 tap18 tap19 vss rppd w=1u l=19u b=0
xrd20 tap19 tap20 vss rppd w=1u l=19u b=0
xrd21 tap20 tap21 vss rppd w=1u l=19u b=0
xrd22 tap21 tap22 vss rppd w=1u l=19u b=0
xrd23 tap22 tap23 vss rppd w=1u l=19u b=0
xrd24 tap23 vss vss rppd w=1u l=19u b=0
.ends caurb_ref

.subckt caurb_ota vdd vss ibias vref vrd ota_a ota_b ota_t vgr

* BIAS
xbias ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ four 2 um units take the 9.4 uA from caurb_ref
xtail ota_t ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, 2.4 uA for the pair in caurb_core

* FIRST STAGE
* The loop already holds the replica's own gain of about 20, so only 1/21 of
* each side of the pair reaches out1. That sets the loop UGB near 1 MHz with
* a 5 pF Miller capacitor.
xload_a ota_a ota_a vdd vdd sg13_lv_pmos w=42u l=2u ng=21 as=8.28p ad=8.28p ps=52.28u pd=52.28u $ 21 units of 2 um by 2 um
xload_b ota_b ota_b vdd vdd sg13_lv_pmos w=42u l=2u ng=21 as=8.28p ad=8.28p ps=52.28u pd=52.28u $ 21 units of 2 um by 2 um
xcopy_a out1 ota_a vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, 60 nA at tt
xcopy_b ncas ota_b vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, 60 nA at tt

* The sink into out1 must be cascoded. In weak inversion an lv NMOS at
* l = 4 um still gains about 25% of current from 0.2 V to 0.7 V of drain
* voltage, and a plain mirror left 15 mV of offset.
xcas_in ncas ncas nmir vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked diode sets the cascode gate
xmir_in nmir nmir vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow and long, saturated at 60 nA when hot and fast
xcas_out out1 ncas nmid vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xcas_in
xmir_out nmid nmir vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmir_in

* SECOND STAGE
xdrive vgr out1 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ gm near 0.4 mS against the feed's 20 pF
xsink vgr ibias vss vss sg13_lv_nmos w=24u l=2u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u $ twelve units, about 30 uA
xrz out1 zero vss rppd w=1u l=40u b=0 $ 10 kohm, its zero at a few MHz adds phase at the crossing
xcc zero vgr cap_cmim w=57.7u l=57.7u $ 5 pF, with the first stage's 1.7 uS sets the UGB

* SLEW BOOST
* A second pair compares vrd with vref and drives out1 only beyond a dead
* zone of about 0.1 V, so the small first stage alone sets the loop while a
* range toggle or power-up slews vgr at 0.4 V/us or more at slow. Each side
* carries 9.4 uA against a 15 uA threshold source, and its diode conducts
* only the excess.
xaux_up up vrd up_src vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ offset only moves the dead zone
xaux_down down vref down_src vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ as xaux_up
xdegen up_src down_src vss rppd w=1u l=8u b=0 $ 2 kohm softens the turn-on
xtail_up up_src ibias vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ four units, 9.4 uA
xtail_down down_src ibias vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ as xtail_up
xpbias_n pbias ibias vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two units, 4.7 uA
xpbias_p pbias pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ five units
xthr_up up pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ sixteen units, 15 uA
xthr_down down pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ as xthr_up
xdiode_up up up vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ holds up above the pair's source at slow
xdiode_down down down vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as xdiode_up

* The 16:10 threshold also sets how close the idle diodes sit to vdd, and with
* it the leakage of xboost_down into out1. That is 8 nA at ff and 85 C, partly
* cancelled by xboost_up, and leaves 1.4 mV of offset. A lower ratio raises it.
xboost_down out1 down vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ twice the diode, up to 6 uA at tt
xcopy_up up_n up vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ twice the diode
xdiode_up_n up_n up_n vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xboost_up
xboost_up out1 up_n vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow and long for the least leakage that still passes 6 uA
* xhold keeps up_n at ground while idle, so xboost_up leaks only its own off
* current (a few nA at ff and 85 C, against 60 nA in out1).
xhold up_n ibias vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.3 uA

.ends caurb_ota

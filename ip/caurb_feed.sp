.subckt caurb_feed vdd vss rng vp vrd d vgr vf g

* R1, C1, R2
* R1a, R1b and R2 near 11 kohm in all, so 60 nA of gate leakage at fast drops under 1 mV
xr1a vgr vt vss rppd w=1u l=3.39u b=0 $ 0.91 kohm, carries the offset
xr1b vt vf vss rppd w=1u l=19.2u b=0 $ 5 kohm, with R1a 5.9 kohm for a time constant under 0.15 us at slow
* 20 pF takes the 2.4 GHz ripple down about 1500 times behind R2. Much of the gate
* noise at 1 MHz is the replica loop's, passed by the feed, so C1 was doubled and
* R1b and R2 kept. Halving both at 20 pF raised the noise at tt from 11.1 to
* 12.7 nV/rtHz (doc/failures.md).
* C1 is drawn as four quarters, because the kit allows at most 5625 um2 of MIM a
* device (MIM.g), and LVS compares the summed area and perimeter.
xc1a vf vss cap_cmim w=57.7u l=57.7u $ 20 pF in all, R1 C1 near 0.14 us at slow
xc1b vf vss cap_cmim w=57.7u l=57.7u
xc1c vf vss cap_cmim w=57.7u l=57.7u
xc1d vf vss cap_cmim w=57.7u l=57.7u
xr2 vf g vss rppd w=1u l=19u b=0

* GATE OFFSET
* The driver drain sits above the replica drain, so the driver gate is held below
* the replica gate by R1a (v(d) - v(vrd))/R_s, sunk at vt. R1a/R_s is the unit's
* gate-referred drain sensitivity, so the offset follows the PA supply, the choke
* drop and vdd. The unit needs about 1/33 at the high-range density and 1/40 at
* the low one, so part of R_s is shorted in the high range.
* A slope alone left the low range 1.1% under the high range at slow and 1.4% over
* it at fast, because the low range needs an offset that grows with the
* constant-gm current. The low range therefore also sinks a copy of the bias at
* vt (LEVEL), rs_lo is long enough to hand that level back at tt, and rs_hi is
* cut so the high range sits with the low one. The gain bench gives R1a/R_s near
* 1/42 and 1/62 at tt.
* The unit's drain sensitivity falls as the supply rises, most at cold, while
* v(d) - v(vrd) grows as 0.208 vdd. With the slope alone the tracking ran from
* +2.9% at 1.08 V and 85 C to -3.0% at 1.32 V and -40 C. xrv takes a current
* that follows vrd out of the replica side (SUPPLY TERM), which lowers the offset
* by about 5 mV/V, and an always-on level sink gives back its share at tt.
* The level sinks follow the constant-gm current, which is lowest at ss, while
* the unit needs the most offset there. This left the low range at +1.04% at slow
* and -0.96% at fast. xrvt sinks v(vt)/450 kohm (THRESHOLD TERM), which follows the
* driver's gate voltage and so its threshold, and it takes over part of the level
* sinks' share.

* DRAIN SENSE
xrsense d ds vss rppd w=1u l=76.3u b=0 $ 20 kohm, gate load only, so no DC current from d
xcsense ds vss cap_cmim w=36.5u l=36.5u $ 2 pF, 2.4 GHz down about 600 times

* BIAS
xpbias nb vp vdd vdd sg13_lv_pmos w=40u l=1u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ five cell fingers, 15 uA at tt, about twice the largest signal current at slow
xnbias_c nb ncas nbx vss sg13_lv_nmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as the sink cascode
xnbias nbx nb vss vss sg13_lv_nmos w=128u l=4u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as the sink
xpcas ncas vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one cell finger, 3 uA at tt
xncas ncas ncas vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bottom drains at 0.08 V (slow) to 0.18 V (fast)

* TRANSCONDUCTOR
* Both inputs sit near the supply, so the pair is two source followers with R_s
* between their sources. The sensing side drains to vdd. Sensing vrd closes a
* local loop through the OTA's output that halves the replica loop's UGB and
* raises its phase margin. Sensing vref instead kept the UGB but lost the
* low-range operating point in one of 100 mismatch samples at slow.
* The pair's 1/gm is near half of the high range's R_s and falls as the
* constant-gm bias rises, so the offset is about 10% smaller at slow and larger
* at fast, where the driver runs at lower and higher density and needs it so.
xsense_d vdd ds sx vss sg13_lv_nmos w=10.4u l=4u ng=2 as=3.536p ad=1.976p ps=22.16u pd=11.16u $ long against DIBL, since the two sides run 0.3 V apart in drain voltage; width from the fit with the threshold term
xsense_rd pb vrd sy vss sg13_lv_nmos w=10.4u l=4u ng=2 as=3.536p ad=1.976p ps=22.16u pd=11.16u $ as xsense_d
xrs_hi sx sm vss rppd w=1u l=83.2u b=0 $ 21.8 kohm, R_s of about 38 kohm at tt with the pair's 1/gm
xrs_lo sm sy vss rppd w=1u l=65.3u b=0 $ 17.1 kohm more in the low range, about 56 kohm at tt
xrs_sw sm rng sy vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ under 0.4 kohm at slow, against 17.1 kohm
xtail_d tx nb vss vss sg13_lv_nmos w=128u l=4u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as the sink
xtail_dc sx ncas tx vss sg13_lv_nmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as the sink cascode
xtail_rd ty nb vss vss sg13_lv_nmos w=128u l=4u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as the sink
xtail_rdc sy ncas ty vss sg13_lv_nmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ as the sink cascode

* OUTPUT
* vt gets the replica side's follower current from a PMOS copy and loses a tail
* copy, so the net sink is the current in R_s. Any mismatch of the two copies
* reaches the gate through R1a alone, so both are large. The sink is cascoded
* because vt runs from 0.21 V (fast, low range) to 0.44 V (slow, high range).
* Its cascode is barely saturated at 0.21 V and sinks 0.3 uA short there.
xload pbx pb vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ self-cascode, 64 um2 for a 0.3% copy error
xload_c pb pb pbx vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ eight times the bottom's W/L
xcopy px pb vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ as xload
xcopy_c vt pb px vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ as xload_c
xsink tv nb vss vss sg13_lv_nmos w=128u l=4u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 512 um2 for a 0.3% copy error
xsink_c vt ncas tv vss sg13_lv_nmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ wide for compliance down to 0.21 V

* LEVEL
* The switch sits under the cascode, so the level sink keeps the compliance of
* xsink_c at vt. Its gate takes a local inverter of rng, so that caurb_switch
* keeps its ports.
xinv_n rngb rng vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the range decoder's first stage
xinv_p rngb rng vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the range decoder's first stage
xlev lx nb vss vss sg13_lv_nmos w=14.1u l=4u ng=2 as=4.794p ad=2.679p ps=29.56u pd=14.86u $ two fingers of 7.05 um, 1.6 uA at tt
xlev_sw lc rngb lx vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, about 1 V of gate drive at lx
xlev_c vt ncas lc vss sg13_lv_nmos w=14.1u l=1u ng=2 as=4.794p ad=2.679p ps=29.56u pd=14.86u $ the density of xsink_c
* always on, both ranges
xlev_all la nb vss vss sg13_lv_nmos w=30.6u l=4u ng=4 as=8.109p ad=5.814p ps=48.02u pd=32.12u $ four fingers of 7.65 um, 3.6 uA at tt
xlev_all_c vt ncas la vss sg13_lv_nmos w=30.6u l=1u ng=4 as=8.109p ad=5.814p ps=48.02u pd=32.12u $ the density of xsink_c

* SUPPLY TERM
* About 0.5 V/110 kohm (4.5 uA at tt) leaves sy to ground, so the replica-side
* follower carries it and the sink at vt falls by as much. vrd, and with it sy,
* rise as 0.792 vdd. The four sections were fitted with the two level sinks on
* the dc bench at tt, slow, fast and the four supply-temperature crossings.
xrv1 sy rv1 vss rppd w=1u l=102.3u b=0 $ 28 kohm a section
xrv2 rv1 rv2 vss rppd w=1u l=102.3u b=0
xrv3 rv2 rv3 vss rppd w=1u l=102.3u b=0
xrv4 rv3 vss vss rppd w=1u l=102.3u b=0

* THRESHOLD TERM
* About 1 uA at tt, 0.3 mV more offset at slow than at fast. The level sinks, R_s
* and xrv were fitted with it on the tracking at codes 0, 8 and 15 of both ranges,
* at tt, slow, fast and the four supply-temperature crossings.
xrvt1 vt rt1 vss rppd w=1u l=128.2u b=0 $ 35 kohm a section
xrvt2 rt1 rt2 vss rppd w=1u l=128.2u b=0
xrvt3 rt2 rt3 vss rppd w=1u l=128.2u b=0
xrvt4 rt3 rt4 vss rppd w=1u l=128.2u b=0
xrvt5 rt4 rt5 vss rppd w=1u l=128.2u b=0
xrvt6 rt5 rt6 vss rppd w=1u l=128.2u b=0
xrvt7 rt6 rt7 vss rppd w=1u l=128.2u b=0
xrvt8 rt7 rt8 vss rppd w=1u l=128.2u b=0
xrvt9 rt8 rt9 vss rppd w=1u l=128.2u b=0
xrvt10 rt9 rt10 vss rppd w=1u l=128.2u b=0
xrvt11 rt10 rt11 vss rppd w=1u l=128.2u b=0
xrvt12 rt11 rt12 vss rppd w=1u l=128.2u b=0
xrvt13 rt12 vss vss rppd w=1u l=128.2u b=0

.ends caurb_feed

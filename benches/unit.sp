CAURB driver unit, drain-voltage sensitivity at both range densities

* one unit: 5 fingers of 8 um at l = 0.26 um, kit junction formulas for ng = 5
.param aunit=8.8p punit=50.2u

* unit currents of the two ranges at tt, the replica drain's drop below vdd, and
* the driver drain's (0 puts it at the supply)
.param iunit_hi=240u iunit_lo=60u vdrop=0.25 vdrive=0
.csparam ihi={iunit_hi}
.csparam ilo={iunit_lo}
.csparam vstep={vdrop-vdrive}

vsup sup 0 {vdd-vdrive}
vlo dlo 0 {vdd-vdrop}
vstep dstep 0 {vdd-vdrop+0.01}
vg g 0 0.5

* M1 at the replica's drain voltage, M2 at the driver's, M3 10 mV above M1
xm1 dlo g 0 0 sg13_lv_nmos w=40u l=0.26u ng=5 as={aunit} ad={aunit} ps={punit} pd={punit}
xm2 sup g 0 0 sg13_lv_nmos w=40u l=0.26u ng=5 as={aunit} ad={aunit} ps={punit} pd={punit}
xm3 dstep g 0 0 sg13_lv_nmos w=40u l=0.26u ng=5 as={aunit} ad={aunit} ps={punit} pd={punit}

.control
dc vg 0.1 1.0 0.0002
let i1 = -i(vlo)
let i2 = -i(vsup)
let i3 = -i(vstep)
let gm1 = deriv(i1)

* by default 240 uA a unit (6 uA/um) and 60 uA (1.5 uA/um)
meas dc vg_hi find v(g) when i1=$&ihi
meas dc vg_lo find v(g) when i1=$&ilo
meas dc vg2_hi find v(g) when i2=$&ihi
meas dc vg2_lo find v(g) when i2=$&ilo
meas dc gm_hi find gm1 when i1=$&ihi
meas dc gm_lo find gm1 when i1=$&ilo
meas dc i2_hi find i2 when i1=$&ihi
meas dc i2_lo find i2 when i1=$&ilo
meas dc i3_hi find i3 when i1=$&ihi
meas dc i3_lo find i3 when i1=$&ilo

let gmid_hi = gm_hi/ihi
let gmid_lo = gm_lo/ilo
let gdsid_hi = (i3_hi-ihi)/0.01/ihi
let gdsid_lo = (i3_lo-ilo)/0.01/ilo
let gmgds_hi = gmid_hi/gdsid_hi
let gmgds_lo = gmid_lo/gdsid_lo
let dsup_hi_pct = 100*(i2_hi-ihi)/ihi
let dsup_lo_pct = 100*(i2_lo-ilo)/ilo
let vgs_hi_mv = 1000*vg_hi
let vgs_lo_mv = 1000*vg_lo

* The gate drop that puts a unit at the driver's drain back on the current it
* carries at the replica's. Its ratio to the step is the R1a/R_s the feed needs.
let voff_hi_mv = 1000*(vg_hi - vg2_hi)
let voff_lo_mv = 1000*(vg_lo - vg2_lo)
let step_gain_hi = (vg_hi - vg2_hi)/vstep
let step_gain_lo = (vg_lo - vg2_lo)/vstep
echo "vgs_hi_mv = $&vgs_hi_mv"
echo "vgs_lo_mv = $&vgs_lo_mv"
echo "gmid_hi = $&gmid_hi"
echo "gmid_lo = $&gmid_lo"
echo "gdsid_hi = $&gdsid_hi"
echo "gdsid_lo = $&gdsid_lo"
echo "gmgds_hi = $&gmgds_hi"
echo "gmgds_lo = $&gmgds_lo"
echo "dsup_hi_pct = $&dsup_hi_pct"
echo "dsup_lo_pct = $&dsup_lo_pct"
echo "voff_hi_mv = $&voff_hi_mv"
echo "voff_lo_mv = $&voff_lo_mv"
echo "step_gain_hi = $&step_gain_hi"
echo "step_gain_lo = $&step_gain_lo"

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

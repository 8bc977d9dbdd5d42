CAURB unit pairs under mismatch
* The model bench repeats the PAIRS section once a pair (@ becomes the pair's number) and
* runs the deck on the kit's mismatch libraries of the corner. Each device draws its own
* mismatch, so the spread of the pairs' differences gives the Pelgrom coefficients.

* gate voltages of the two range densities, the replica drain's drop below vdd and the
* mirror cell's source-gate voltage, all from the nominal block runs
.param vg_hi=0.37 vg_lo=0.30 vdrop=0.25 vsg_cell=0.5
* the trim stage's diode node nd and the drain ne of its NMOS mirror input at code 8,
* from the trim stage's block run
.param vnd=0.38 vne=0.34
.csparam vgate_lo={vg_lo}

* the same biases at trim codes 0 and 15 of the high range: the replica gate, the range
* unit's source-gate voltage on vp2, nd and ne (benches/trim_bias.sp)
.param vg_c0=0.35 vsgu_c0=0.48 vnd_c0=0.36 vne_c0=0.33
.param vg_c15=0.39 vsgu_c15=0.51 vnd_c15=0.40 vne_c15=0.34
.csparam vgate_c0={vg_c0}
.csparam vunit_c0={vdd-vsgu_c0}
.csparam vdiode_c0={vnd_c0}
.csparam vmirror_c0={vne_c0}
.csparam vgate_c15={vg_c15}
.csparam vunit_c15={vdd-vsgu_c15}
.csparam vdiode_c15={vnd_c15}
.csparam vmirror_c15={vne_c15}

vsup vdd 0 {vdd}
vdn dn 0 {vdd-vdrop}
vgn gn 0 {vg_hi}
vgp gp 0 {vdd-vsg_cell}
vgu gu 0 {vdd-vsg_cell}
vdp dp 0 {vdd-vdrop}
vdr dr 0 {vdd-vdrop}
vdt dt 0 {vnd}
vgm gm 0 {vnd}
vdm dm 0 {vne}

* PAIRS
* replica piece, two fingers of 8 um
vpa@ pa@ 0 0
xpa@ dn gn pa@ 0 sg13_lv_nmos w=16u l=0.26u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
vpb@ pb@ 0 0
xpb@ dn gn pb@ 0 sg13_lv_nmos w=16u l=0.26u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* wide device, forty fingers of 8 um, where the per-instance length draw outweighs the area law
vua@ ua@ 0 0
xua@ dn gn ua@ 0 sg13_lv_nmos w=320u l=0.26u ng=40 as=63.2p ad=60.8p ps=351.8u pd=335.2u
vub@ ub@ 0 0
xub@ dn gn ub@ 0 sg13_lv_nmos w=320u l=0.26u ng=40 as=63.2p ad=60.8p ps=351.8u pd=335.2u
* mirror cell, on vp2 at the trim codes
vca@ vdd ca@ 0
xca@ dp gu ca@ vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
vcb@ vdd cb@ 0
xcb@ dp gu cb@ vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
* R1a and the high-range part of R_s in the feed
vra@ dr ra@ 0
xra@ ra@ 0 0 rppd w=1u l=3.39u b=0
vrb@ dr rb@ 0
xrb@ rb@ 0 0 rppd w=1u l=3.39u b=0
vsa@ dr sa@ 0
xsa@ sa@ 0 0 rppd w=1u l=80u b=0
vsb@ dr sb@ 0
xsb@ sb@ 0 0 rppd w=1u l=80u b=0
* trim cell
vta@ vdd ta@ 0
xta@ dt gp ta@ vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
vtb@ vdd tb@ 0
xtb@ dt gp tb@ vdd sg13_lv_pmos w=4.2u l=2u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
* NMOS mirror device of the trim stage
vna@ na@ 0 0
xna@ dm gm na@ 0 sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
vnb@ nb@ 0 0
xnb@ dm gm nb@ 0 sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* END PAIRS

* KLU with 10 fS from every node to ground: the sparse solver's gmin and source stepping
* failed on 400 pairs of mirror cells at 38 uA (the reference-resistor fault at tt), where the
* kit's PSP devices carry internal noise nodes with no DC path
.options klu rshunt=1e14

.control
set filetype=ascii
op
write pair_hi.raw
alter vgn dc = $&vgate_lo
op
write pair_lo.raw

* TRIM CODES 0 AND 15, HIGH RANGE
alter vgn dc = $&vgate_c0
alter vgu dc = $&vunit_c0
alter vgm dc = $&vdiode_c0
alter vdt dc = $&vdiode_c0
alter vdm dc = $&vmirror_c0
op
write pair_c0.raw
alter vgn dc = $&vgate_c15
alter vgu dc = $&vunit_c15
alter vgm dc = $&vdiode_c15
alter vdt dc = $&vdiode_c15
alter vdm dc = $&vmirror_c15
op
write pair_c15.raw

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

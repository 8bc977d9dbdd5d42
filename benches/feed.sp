CAURB feed block, gate offset against the sensed driver drain

* The replica drain, the replica gate and the driver drain are held by sources. With no
* DC load at g, the drop from vgr to g is the offset across R1a alone.
.param vrd_level={vdd*19/24} vgr_level=0.55
.csparam dstart={vrd_level}
.csparam dstop={vdd+0.05}

vsup vdd 0 {vdd}
vrng rng_src 0 {vdd}
rrng rng_src rng 1k
vrd vrd 0 {vrd_level}
vgr vgr 0 {vgr_level}
vd d 0 {vdd}

xref vdd 0 vp vref iota caurb_ref
xfeed vdd 0 rng vp vrd d vgr vf g caurb_feed

* OTA BIAS DIODE
xdio iota iota 0 0 sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

.options rshunt=1e14

.control
set wr_singlescale
set wr_vecnames

* driver drain from the replica drain's level to 50 mV above the supply
dc vd $&dstart $&dstop 0.005
let vgoff = v(vgr) - v(g)
wrdata feed_hi.dat vgoff

alter vrng dc = 0
dc vd $&dstart $&dstop 0.005
let vgoff = v(vgr) - v(g)
wrdata feed_lo.dat vgoff

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

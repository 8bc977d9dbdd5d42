CAURB feed block, offset gain against the sensed driver drain

* Sources as in benches/feed.sp. The gain is the slope of vgoff = v(vgr) - v(g) over
* 20 mV of v(d) centred 50 mV under the supply, with the replica drain at 19/24 vdd.
.param vrd_level={vdd*19/24} vgr_level=0.55
.csparam dlow={vdd-0.06}
.csparam dhigh={vdd-0.04}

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
set num_threads=1

* HIGH RANGE
dc vd $&dlow $&dhigh 0.02
let vgoff = v(vgr) - v(g)
let gain_hi = (vgoff[1] - vgoff[0]) / 0.02
echo "gain_hi = $&gain_hi"

* LOW RANGE
alter vrng dc = 0
dc vd $&dlow $&dhigh 0.02
let vgoff = v(vgr) - v(g)
let gain_lo = (vgoff[1] - vgoff[0]) / 0.02
echo "gain_lo = $&gain_lo"

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

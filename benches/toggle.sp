CAURB range toggle settling

.include $ROOT/ip/caurb.sp
.include $ROOT/benches/load.sp

vsup vdd 0 {vdd}
vpa vpa 0 {vdd}
* rng falls at 5 us and rises at 15 us, 1 ns edges through 1 kohm
vrng rng_src 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 5.001u 0 15u 0 15.001u {vdd})
rrng rng_src rng 1k
vs s 0 0
vsr sr 0 0

xdut vdd 0 rng g d s sr t0 t1 t2 t3 ld rst_n caurb
* trim register held in reset (code 8), its inputs low through 1 kohm
vlogic logic_lo 0 0
rt0 logic_lo t0 1k
rt1 logic_lo t1 1k
rt2 logic_lo t2 1k
rt3 logic_lo t3 1k
rld logic_lo ld 1k
rrst logic_lo rst_n 1k
xload rfin rfout g d vpa 0 caurb_load
rpin rfin 0 50
rpout rfout 0 50

* KLU in place of the default sparse solver, about 1.7 times faster on the extracted core;
* at tt it gave the same figures as the sparse solver within 0.1 ns (doc/failures.md)
.options klu rshunt=1e14

.control
* OPERATING POINT OF THE LOW RANGE
* The transient starts in the high range, so its first point is that range's operating point.
alter vrng dc = 0
op
let idrv = -i(vpa)
set opplot = $curplot
setplot const
let iop_lo = {$opplot}.idrv

* TOGGLE
* Steps of up to 50 ns. At 10 ns the settling times at tt agreed within 0.016 us, at
* about 1.8 times the CPU time.
tran 2n 25u 0 50n
let idrv = -i(vpa)
let op_hi = 0*time + idrv[0]
let op_lo = 0*time + iop_lo
set wr_singlescale
set wr_vecnames
wrdata toggle.dat idrv op_hi op_lo

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

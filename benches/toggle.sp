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

xdut vdd 0 rng g d s sr caurb
xload rfin rfout g d vpa 0 caurb_load
rpin rfin 0 50
rpout rfout 0 50

* KLU in place of the default sparse solver, about 1.7 times faster on the extracted core;
* at tt it gave the same figures as the sparse solver within 0.1 ns (doc/failures.md)
.options klu

.control
* OPERATING POINTS
op
let idrv = -i(vpa)
set opplot = $curplot
setplot const
let iop_hi = {$opplot}.idrv
alter vrng dc = 0
op
let idrv = -i(vpa)
set opplot = $curplot
setplot const
let iop_lo = {$opplot}.idrv

* TOGGLE
tran 2n 25u 0 10n
let idrv = -i(vpa)
let op_hi = 0*time + iop_hi
let op_lo = 0*time + iop_lo
set wr_singlescale
set wr_vecnames
wrdata toggle.dat idrv op_hi op_lo
.endc
.end

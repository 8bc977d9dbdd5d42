CAURB power-up from a 10 us supply ramp

.include $ROOT/ip/caurb.sp
.include $ROOT/benches/load.sp

.param rngon = 1
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vpa vpa 0 dc {vdd} pwl(0 0 10u {vdd})
* rng follows the supply in the high range and stays low in the low range
vrng rng_src 0 dc {vdd*rngon} pwl(0 0 10u {vdd*rngon})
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
set wr_singlescale
set wr_vecnames

* HIGH RANGE
op
let idrv = -i(vpa)
set opplot = $curplot
setplot const
let iop = {$opplot}.idrv
tran 5n 60u 0 20n
let idrv = -i(vpa)
let ibias = -i(vsup)
let op = 0*time + iop
wrdata ramp_hi.dat idrv ibias op

* LOW RANGE
alterparam rngon = 0
reset
op
let idrv = -i(vpa)
set opplot = $curplot
setplot const
let iop = {$opplot}.idrv
tran 5n 60u 0 20n
let idrv = -i(vpa)
let ibias = -i(vsup)
let op = 0*time + iop
wrdata ramp_lo.dat idrv ibias op
.endc
.end

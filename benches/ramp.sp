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
set wr_singlescale
set wr_vecnames

* HIGH RANGE
op
let idrv = -i(vpa)
set opplot = $curplot
setplot const
let iop = {$opplot}.idrv
* Steps of up to 50 ns. At 20 ns the settling times at tt agreed within 0.001 us, at
* about 1.7 times the CPU time.
tran 5n 60u 0 50n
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
tran 5n 60u 0 50n
let idrv = -i(vpa)
let ibias = -i(vsup)
let op = 0*time + iop
wrdata ramp_lo.dat idrv ibias op

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

CAURB trim load glitch, codes 8 to 7 and 7 to 8 through the register, high range

.include $ROOT/ip/caurb.sp
.include $ROOT/benches/load.sp

vsup vdd 0 {vdd}
vpa vpa 0 {vdd}
vrng rng_src 0 {vdd}
rrng rng_src rng 1k
vs s 0 0
vsr sr 0 0

xdut vdd 0 rng g d s sr t0 t1 t2 t3 ld rst_n caurb
xload rfin rfout g d vpa 0 caurb_load
rpin rfin 0 50
rpout rfout 0 50

* REGISTER INPUTS
* Reset holds code 8 while code 7 waits at the inputs, so the load at 1 us goes from 8 to 7
* and the load at 4 us from 7 to 8, and all four bits change on both. The bits move 0.5 us
* after ld falls, as in the step bench. ld stays high after the second load, because a
* falling edge there would only cost steps. 1 ns edges through 1 kohm.
vrst rst_src 0 dc 0 pwl(0 0 0.5u 0 0.501u {vdd})
rrst rst_src rst_n 1k
vt0 t0_src 0 dc {vdd} pwl(0 {vdd} 1.6u {vdd} 1.601u 0)
vt1 t1_src 0 dc {vdd} pwl(0 {vdd} 1.6u {vdd} 1.601u 0)
vt2 t2_src 0 dc {vdd} pwl(0 {vdd} 1.6u {vdd} 1.601u 0)
vt3 t3_src 0 dc 0 pwl(0 0 1.6u 0 1.601u {vdd})
rt0 t0_src t0 1k
rt1 t1_src t1 1k
rt2 t2_src t2 1k
rt3 t3_src t3 1k
vld ld_src 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0 4u 0 4.001u {vdd})
rld ld_src ld 1k

.options klu rshunt=1e14

.control
* SETTLING
* Each load gets 3 us, because a step decays with about 0.35 us at slow and the post script
* refuses a final current that still drifts by more than 0.005% of itself in 0.2 us. With
* 1.5 us a load, the code-7 current at slow still lay 0.06% above its final value, which
* understated the excursion from 8 to 7.
save vpa#branch
tran 1n 7u 0 10n
let idrv = -i(vpa)
set wr_singlescale
set wr_vecnames
wrdata glitch.dat idrv

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

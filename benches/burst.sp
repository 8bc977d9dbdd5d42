CAURB burst of five range toggles

.include $ROOT/ip/caurb.sp
.include $ROOT/benches/load.sp

* first is the range before the burst, and the five edges end in the other range
.param first=1
vsup vdd 0 {vdd}
vpa vpa 0 {vdd}
vrng rng_src 0 pwl(0 {vdd*first}
+ 5u {vdd*first} 5.001u {vdd*(1-first)}
+ 7u {vdd*(1-first)} 7.001u {vdd*first}
+ 9u {vdd*first} 9.001u {vdd*(1-first)}
+ 11u {vdd*(1-first)} 11.001u {vdd*first}
+ 13u {vdd*first} 13.001u {vdd*(1-first)})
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

* HIGH TO LOW, THEN LOW TO HIGH
* Each transient starts at the operating point of the range that the other one ends in, so
* its first point is the other's level to settle to, solved in this deck.
* Steps of up to 50 ns. At 10 ns the settling times at tt agreed within 0.016 us, at
* about 1.9 times the CPU time.
tran 2n 25u 0 50n
let idrv = -i(vpa)
set hilo = $curplot
alterparam first = 0
reset
tran 2n 25u 0 50n
let idrv = -i(vpa)
set lohi = $curplot
setplot const
let iop_hi = {$hilo}.idrv[0]
let iop_lo = {$lohi}.idrv[0]

setplot $hilo
let op = 0*time + const.iop_lo
wrdata burst_lo.dat idrv op
setplot $lohi
let op = 0*time + const.iop_hi
wrdata burst_hi.dat idrv op

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

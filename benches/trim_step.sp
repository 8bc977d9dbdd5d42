CAURB trim steps, codes 0 to 15 loaded in turn through the register, high range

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
* Code k is loaded by the rising edge of ld at 1 us + k 6 us. The next code's bits change
* 1.5 us after the load, so each bit is a square wave of twice the period of the bit below
* it. Every edge of the register costs the whole circuit picosecond steps, so no edge is
* added that the loads do not need. With the bits changing as ld fell, the run stopped at
* fast with a timestep too small. Reset is released at 0.5 us, with code 8 in the
* register. 1 ns edges through 1 kohm.
vrst rst_src 0 dc 0 pwl(0 0 0.5u 0 0.501u {vdd})
rrst rst_src rst_n 1k
vt0 t0_src 0 dc 0 pulse(0 {vdd} 2.5u 1n 1n 6u 12u)
vt1 t1_src 0 dc 0 pulse(0 {vdd} 8.5u 1n 1n 12u 24u)
vt2 t2_src 0 dc 0 pulse(0 {vdd} 20.5u 1n 1n 24u 48u)
vt3 t3_src 0 dc 0 pulse(0 {vdd} 44.5u 1n 1n 48u 96u)
rt0 t0_src t0 1k
rt1 t1_src t1 1k
rt2 t2_src t2 1k
rt3 t3_src t3 1k
vld ld_src 0 dc 0 pulse(0 {vdd} 1u 1n 1n 1u 6u)
rld ld_src ld 1k

* The configuration's reltol of 1e-4 stays. At 1e-3 the extracted register took a wrong
* state at fast and loaded codes 7 to 9 as 15 (doc/failures.md).
.options klu rshunt=1e14

.control
tran 10n 97u 0 50n
let idrv = -i(vpa)
set wr_singlescale
set wr_vecnames
wrdata trim.dat idrv

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

CAURB driver gate noise, high range

.include $ROOT/ip/caurb.sp
.include $ROOT/benches/load.sp

vsup vdd 0 {vdd}
vpa vpa 0 {vdd}
vrng rng_src 0 {vdd}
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
vrf rf_src 0 dc 0 ac 1
rrf rf_src rfin 50
rpout rfout 0 50

.control
* one summary point, so that each device's contribution is kept for the model
noise v(g) vrf lin 1 1Meg 1Meg 1
setplot noise1
let vn_1meg_nv = 1e9*onoise_spectrum
echo "vn_1meg_nv = $&vn_1meg_nv"
set filetype=ascii
write noise.raw

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

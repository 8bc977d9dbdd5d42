CAURB driver gate noise, high range

.include $ROOT/ip/caurb.sp
.include $ROOT/benches/load.sp

vsup vdd 0 {vdd}
vpa vpa 0 {vdd}
vrng rng_src 0 {vdd}
rrng rng_src rng 1k
vs s 0 0
vsr sr 0 0

xdut vdd 0 rng g d s sr caurb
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
.endc
.end

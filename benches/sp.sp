CAURB S-parameters at 2.4 GHz, high range, and stability in both ranges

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
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* KLU with 10 fS from every node to ground (rshunt), as in the dc bench. With the register's
* standard cells in the IP the sparse solver's operating point ran past signoff's 30 minutes at
* tt and slow; this takes 42 s at tt with the same S21 (doc/failures.md).
.options klu rshunt=1e14

.control
sp lin 1 2.4e9 2.4e9
let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
let s22_db = db(S_2_2)
echo "s21_db = $&s21_db"
echo "s11_db = $&s11_db"
echo "s22_db = $&s22_db"

* STABILITY
* Rollett factor and Edwards-Sinsky mu over a wide band, in both ranges, so an
* oscillation off 2.4 GHz shows too. K > 1 needs |delta| < 1 as well, mu > 1 alone
* is enough.
sp dec 20 100Meg 20G
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - conj(S_1_1)*delta) + mag(S_1_2*S_2_1))
let k_min_hi = vecmin(rollett)
let mu_min_hi = vecmin(mu)
echo "k_min_hi = $&k_min_hi"
echo "mu_min_hi = $&mu_min_hi"

alter vrng dc = 0
sp dec 20 100Meg 20G
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - conj(S_1_1)*delta) + mag(S_1_2*S_2_1))
let k_min_lo = vecmin(rollett)
let mu_min_lo = vecmin(mu)
echo "k_min_lo = $&k_min_lo"
echo "mu_min_lo = $&mu_min_lo"

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

CAURB rectification at the replica gate under -5 dBm at 2.4 GHz
* caurb/rect.py writes one deck a range from this template. It fills in the run's header
* and netlist, the project's root, the range (hi or lo) and the line that selects it.

.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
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
rpout rfout 0 50

* -5 dBm available from 50 ohm is 0.356 V peak open-circuit, on for the whole 1 us run
vrf rf_src 0 dc 0 sin(0 0.3557 2.4G 0)
rrf rf_src rfin 50

.save v(xdut.vgr) v(g)

* TRANSIENT ACCURACY AND SOLVER
* Trapezoidal steps of up to 80 ps, reltol 1e-3 and trtol 20, with KLU. Each range takes
* about 12,500 steps of 3 to 4 Newton iterations, each about 12 ms on the extracted IP and
* nearly all of it in the device models, so the step count sets the bench's CPU time. Steps capped at 40 ps with the default
* trtol gave about twice the CPU and moved the figures by at most 0.024 mV (doc/failures.md),
* against a bench that resolves about 0.5 mV and a 3 mV row.
.options method=trap trtol=20
.options reltol=1e-3 klu rshunt=1e14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RANGE
$SELECT

* RF DRIVE
* The tone starts at zero, so the transient's first point is the quiet operating point.
tran 80p 1u 0 80p
let vgr = v(xdut.vgr)
let vgr_quiet = 0*time + vgr[0]
let t_end = 0*time + 1u
wrdata rect_$RANGE.dat vgr vgr_quiet t_end

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

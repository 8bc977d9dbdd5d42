CAURB replica loop stability, loop broken at the OTA output

.include $ROOT/benches/load.sp

vsup vdd 0 {vdd}
vpa vpa 0 {vdd}
vrng rng_src 0 {vdd}
rrng rng_src rng 1k
vs s 0 0
vsr sr 0 0

* LEAVES, WIRED AS IN CAURB
xcore vdd 0 vp2 m0 m1 m2 m3 vrd vgr g d s sr vref ota_a ota_b ota_t caurb_core
xref vdd 0 vp vref iota caurb_ref
xota vdd 0 iota vref vrd ota_a ota_b ota_t vgr_o caurb_ota
xsw vdd 0 rng m0 m1 m2 m3 vrd caurb_switch
xfeed vdd 0 rng vp vrd d vgr vf g caurb_feed
xscale vdd 0 vp vp2 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 caurb_scale
xtrim vdd 0 t0 t1 t2 t3 ld rst_n th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 caurb_trim
* trim register held in reset (code 8), its inputs low through 1 kohm
vlogic logic_lo 0 0
rt0 logic_lo t0 1k
rt1 logic_lo t1 1k
rt2 logic_lo t2 1k
rt3 logic_lo t3 1k
rld logic_lo ld 1k
rrst logic_lo rst_n 1k

* APPLICATION
xload rfin rfout g d vpa 0 caurb_load
rpin rfin 0 50
rpout rfout 0 50

* PROBE
* Both sources are zero at DC, so the operating point sees the closed loop.
vprobe vgr vgr_o dc 0 ac 0
iprobe 0 vgr_o dc 0 ac 0

* KLU with 10 fS from every node to ground (rshunt), as in the dc bench. With the register's
* standard cells in the IP the sparse solver's gmin stepping took over 11 min at tt; this
* takes under a minute (doc/failures.md).
.options klu rshunt=1e14

.control
set wr_singlescale
set wr_vecnames
let range = 0
while range < 2
  if range = 1
    alter vrng dc = 0
  end

  * VOLTAGE INJECTION
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1k 1g
  let vdriver = v(vgr_o)
  let vreturn = v(vgr)
  set vplot = $curplot

  * CURRENT INJECTION
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 1g
  let iforward = -i(vprobe)

  * Middlebrook's double-injection result. T is positive at low frequency
  * for a stable negative-feedback loop.
  let tv = -{$vplot}.vdriver/{$vplot}.vreturn
  let ti = (1 - iforward)/iforward
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  if range = 0
    wrdata stb_hi.dat tloop
  else
    wrdata stb_lo.dat tloop
  end

  let range = range + 1
end


* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

CAURB drawn core, driver against replica at equal drain voltages

vsup vdd 0 {vdd}

* REPLICA DIODE-CONNECTED, DRIVER ON ITS GATE AND DRAIN VOLTAGE
* 480 uA and 120 uA are 24 mA and 6 mA over 50, the two ranges' replica currents
irep vdd vrd 0.48m
vtie vrd vgr 0
vgate vgr g 0
edrain d 0 vrd 0 1
vs s 0 0
vsr sr 0 0

* MIRROR OFF, INPUT PAIR AT REST
vvp vp 0 {vdd}
vm0 m0 0 0
vm1 m1 0 0
vm2 m2 0 0
vm3 m3 0 0
vref vref 0 0.25
va ota_a 0 {vdd}
vb ota_b 0 {vdd}
itail ota_t 0 1.2u

xcore vdd 0 vp m0 m1 m2 m3 vrd vgr g d s sr vref ota_a ota_b ota_t caurb_core

.control
op
let ratio_hi = i(vs)/i(vsr)
set opplot = $curplot
setplot const
let ratio_hi = {$opplot}.ratio_hi
alter irep dc = 0.12m
op
let ratio_lo = i(vs)/i(vsr)
print const.ratio_hi
print ratio_lo

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

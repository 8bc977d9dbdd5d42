CAURB range switch alone, drop across each steering switch

* Each mirror unit is a 120 uA source (480 uA over four units, the high range's replica
* current), and vrd is held where the OTA holds it, 0.208 vdd below the supply.
vsup vdd 0 {vdd}
vrng rng 0 {vdd}
vrd vrd 0 {0.792*vdd}
im0 vdd m0 120u
im1 vdd m1 120u
im2 vdd m2 120u
im3 vdd m3 120u

xsw vdd 0 rng m0 m1 m2 m3 vrd caurb_switch

.options klu rshunt=1e14

.control
op
let switch_hi_mv = 1000*(v(m0) - v(vrd))
let drop1 = 1000*(v(m1) - v(vrd))
let drop2 = 1000*(v(m2) - v(vrd))
let drop3 = 1000*(v(m3) - v(vrd))
let top = max(max(switch_hi_mv, drop1), max(drop2, drop3))
let bottom = min(min(switch_hi_mv, drop1), min(drop2, drop3))
let switch_spread_uv = 1000*(top - bottom)
set opplot = $curplot
setplot const
let switch_hi_mv = {$opplot}.switch_hi_mv
let switch_spread_uv = {$opplot}.switch_spread_uv

* low range: m1 to m3 go to ground through the off switches
alter vrng dc = 0
op
let switch_lo_mv = 1000*(v(m0) - v(vrd))
let dump_mv = 1000*v(m1)

echo "switch_hi_mv = $&switch_hi_mv"
echo "switch_spread_uv = $&switch_spread_uv"
echo "switch_lo_mv = $&switch_lo_mv"
echo "dump_mv = $&dump_mv"

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

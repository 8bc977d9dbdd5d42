CAURB OTA offset with the OTA alone, in a stand-in replica loop

* The core's input pair and one replica of its size are drawn from the kit here, and the
* reference is ideal at its tt values: 9.4 uA into ibias, 480 uA (high range) or 120 uA
* (low range) of mirror current into vrd, and vref 0.208 vdd below the supply. vrd - vref
* is then the OTA's offset in its own loop, as in benches/ota.sp.
vsup vdd 0 {vdd}
vref vref 0 {0.792*vdd}
ibias vdd ibias 9.4u
imir vdd vrd 480u

xina1 ota_a vref ota_t 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xina2 ota_a vref ota_t 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xinb1 ota_b vrd ota_t 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xinb2 ota_b vrd ota_t 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xrep vrd vgr 0 0 sg13_lv_nmos w=80u l=0.26u ng=10 as=27.2p ad=15.2p ps=166.8u pd=83.8u

xota vdd 0 ibias vref vrd ota_a ota_b ota_t vgr caurb_ota

.options klu rshunt=1e14

.control
op
let os_hi_mv = 1000*(v(vrd) - v(vref))
let vgr_hi_mv = 1000*v(vgr)
set opplot = $curplot
setplot const
let os_hi_mv = {$opplot}.os_hi_mv
let vgr_hi_mv = {$opplot}.vgr_hi_mv

alter imir dc = 120u
op
let os_lo_mv = 1000*(v(vrd) - v(vref))
let vgr_lo_mv = 1000*v(vgr)

echo "os_hi_mv = $&os_hi_mv"
echo "os_lo_mv = $&os_lo_mv"
echo "vgr_hi_mv = $&vgr_hi_mv"
echo "vgr_lo_mv = $&vgr_lo_mv"

* CPU TIME OF THIS RUN
shell python3 $ROOT/caurb/cpu.py
.endc
.end

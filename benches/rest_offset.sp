arbwake detector: rest replica against the idle level of vsig, coil at the input, no carrier

vsupply vdd 0 pwl(0 0 10u {vdd})
ven en_source 0 pwl(0 0 15u 0 15.1u {vdd})
ren en_source en 1k

xreference vdd 0 en iamp idet iavg icmp vcm bgood arbwake_reference
xload_cmp icmp icmp 0 0 sg13_lv_nmos w=6u l=8u ng=12
xbgood_load bgood 0 cparasitic c=5f

* pick-up coil with no carrier, q of 20 at 125 khz
ccoil lfin 0 330p
lcoil lfin coil 4.9m
rcoil coil 0 192

xamplifier vdd 0 iamp vcm lfin va arbwake_amplifier
xdetector vdd 0 idet vcm va vsig vrest arbwake_detector
xaverager vdd 0 iavg vsig vthr arbwake_averager

* The comparator is left out, because its clock would cost a thousand time points a period. With
* no carrier it draws no dc from vsig, vthr or vrest, so only its input capacitance is kept.
xcomparator_vsig vsig 0 cparasitic c=500f
xcomparator_vrest vrest 0 cparasitic c=200f

* wires
xwire_va va 0 cparasitic c=8f
xwire_vsig vsig 0 cparasitic c=10f
xwire_vthr vthr 0 cparasitic c=8f
xwire_vrest vrest 0 cparasitic c=10f

.control
set num_threads=1
tran 5u 2m
rusage time totiter accept rejected

* the figure is an average over the last 100 us; the one before it shows the drift
meas tran vsig_idle avg v(vsig) from=1.9m to=2m
meas tran vrest_idle avg v(vrest) from=1.9m to=2m
let va_vcm = v(va) - v(vcm)
let rest_vsig = v(vrest) - v(vsig)
meas tran va_offset avg va_vcm from=1.9m to=2m
meas tran early_offset avg rest_vsig from=1.5m to=1.6m
let rest_offset_mv = (vrest_idle - vsig_idle)*1e3
let drift_mv = rest_offset_mv - early_offset*1e3
let va_offset_mv = va_offset*1e3
print rest_offset_mv drift_mv va_offset_mv
.endc

.end

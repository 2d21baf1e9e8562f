arbwake averager: time constant, offset and recovery behind the detector

vsupply vdd 0 pwl(0 0 10u {vdd})
ven en_source 0 pwl(0 0 15u 0 15.1u {vdd})
ren en_source en 1k

xreference vdd 0 en iamp idet iavg icmp vcm bgood arbwake_reference
xload_amp iamp iamp 0 0 sg13_lv_nmos w=6u l=8u ng=12
xload_cmp icmp icmp 0 0 sg13_lv_nmos w=6u l=8u ng=12
xbgood_load bgood 0 cparasitic c=10f

* amplifier output
* va steps in dc rather than in carrier amplitude, so the run can take long steps. The
* detector follows a dc level as it follows a clipped carrier's peaks. A 20 mV step gives
* the time constant, then a burst to the upper rail rings up and down with the coil's 51 us.
vstep step 0 pwl(0 0 3000u 0 3001u 20m 5000u 20m 5001u 0)
vkey key 0 pwl(0 0 7000u 0 7001u 1 8000u 1 8001u 0)
renvelope key envelope 51k
cenvelope envelope 0 1n
bva va_source 0 v = v(vcm) + v(step) + (v(vdd) - v(vcm))*v(envelope)
rva va_source va 10k

xdetector vdd 0 idet vcm va vsig vrest arbwake_detector
vdd_avg vdd_avg 0 pwl(0 0 10u {vdd})
xaverager vdd_avg 0 iavg vsig vthr arbwake_averager
xwire_vsig vsig 0 cparasitic c=10f

* comparator input: c1 in series with the first inverter, about 0.8 GOhm at 32.768 kHz
rcomparator vthr vsig 800meg
xwire_vthr vthr 0 cparasitic c=8f

.control
set num_threads=1
save v(en) v(vdd) v(vsig) v(vthr) i(vdd_avg)
tran 5u 10m
rusage time totiter accept rejected

* the figures are taken from this file by benches/averager_post.py
set wr_singlescale
set wr_vecnames
wrdata averager.txt v(en) v(vdd) v(vsig) v(vthr) i(vdd_avg)
.endc

.end

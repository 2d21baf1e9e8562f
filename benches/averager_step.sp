arbwake averager: time constant, offset and recovery behind the detector

vsupply vdd 0 pwl(0 0 10u {vdd})
ven en_source 0 pwl(0 0 15u 0 15.1u {vdd})
ren en_source en 1k

xreference vdd 0 en iamp idet iavg icmp vcm bgood arbwake_reference
xload_amp iamp iamp 0 0 sg13_lv_nmos w=6u l=8u ng=12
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
xwire_vthr vthr 0 cparasitic c=8f

* the drawn comparator as the load of vsig and vthr, clocked as in the chain from 2.51 ms
* to 7 ms, over both steps. The gate opens and closes while the clock is low, so it cuts no
* edge, and the burst that follows sees the comparator's idle load, to save the clock's cost.
vclk clock 0 pulse(0 {vdd} 20u 20n 20n {0.5/32768-20n} {1/32768})
vgate gate 0 pwl(0 0 2512u 0 2512.02u 1 7000u 1 7000.02u 0)
bclk clk_source 0 v = v(clock)*v(gate)
rclk clk_source clk 1k
vreset reset_source 0 pwl(0 0 20u 0 20.02u {vdd})
rreset reset_source resetb 1k
vtoff toff_source 0 0.1
rtoff toff_source toff 10k
xcomparator vdd 0 icmp clk resetb vsig vthr vrest toff cmp arbwake_comparator
xwire_clk clk 0 cparasitic c=20f
xwire_reset resetb 0 cparasitic c=5f
xwire_cmp cmp 0 cparasitic c=5f

* the isolbox diode of the detector hides a node without capacitance behind 500 kOhm, and
* runs stopped there with a timestep too small at abstol 1e-13
.option rshunt=1e12 abstol=1e-14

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

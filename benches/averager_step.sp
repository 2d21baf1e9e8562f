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

xdetector vdd 0 idet vcm va vsig arbwake_detector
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

let half = vecmax(v(vdd))/2
meas tran t_enable when v(en)=half rise=1

* rest
meas tran vsig_rest avg v(vsig) from=2.9m to=3m
meas tran vthr_rest avg v(vthr) from=2.9m to=3m
meas tran supply avg i(vdd_avg) from=2.9m to=3m
let offset_mv = (vthr_rest - vsig_rest)*1e3
let supply_na = -supply*1e9
print offset_mv supply_na

* settling from enable
let outside = (abs(v(vthr) - v(vsig)) gt 5m)*(time lt 3m)*time
if vecmax(outside) gt 2.99m
  echo "error: vthr not within 5 mV of vsig 3 ms after enable"
else
  let settle_us = (vecmax(outside) - t_enable)*1e6
  print settle_us
end

* time constants
* Each is taken from the 50% and 86.5% points of its step, one time constant apart on
* an exponential, so the delay of the detector drops out. A level that vthr never
* reaches leaves the figure unprinted.
let ln_ratio = ln(0.5/0.1353)
meas tran vsig_high avg v(vsig) from=4.9m to=5m
let step_mv = (vsig_high - vsig_rest)*1e3
print step_mv
let span = (time gt 3m)*(time lt 5m)
meas tran up_end avg v(vthr) from=4.9m to=5m
let level_50 = vthr_rest + 0.5*(up_end - vthr_rest)
let level_86 = vthr_rest + 0.8647*(up_end - vthr_rest)
if vecmax(span*v(vthr)) gt level_86
  meas tran up_50 when v(vthr)=level_50 rise=1 td=3m
  meas tran up_86 when v(vthr)=level_86 rise=1 td=3m
  let tau_us = (up_86 - up_50)/ln_ratio*1e6
  print tau_us
else
  echo "error: vthr did not follow the step up"
end

let span = (time gt 5m)*(time lt 7m)
meas tran down_end avg v(vthr) from=6.9m to=7m
let level_50 = up_end + 0.5*(down_end - up_end)
let level_86 = up_end + 0.8647*(down_end - up_end)
if vecmin(span*v(vthr) + (1 - span)*10) lt level_86
  meas tran down_50 when v(vthr)=level_50 fall=1 td=5m
  meas tran down_86 when v(vthr)=level_86 fall=1 td=5m
  let tau_down_us = (down_86 - down_50)/ln_ratio*1e6
  print tau_down_us
else
  echo "error: vthr did not follow the step down"
end

* burst
meas tran burst_rest avg v(vsig) from=6.9m to=7m
meas tran burst_vsig max v(vsig) from=7m to=8m
let burst_mv = (burst_vsig - burst_rest)*1e3
print burst_mv
let above = (v(vsig) gt v(vthr))*(time gt 8m)*time
if vecmax(above) gt 9.99m
  echo "error: vsig above vthr 2 ms after the burst"
else
  let return_us = (vecmax(above) - 8.001m)*1e6
  print return_us
end
let away = (abs(v(vthr) - burst_rest) gt 5m)*(time gt 8m)*time
if vecmax(away) gt 9.99m
  echo "error: vthr not back within 5 mV of rest 2 ms after the burst"
else
  let recover_us = (vecmax(away) - 8.001m)*1e6
  print recover_us
end
.endc

.end

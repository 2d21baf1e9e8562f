* arbwake_averager step response, offset, burst recovery and settling from enable

vdd vdd 0 {vdd}
ven en_source 0 pwl(0 0 10u 0 10.1u {vdd})
ren en_source en 1k

* reference, other outputs into bias diodes
xref vdd 0 en iamp idet iavg icmp vcm bgood arbwake_reference
xamp_load iamp iamp 0 0 sg13_lv_nmos w=4u l=8u ng=1 m=1
xdet_load idet idet 0 0 sg13_lv_nmos w=4u l=8u ng=1 m=1
xcmp_load icmp icmp 0 0 sg13_lv_nmos w=4u l=8u ng=1 m=1
xbgood_load bgood 0 cparasitic c=10f

* detector stand-in
* This source stands for the detector until the chain bench joins the two cells. It
* rests at VCM minus the 70 mV that the detector's pair device drops at typical, and
* drives vsig through the detector's second pole (1 MOhm, 10 pF).
bdet det_rest 0 v = max(v(vcm) - 0.07, 0)
vwave det_source det_rest pwl(0 0 3m 0 3.001m 10m 5m 10m 5.001m 0
+ 7m 0 7.001m 30m 9m 30m 9.001m 0
+ 11m 0 11.001m -30m 13m -30m 13.001m 0
+ 15m 0 15.001m 0.35 16m 0.35 16.001m 0)
rdet det_source vsig 1meg
xdet_pole vsig 0 cap_cmim w=81.5u l=81.5u m=1

vdd_avg vdd_avg 0 {vdd}
xavg vdd_avg 0 iavg vsig vthr arbwake_averager

* comparator input: c1 in series with the first inverter, about 0.8 GOhm at 32.768 kHz
rcmp_load vthr vsig 800meg
xvthr_wire vthr 0 cparasitic c=20f

.control
set num_threads=1
save v(en) v(vdd) v(vsig) v(vthr) i(vdd_avg)
tran 1u 17.5m 0 1u

let half = v(vdd)[0]/2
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
* an exponential, so the delay of the detector pole drops out. A level that vthr never
* reaches leaves the figure unprinted.
let ln_ratio = ln(0.5/0.1353)
let span = (time gt 3m)*(time lt 5m)
meas tran step_end avg v(vthr) from=4.95m to=5m
let level_50 = vthr_rest + 0.5*(step_end - vthr_rest)
let level_86 = vthr_rest + 0.8647*(step_end - vthr_rest)
if vecmax(span*v(vthr)) gt level_86
  meas tran step_50 when v(vthr)=level_50 rise=1 td=3m
  meas tran step_86 when v(vthr)=level_86 rise=1 td=3m
  let tau_us = (step_86 - step_50)/ln_ratio*1e6
  print tau_us
else
  echo "error: vthr did not follow the 10 mV step"
end

let span = (time gt 7m)*(time lt 9m)
meas tran up_start avg v(vthr) from=6.9m to=7m
meas tran up_end avg v(vthr) from=8.95m to=9m
let level_50 = up_start + 0.5*(up_end - up_start)
let level_86 = up_start + 0.8647*(up_end - up_start)
if vecmax(span*v(vthr)) gt level_86
  meas tran up_50 when v(vthr)=level_50 rise=1 td=7m
  meas tran up_86 when v(vthr)=level_86 rise=1 td=7m
  let tau_up30_us = (up_86 - up_50)/ln_ratio*1e6
  print tau_up30_us
else
  echo "error: vthr did not follow the +30 mV step"
end

let span = (time gt 11m)*(time lt 13m)
meas tran down_start avg v(vthr) from=10.9m to=11m
meas tran down_end avg v(vthr) from=12.95m to=13m
let level_50 = down_start + 0.5*(down_end - down_start)
let level_86 = down_start + 0.8647*(down_end - down_start)
if vecmin(span*v(vthr) + (1 - span)*10) lt level_86
  meas tran down_50 when v(vthr)=level_50 fall=1 td=11m
  meas tran down_86 when v(vthr)=level_86 fall=1 td=11m
  let tau_down30_us = (down_86 - down_50)/ln_ratio*1e6
  print tau_down30_us
else
  echo "error: vthr did not follow the -30 mV step"
end

* recovery after the burst
meas tran burst_rest avg v(vsig) from=14.9m to=15m
let away = (abs(v(vthr) - burst_rest) gt 5m)*(time gt 16m)*time
if vecmax(away) gt 17.49m
  echo "error: vthr not back within 5 mV of rest 1.5 ms after the burst"
else
  let recover_us = (vecmax(away) - 16.001m)*1e6
  print recover_us
end
.endc

.end

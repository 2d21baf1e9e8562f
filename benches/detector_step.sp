arbwake detector: step and carrier ripple for 5 mV and 10 mV at the coil

vsupply vdd 0 pwl(0 0 10u {vdd})
ven en_source 0 pwl(0 0 15u 0 15.1u {vdd})
ren en_source en 1k

xreference vdd 0 en iamp idet iavg icmp vcm bgood arbwake_reference
xload_amp iamp iamp 0 0 sg13_lv_nmos w=6u l=8u ng=12
xload_avg iavg iavg 0 0 sg13_lv_nmos w=6u l=8u ng=12
xload_cmp icmp icmp 0 0 sg13_lv_nmos w=6u l=8u ng=12

* amplifier output: vcm plus 50 mV and then 100 mV bursts once the averager has settled, through 10 kOhm
bva va_source 0 v = v(vcm) + (0.05*(time>1400u)*(time<1800u) + 0.1*(time>2600u)*(time<3000u))*sin(2*pi*125e3*time)
rva va_source va 10k

xdetector vdd 0 idet vcm va vsig arbwake_detector
xaverager vdd 0 iavg vsig vthr arbwake_averager
xwire vsig 0 cparasitic c=10f

.control
set num_threads=1
save v(vsig) v(vcm)
tran 0.1u 3m 0 0.1u
meas tran rest avg v(vsig) from=1300u to=1400u
meas tran high_5mv avg v(vsig) from=1700u to=1800u
meas tran swing_5mv pp v(vsig) from=1760u to=1800u
meas tran rest_again avg v(vsig) from=2500u to=2600u
meas tran high_10mv avg v(vsig) from=2900u to=3000u
let step_5mv = (high_5mv-rest)*1e3
let step_10mv = (high_10mv-rest_again)*1e3
let ripple_5mv = swing_5mv*1e3/2
let vsig_rest = rest
print step_5mv step_10mv ripple_5mv vsig_rest
.endc

.end

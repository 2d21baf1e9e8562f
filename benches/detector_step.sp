arbwake detector: step and carrier ripple at 5 mV and 10 mV, and chips at 100 mV

vsupply vdd 0 pwl(0 0 10u {vdd})
ven en_source 0 pwl(0 0 15u 0 15.1u {vdd})
ren en_source en 1k

xreference vdd 0 en iamp idet iavg icmp vcm bgood arbwake_reference
xload_amp iamp iamp 0 0 sg13_lv_nmos w=6u l=8u ng=12
xload_avg iavg iavg 0 0 sg13_lv_nmos w=6u l=8u ng=12
xload_cmp icmp icmp 0 0 sg13_lv_nmos w=6u l=8u ng=12

* chips at 100 mV from 2.9 ms: preamble 1111, a 0 and a 1, closed by one carrier chip
vkey key 0 pwl(0 0 2900u 0 2901u 1 3025u 1 3026u 0 3150u 0 3151u 1 3275u 1 3276u 0 3400u 0 3401u 1
+ 3525u 1 3526u 0 3650u 0 3651u 1 3775u 1 3776u 0 4025u 0 4026u 1 4275u 1 4276u 0 4400u 0 4401u 1 4525u 1)

* coil envelope, 2Q/omega = 51 us
renvelope key envelope 51k
cenvelope envelope 0 1n

* amplifier output with its gain of 10: 5 mV and 10 mV bursts at the coil once the averager
* has settled, then the chips at 100 mV, clipped at the rails like the amplifier's output
bva va_source 0 v = min(v(vdd), max(0, v(vcm) + (0.05*(time>1400u)*(time<1800u)
+ + 0.1*(time>2200u)*(time<2600u) + v(envelope))*sin(2*pi*125e3*time)))
rva va_source va 10k

xdetector vdd 0 idet vcm va vsig arbwake_detector
xaverager vdd 0 iavg vsig vthr arbwake_averager
xwire_vsig vsig 0 cparasitic c=10f

* comparator input: c1 in series with the first inverter, about 0.8 GOhm at 32.768 kHz
rcomparator vthr vsig 800meg
xwire_vthr vthr 0 cparasitic c=8f

.control
set num_threads=1
save v(vsig) v(vthr) v(vcm) v(vdd) v(envelope)

* The ripple needs steps of 0.25 us or less: at 0.5 us it reads 0.27 mV where 0.1 us gives 0.30 mV.
tran 0.25u 4.55m 0 0.25u

* step and ripple
meas tran rest avg v(vsig) from=1300u to=1400u
meas tran high_5mv avg v(vsig) from=1700u to=1800u
meas tran swing_5mv pp v(vsig) from=1760u to=1800u
meas tran rest_again avg v(vsig) from=2100u to=2200u
meas tran high_10mv avg v(vsig) from=2500u to=2600u
let step_5mv = (high_5mv-rest)*1e3
let step_10mv = (high_10mv-rest_again)*1e3
let ripple_5mv = swing_5mv*1e3/2
let vsig_rest = rest
print step_5mv step_10mv ripple_5mv vsig_rest

* time below vthr in each single off chip
* vsig stays below vthr past the end of the off chip until the carrier has rung up again,
* so each off chip is judged together with the carrier chip after it.
let below = v(vsig) lt v(vthr)
meas tran chip1 integ below from=3025u to=3275u
meas tran chip3 integ below from=3275u to=3525u
meas tran chip5 integ below from=3525u to=3775u
meas tran chip11 integ below from=4275u to=4525u
let strong_chip1_us = chip1*1e6
let strong_chip3_us = chip3*1e6
let strong_chip5_us = chip5*1e6
let strong_chip11_us = chip11*1e6
let strong_below_us = min(min(chip1, chip3), min(chip5, chip11))*1e6
print strong_chip1_us strong_chip3_us strong_chip5_us strong_chip11_us strong_below_us
meas tran strong_vsig_max max v(vsig) from=2900u to=4550u
meas tran strong_vthr_max max v(vthr) from=2900u to=4550u

* preamble crossings, from each chip start
meas tran on1 when v(vsig)=v(vthr) rise=1 from=2900u
meas tran on2 when v(vsig)=v(vthr) rise=1 from=3150u
meas tran on3 when v(vsig)=v(vthr) rise=1 from=3400u
meas tran on4 when v(vsig)=v(vthr) rise=1 from=3650u
meas tran off1 when v(vsig)=v(vthr) fall=1 from=3025u
meas tran off2 when v(vsig)=v(vthr) fall=1 from=3275u
meas tran off3 when v(vsig)=v(vthr) fall=1 from=3525u
meas tran off4 when v(vsig)=v(vthr) fall=1 from=3775u
let on1_us = (on1-2900u)*1e6
let on2_us = (on2-3150u)*1e6
let on3_us = (on3-3400u)*1e6
let on4_us = (on4-3650u)*1e6
let off1_us = (off1-3025u)*1e6
let off2_us = (off2-3275u)*1e6
let off3_us = (off3-3525u)*1e6
let off4_us = (off4-3775u)*1e6
let first_on_early_us = (on2_us+on3_us+on4_us)/3 - on1_us
let first_off_late_us = off1_us - (off2_us+off3_us+off4_us)/3
print on1_us on2_us on3_us on4_us off1_us off2_us off3_us off4_us
print first_on_early_us first_off_late_us

* steepest fall over one carrier period, vsig against the upper envelope of va
let peak = min(v(vdd), v(vcm) + v(envelope))
let chips = time gt 2900u
linearize v(vsig) peak chips
let points = length(time)
let period = 32
let gate = chips[period,points-1]
let vsig_fall = v(vsig)[0,points-1-period] - v(vsig)[period,points-1]
let peak_fall = peak[0,points-1-period] - peak[period,points-1]
let fall_mv_per_us = vecmax(vsig_fall*gate)*1e3/8
let envelope_mv_per_us = vecmax(peak_fall*gate)*1e3/8
print fall_mv_per_us envelope_mv_per_us
.endc

.end

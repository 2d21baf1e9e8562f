arbwake detector: step and carrier ripple at 5 mV and 10 mV, and chips at 100 mV and 30 mV

vsupply vdd 0 pwl(0 0 10u {vdd})
ven en_source 0 pwl(0 0 15u 0 15.1u {vdd})
ren en_source en 1k

xreference vdd 0 en iamp idet iavg icmp vcm bgood arbwake_reference
xload_amp iamp iamp 0 0 sg13_lv_nmos w=6u l=8u ng=12
xload_avg iavg iavg 0 0 sg13_lv_nmos w=6u l=8u ng=12

* chips at 100 mV from 2.9 ms: preamble 1111, a 0 and a 1, closed by one carrier chip
vkey key 0 pwl(0 0 2900u 0 2901u 1 3025u 1 3026u 0 3150u 0 3151u 1 3275u 1 3276u 0 3400u 0 3401u 1
+ 3525u 1 3526u 0 3650u 0 3651u 1 3775u 1 3776u 0 4025u 0 4026u 1 4275u 1 4276u 0 4400u 0 4401u 1 4525u 1 4526u 0)

* the same chips at 30 mV from 6.0 ms, once vthr has come back from the strong ones
vkey_weak key_weak 0 pwl(0 0 6000u 0 6001u 1 6125u 1 6126u 0 6250u 0 6251u 1 6375u 1 6376u 0 6500u 0 6501u 1
+ 6625u 1 6626u 0 6750u 0 6751u 1 6875u 1 6876u 0 7125u 0 7126u 1 7375u 1 7376u 0 7500u 0 7501u 1 7625u 1)

* coil envelope, 2Q/omega = 51 us
renvelope key envelope 51k
cenvelope envelope 0 1n
renvelope_weak key_weak envelope_weak 51k
cenvelope_weak envelope_weak 0 1n

* amplifier output with its gain of 10: 5 mV and 10 mV bursts at the coil once the averager
* has settled, then the chips at 100 mV and 30 mV, clipped at the rails like the amplifier's output
bva va_source 0 v = min(v(vdd), max(0, v(vcm) + (0.05*(time>1400u)*(time<1800u)
+ + 0.1*(time>2200u)*(time<2600u) + v(envelope) + 0.3*v(envelope_weak))*sin(2*pi*125e3*time)))
rva va_source va 10k

xdetector vdd 0 idet vcm va vsig vrest arbwake_detector
xaverager vdd 0 iavg vsig vthr arbwake_averager
xwire_vsig vsig 0 cparasitic c=10f

xwire_vthr vthr 0 cparasitic c=8f
xwire_vrest vrest 0 cparasitic c=8f

* the drawn comparator as the load of vsig, vthr and vrest, clocked as in the chain
vclk clk_source 0 pulse(0 {vdd} 20u 20n 20n {0.5/32768-20n} {1/32768})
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
save v(vsig) v(vthr) v(vcm) v(vdd) v(envelope) v(envelope_weak) v(vrest)

* The ripple needs steps of 0.25 us or less: at 0.5 us it reads 0.27 mV where 0.1 us gives 0.30 mV.
tran 0.25u 7.65m 0 0.25u
rusage time totiter accept rejected

* the figures are taken from this file by benches/detector_post.py
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(vsig) v(vthr) v(vcm) v(vdd) v(envelope) v(vrest)
.endc

.end

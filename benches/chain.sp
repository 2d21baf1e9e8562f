arbwake chain: preamble 1111 and byte 0xB2, Manchester on-off keyed

.include ../spice/arbwake.spice

* supply, ramped in 10 us
vsupply vdd 0 pwl(0 0 10u {vdd})

* enable at 50 us, 100 ns edge
ven en_source 0 pwl(0 0 50u 0 50.1u {vdd})
ren en_source en 1k

* 32.768 kHz clock, 20 ns edges
vclk clk_source 0 pulse(0 {vdd} 20u 20n 20n {0.5/32768-20n} {1/32768})
rclk clk_source clk 1k

* threshold offset
vtoff toff_source 0 0.1
rtoff toff_source toff 10k

* chips of 125 us from 1.25 ms, 1 us keying edges
venvelope envelope 0 pwl(0u 0 1250u 0 1251u 1 1375u 1 1376u 0 1500u 0 1501u 1 1625u 1 1626u 0 1750u 0 1751u 1
+ 1875u 1 1876u 0 2000u 0 2001u 1 2125u 1 2126u 0 2250u 0 2251u 1 2375u 1 2376u 0 2625u 0 2626u 1 2875u 1 2876u 0
+ 3000u 0 3001u 1 3125u 1 3126u 0 3375u 0 3376u 1 3500u 1 3501u 0 3625u 0 3626u 1 3875u 1 3876u 0 4125u 0 4126u 1
+ 4250u 1 4251u 0)

* pick-up coil, 4.9 mH and 330 pF, Q of 20; the emf is amplitude over Q
bemf emf 0 v = {amplitude_mv*1e-3/20} * v(envelope) * sin(2*pi*125e3*(time-1250e-6))
rcoil emf coil 192
lcoil coil lfin 4.9m
ccoil lfin 0 330p

xdut vdd 0 lfin clk en toff data arbwake
cdata data 0 100f

* the supply starts at 0 V, so the run starts from zero (uic); looser tolerances
* than reltol 1e-4 stopped the run with a timestep too small
.option rshunt=1e12

.control
set num_threads=1
save v(en) v(envelope) v(data) i(vsupply) xdut.va xdut.vsig xdut.vthr xdut.cmp xdut.bgood
tran 0.5u 4.35m 0 0.5u uic
set wr_singlescale
set wr_vecnames
wrdata data.txt v(en) v(envelope) v(data) i(vsupply)
wrdata nodes.txt v(xdut.va) v(xdut.vsig) v(xdut.vthr) v(xdut.cmp) v(xdut.bgood)
.endc

.end

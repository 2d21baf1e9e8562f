arbwake chain: preamble 1111 and byte 0xB2, Manchester on-off keyed

.include ../spice/arbwake.spice

* stimulus knobs, each within what the specification allows
.param clk_hz=32768 clk_delay=0 toff=0.1 start=1.7m
.param enable_low={0.3*vdd} enable_high={0.7*vdd}

* supply, ramped in 10 us
vsupply vdd 0 pwl(0 0 10u {vdd})

* enable at 25 us, 100 ns edge
ven en_source 0 pwl(0 0 25u 0 25.1u {vdd})
ren en_source en 1k

* clock, 20 ns edges
vclk clk_source 0 pulse(0 {vdd} {20u+clk_delay} 20n 20n {0.5/clk_hz-20n} {1/clk_hz})
rclk clk_source clk 1k

* threshold offset
vtoff toff_source 0 {toff}
rtoff toff_source toff 10k

* chips of 125 us with 1 us keying edges, from start, after the blanking has released
venvelope envelope 0 pwl(0u 0 1u 1 125u 1 126u 0 250u 0 251u 1 375u 1 376u 0 500u 0 501u 1 625u 1 626u 0
+ 750u 0 751u 1 875u 1 876u 0 1000u 0 1001u 1 1125u 1 1126u 0 1375u 0 1376u 1 1625u 1 1626u 0 1750u 0 1751u 1
+ 1875u 1 1876u 0 2125u 0 2126u 1 2250u 1 2251u 0 2375u 0 2376u 1 2625u 1 2626u 0 2875u 0 2876u 1 3000u 1 3001u 0)
+ td={start}

* pick-up coil, 4.9 mH and 330 pF, Q of 20; the emf is amplitude over Q
bemf emf 0 v = {amplitude_mv*1e-3/20} * v(envelope) * sin(2*pi*125e3*(time-start))
rcoil emf coil 192
lcoil coil lfin 4.9m
ccoil lfin 0 330p

xdut vdd 0 lfin clk en toff data arbwake
cdata data 0 100f

* the supply starts at 0 V, so the run starts from zero (uic)
* abstol is a tenth of the default because one CLK phase stopped the run in start-up on
* the averager's isolbox, whose kit diode hides a node without capacitance behind 500 kOhm
.option rshunt=1e12 abstol=1e-13
.tran 0.5u {start+3.3m} 0 0.5u uic

.control
set num_threads=1
save v(en) v(clk) v(envelope) v(data) i(vsupply) xdut.va xdut.vsig xdut.vthr xdut.vrest xdut.cmp xdut.bgood
run
rusage time totiter accept rejected
set wr_singlescale
set wr_vecnames
wrdata data.txt v(en) v(envelope) v(data) i(vsupply) v(clk)
wrdata nodes.txt v(xdut.va) v(xdut.vsig) v(xdut.vthr) v(xdut.vrest) v(xdut.cmp) v(xdut.bgood)
.endc

.end

arbwake power-up: enable tied to the supply as it rises, carrier keyed

.include ../spice/arbwake.spice

* The logic reads EN as high from the first instant and its flip-flops start in
* the state that releases earliest, so only the bias-good flag can hold DATA low.
.param enable_low=-1 enable_high=-0.5

* supply, ramped in 10 us
vsupply vdd 0 pwl(0 0 10u {vdd})

* enable tied to the supply
ren vdd en 1k

vclk clk_source 0 pulse(0 {vdd} 20u 20n 20n {0.5/32768-20n} {1/32768})
rclk clk_source clk 1k

vtoff toff_source 0 0.1
rtoff toff_source toff 10k

* ones from the start: carrier for 125 us, none for 125 us
venvelope envelope 0 pulse(0 1 0 1u 1u 124u 250u)

bemf emf 0 v = {amplitude_mv*1e-3/20} * v(envelope) * sin(2*pi*125e3*time)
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
save v(en) v(envelope) v(data) i(vsupply)
tran 0.5u 2.0m 0 0.5u uic
rusage time totiter accept rejected
set wr_singlescale
set wr_vecnames
wrdata data.txt v(en) v(envelope) v(data) i(vsupply)
.endc

.end

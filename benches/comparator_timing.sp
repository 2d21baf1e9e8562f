* arbwake_comparator phase timing, auto-zero, charge injection, droop and hold

.include ../build/netlist/arbwake_reference_live.spice

.param period=30.5176u threshold=0.4 near=0.6m

.option noopiter
.nodeset v(icmp)=0.27 v(xcmp.pbias)={vdd-0.43} v(xcmp.pbias1)={vdd-0.43}
+ v(xcmp.in1)=0.28 v(xcmp.in2)=0.28 v(xcmp.in3)=0.28

* supply and reference
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

xref vdd 0 en iamp idet iavg icmp vcm bgood arbwake_reference

* each diode stands for the consuming cell's own ibias diode
xamp_load iamp iamp 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xdet_load idet idet 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xavg_load iavg iavg 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xvcm_gate 0 vcm 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xbgood_load bgood 0 cparasitic c=10f

* wire loads of the level above (spice/arbwake.spice)
xwire_clk clk 0 cparasitic c=20f
xwire_en en 0 cparasitic c=10f
xwire_icmp icmp 0 cparasitic c=5f
xwire_reset resetb 0 cparasitic c=5f

* clock starts high
vclk clk_source 0 pulse({vdd} 0 {period/2} 20n 20n {period/2-20n} {period})
rclk clk_source clk 1k
vreset reset_source 0 pwl(0 0 1u 0 1.02u {vdd})
rreset reset_source resetb 1k
* decisions: +30 mV, -30 mV, then three near the threshold: the measured one,
* the same with TOFF at 0 V, and one 5 mV higher. The second is low while the
* flip-flop holds the first's high, the state in which its slave leaks most.
vtoff toff_source 0 pwl(0 0.1 {3*period+2u} 0.1 {3*period+2.1u} 0 {4*period+2u} 0 {4*period+2.1u} 0.1)
rtoff toff_source toff 10k
vthr thr_source 0 {threshold}
rthr thr_source vthr 100k
cthr vthr 0 10p
* vrest stands for the detector's replica output, about 85 kOhm and 5 pF
vrest rest_source 0 {threshold}
rrest rest_source vrest 100k
crest vrest 0 5p
vsig sig_source 0 pwl(0 {threshold+30m} {period+2u} {threshold+30m} {period+2.1u} {threshold-30m}
+ {2*period+2u} {threshold-30m} {2*period+2.1u} {threshold+near}
+ {4*period+2u} {threshold+near} {4*period+2.1u} {threshold+near+5m})
rsig sig_source vsig 100k
csig vsig 0 10p

* device under test
xcmp vdd 0 icmp clk resetb vsig vthr vrest toff cmp arbwake_comparator
ccmp cmp 0 10f

.control
set num_threads=1
save v(clk) v(sig_source) v(vsig) v(vthr) v(xcmp.in1) v(xcmp.clk_buf) v(xcmp.fb1) v(xcmp.fb1_b) v(xcmp.fb23)
+ v(xcmp.sample) v(xcmp.sample_b) v(xcmp.ph2) v(xcmp.ph2_b)
+ v(xcmp.xflop.slave) v(xcmp.pbias) v(xcmp.nbias) v(xcmp.pbias1) v(xcmp.nbias1)
tran 1u 142u 0 0.5u
rusage time totiter accept rejected

* the figures are taken from these files by benches/timing_post.py; the flip-flop's
* slave is renamed because its path is xflop.slave in the schematic and xflop_slave extracted
let flop_slave = v(xcmp.xflop.slave)
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(clk) v(xcmp.clk_buf) v(xcmp.fb1) v(xcmp.fb1_b) v(xcmp.fb23)
+ v(xcmp.sample) v(xcmp.sample_b) v(xcmp.ph2) v(xcmp.ph2_b)
wrdata levels.txt v(sig_source) v(vsig) v(vthr) v(xcmp.in1) v(xcmp.pbias1) v(xcmp.nbias1)
+ v(xcmp.pbias) v(xcmp.nbias) flop_slave
.endc

.end

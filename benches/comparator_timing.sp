* arbwake_comparator phase timing, auto-zero, charge injection, droop and hold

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
vsig sig_source 0 pwl(0 {threshold+30m} {period+2u} {threshold+30m} {period+2.1u} {threshold-30m}
+ {2*period+2u} {threshold-30m} {2*period+2.1u} {threshold+near}
+ {4*period+2u} {threshold+near} {4*period+2.1u} {threshold+near+5m})
rsig sig_source vsig 100k
csig vsig 0 10p

* device under test
xcmp vdd 0 icmp clk resetb vsig vthr toff cmp arbwake_comparator
ccmp cmp 0 10f

.control
save v(clk) v(vdd) v(cmp) v(xcmp.in1) v(xcmp.clk_buf) v(xcmp.fb1) v(xcmp.fb1_b) v(xcmp.fb23)
+ v(xcmp.sample) v(xcmp.sample_b) v(xcmp.ph2) v(xcmp.ph2_b)
+ v(xcmp.xflop.slave) v(xcmp.pbias) v(xcmp.nbias) v(xcmp.pbias1) v(xcmp.nbias1)
tran 1u 142u 0 0.5u
let p = 30.5176e-6
let half = vdd[0]/2
let low = vdd[0]/10
let high = 9*vdd[0]/10

* phase 1 to phase 2 of the measured decision
let td_fall = 2.5*p - 10e-9
meas tran clk_fall when v(clk)=half fall=1 td=$&td_fall
meas tran fb1_10 when v(xcmp.fb1)=low fall=1 td=$&td_fall
meas tran fb1_50 when v(xcmp.fb1)=half fall=1 td=$&td_fall
meas tran fb1_b_90 when v(xcmp.fb1_b)=high rise=1 td=$&td_fall
meas tran fb23_10 when v(xcmp.fb23)=low fall=1 td=$&td_fall
meas tran fb23_50 when v(xcmp.fb23)=half fall=1 td=$&td_fall
meas tran sample_10 when v(xcmp.sample)=low fall=1 td=$&td_fall
meas tran sample_50 when v(xcmp.sample)=half fall=1 td=$&td_fall
meas tran sample_b_90 when v(xcmp.sample_b)=high rise=1 td=$&td_fall
meas tran ph2_50 when v(xcmp.ph2)=half rise=1 td=$&td_fall
meas tran ph2_b_50 when v(xcmp.ph2_b)=half fall=1 td=$&td_fall
let sample_ns = 1e9*(fb1_50 - clk_fall)
let gap_fb23_ns = 1e9*(fb23_50 - fb1_10)
let gap_sample_ns = 1e9*(sample_50 - fb23_10)
let gap_ph2_ns = 1e9*(ph2_50 - sample_10)
let gap_ph2_b_ns = 1e9*(ph2_b_50 - sample_b_90)

* phase 2 to phase 1, ending the measured decision
let td_rise = 3*p - 10e-9
meas tran clk_rise when v(clk)=half rise=1 td=$&td_rise
meas tran clk_buf_50 when v(xcmp.clk_buf)=half rise=1 td=$&td_rise
meas tran ph2_10 when v(xcmp.ph2)=low fall=1 td=$&td_rise
meas tran ph2_b_10 when v(xcmp.ph2_b)=low rise=1 td=$&td_rise
meas tran fb1_on when v(xcmp.fb1)=half rise=1 td=$&td_rise
meas tran sample_on when v(xcmp.sample)=half rise=1 td=$&td_rise
meas tran sample_b_on when v(xcmp.sample_b)=half fall=1 td=$&td_rise
meas tran ph2_50_fall when v(xcmp.ph2)=half fall=1 td=$&td_rise
let gap_fb1_on_ns = 1e9*(fb1_on - ph2_10)
let gap_sample_on_ns = 1e9*(sample_on - ph2_10)
let gap_sample_b_on_ns = 1e9*(sample_b_on - ph2_b_10)
let hold_ns = 1e9*(ph2_50_fall - clk_buf_50)
let flop_clock_ns = 1e9*(clk_buf_50 - clk_rise)

* auto-zero of the first inverter after a decision at the rail: the time from
* the CLK rise until in1 stays within 10 uV of its value at the end of phase 1
let phase1 = 2*p
let settled = 2.5*p - 50e-9
meas tran in1_end find v(xcmp.in1) at=$&settled
let deviation = abs(v(xcmp.in1) - in1_end)
meas tran settle_time when deviation=10e-6 cross=last from=$&phase1 to=$&settled
let settle_us = 1e6*(settle_time - phase1)

* in1 1 us into phase 2 of the three decisions near the threshold, and at the
* end of the measured one
let early = ph2_50 + 1e-6
let late = 3*p - 50e-9
let early_without_toff = early + p
let early_higher = early + 2*p
meas tran in1_early find v(xcmp.in1) at=$&early
meas tran in1_late find v(xcmp.in1) at=$&late
meas tran in1_without_toff find v(xcmp.in1) at=$&early_without_toff
meas tran in1_higher find v(xcmp.in1) at=$&early_higher

* in1 per volt of input, and the parts of the offset referred to the input:
* TOFF, the switches (first with its dummy, second and third through C2, input
* gates) and the droop over phase 2
let gain = (in1_early - in1_higher)/5e-3
let toff_uv = 1e6*(in1_early - in1_without_toff)/gain
let near = 0.6e-3
let switches_uv = 1e6*((in1_without_toff - in1_end)/gain + near)
let droop_uv = 1e6*(in1_late - in1_early)/gain
let parts_uv = toff_uv + switches_uv + droop_uv

* bias lines over phase 2 of the measured decision, the first inverter's own
* and those of the second and third
meas tran pbias1_early find v(xcmp.pbias1) at=$&early
meas tran pbias1_late find v(xcmp.pbias1) at=$&late
meas tran nbias1_early find v(xcmp.nbias1) at=$&early
meas tran nbias1_late find v(xcmp.nbias1) at=$&late
meas tran pbias_early find v(xcmp.pbias) at=$&early
meas tran pbias_late find v(xcmp.pbias) at=$&late
meas tran nbias_early find v(xcmp.nbias) at=$&early
meas tran nbias_late find v(xcmp.nbias) at=$&late
let pbias1_drift_uv = 1e6*(pbias1_late - pbias1_early)
let nbias1_drift_uv = 1e6*(nbias1_late - nbias1_early)
let pbias_drift_uv = 1e6*(pbias_late - pbias_early)
let nbias_drift_uv = 1e6*(nbias_late - nbias_early)

* slave of the flip-flop through the second decision, holding a low while
* the master passes a high
let hold_start = 1.5*p + 50e-9
let hold_end = 2*p - 50e-9
meas tran slave_start find v(xcmp.xflop.slave) at=$&hold_start
meas tran slave_end find v(xcmp.xflop.slave) at=$&hold_end
let slave_droop_mv = 1e3*(slave_end - slave_start)

print sample_ns gap_fb23_ns gap_sample_ns gap_ph2_ns gap_ph2_b_ns
print gap_fb1_on_ns gap_sample_on_ns gap_sample_b_on_ns hold_ns flop_clock_ns
print settle_us gain toff_uv switches_uv droop_uv parts_uv
print pbias1_drift_uv nbias1_drift_uv pbias_drift_uv nbias_drift_uv
print slave_droop_mv
.endc

.end

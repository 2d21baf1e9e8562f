* arbwake: 125 kHz wake-up receiver, level above the leaf cells

.subckt arbwake VDD VSS LFIN CLK EN TOFF DATA

* bias
xreference VDD VSS EN iamp idet iavg icmp vcm bgood arbwake_reference

* signal path
xamplifier VDD VSS iamp vcm LFIN va arbwake_amplifier
xdetector VDD VSS idet vcm va vsig vrest arbwake_detector
xaverager VDD VSS iavg vsig vthr arbwake_averager
xcomparator VDD VSS icmp CLK cmp_reset_n vsig vthr vrest TOFF cmp arbwake_comparator

* blanking logic as xspice gates from its synthesised netlist
* At transistor level the kit flip-flops stop ngspice with a timestep too small
* as the supply ramps and at clock edges. The decks set enable_low and enable_high,
* the thresholds at which the logic reads EN.
abridge_in [CLK bgood cmp] [clk_d bgood_d cmp_d] logic_in
abridge_enable [EN] [en_d] enable_in
xblanking clk_d en_d bgood_d cmp_d data_d reset_d arbwake_blanking
abridge_out [data_d reset_d] [data_logic reset_logic] logic_out
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model enable_in adc_bridge in_low={enable_low} in_high={enable_high} rise_delay=1n fall_delay=1n
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* output drivers, kit cells from VDD
xdata_driver DATA data_logic VDD VSS sg13g2_buf_2
xreset_driver cmp_reset_n reset_logic VDD VSS sg13g2_buf_1

* estimated wires between blocks
xwire_va va VSS cparasitic c=8f
xwire_vsig vsig VSS cparasitic c=10f
xwire_vthr vthr VSS cparasitic c=8f
xwire_vrest vrest VSS cparasitic c=8f
xwire_cmp cmp VSS cparasitic c=5f
xwire_bgood bgood VSS cparasitic c=5f
xwire_reset cmp_reset_n VSS cparasitic c=5f
xwire_data_logic data_logic VSS cparasitic c=2f
xwire_reset_logic reset_logic VSS cparasitic c=2f
xwire_iamp iamp VSS cparasitic c=5f
xwire_idet idet VSS cparasitic c=5f
xwire_iavg iavg VSS cparasitic c=5f
xwire_icmp icmp VSS cparasitic c=5f
xwire_vcm vcm VSS cparasitic c=5f
xwire_clk CLK VSS cparasitic c=20f
xwire_en EN VSS cparasitic c=10f

.ends arbwake

.include ../build/netlist/arbwake_blanking.xspice

* arbwake: 125 kHz wake-up receiver, level above the leaf cells

.subckt arbwake VDD VSS LFIN CLK EN TOFF DATA

* bias
xreference VDD VSS EN iamp idet iavg icmp vcm bgood arbwake_reference

* signal path
xamplifier VDD VSS iamp vcm LFIN va arbwake_amplifier
xdetector VDD VSS idet vcm va vsig arbwake_detector
xaverager VDD VSS iavg vsig vthr arbwake_averager
xcomparator VDD VSS icmp CLK cmp_reset_n vsig vthr TOFF cmp arbwake_comparator

* blanking
xblanking CLK EN bgood cmp DATA cmp_reset_n VDD VSS arbwake_blanking

* estimated wires between blocks
xwire_va va VSS cparasitic c=8f
xwire_vsig vsig VSS cparasitic c=10f
xwire_vthr vthr VSS cparasitic c=8f
xwire_cmp cmp VSS cparasitic c=5f
xwire_bgood bgood VSS cparasitic c=5f
xwire_reset cmp_reset_n VSS cparasitic c=5f
xwire_iamp iamp VSS cparasitic c=5f
xwire_idet idet VSS cparasitic c=5f
xwire_iavg iavg VSS cparasitic c=5f
xwire_icmp icmp VSS cparasitic c=5f
xwire_vcm vcm VSS cparasitic c=5f

.ends arbwake

.include ../build/netlist/arbwake_blanking.spice

# Amplifier: headroom of the output-side replica

The gate of M23 is gate_out, one replica VGS (M21) above VA, fed by M19 from VDD. M19 needs about 0.07 V, so gate_out reaches VDD when VA rises by VDD - 0.07 V - VGS - VCM.

The first sizing used units of w=0.15u l=4u with 1 nA each. At slow_cold (1.08 V, VCM 0.64 V) the replica VGS was 0.32 V, which left about 70 mV of swing above VCM. On the upper half-cycle M23 lost its gate drive, so a 10 mV carrier raised the mean of VA by 10 mV. From enable, VA came down from the upper rail through M22 at only 0.35 nA and took 457 us to settle within 5 mV, against 500 us in the budget.

The unit is now w=1u l=2u and the replica current is doubled (M5 is a full unit), which gives about six times less current per square. The replica VGS at slow_cold is 0.27 V. In the scratch transients with the reference, VA settles within 5 mV in 98 us at typical, 182 us at slow_cold and 58 us at fast_hot, and the mean shift at 10 mV is +2.4 mV at slow_cold. With VCM forced to 0.70 V at slow_cold, the shift is +6.8 mV (it was +19.5 mV with the old units).

The density cannot be lowered much further. gate_out must follow VA at the carrier, and its pole is the unit current over n UT times the unit's gate capacitance, which scales as the density over the square of the length. With the present units gate_out follows VA within 3 dB up to 3.9 MHz at typical and 3.0 MHz at slow_cold (amplifier_loop deck with VA forced).

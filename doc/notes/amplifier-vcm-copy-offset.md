# Amplifier: offset of the VCM copy

The sum-side half of the feedback resistor (M22) takes its gate from the replica M20, whose source sits on vcm_copy, the output of the follower M12 to M15. Any offset of vcm_copy against VCM makes M22 stronger or weaker than its mirror image M23, and the resistor then rectifies the carrier.

The drain of M12 first sat on the diode M14, about 0.17 V above vcm_copy. In weak inversion these devices show about 0.8 /V of output conductance even at l=4u, so sizing M13 wider for the replica current did not hold the offset over the corners. With M13 20% wider than M12 (and no M17), a 10 mV carrier lowered the mean of VA by 7.3 mV at typical and 10.5 mV at fast_hot. With equal sizes and M17 in place, vcm_copy still sat 5.3 mV above VCM at typical and 11.8 mV above at fast_hot, and l=10u only brought typical down to 4.2 mV.

The cascode M16, with its gate on gate_sum, now holds the drain of M12 at vcm_copy. Together with M17, which adds the replica current on the M12 side, M12 and M13 carry equal currents at equal drain voltages. M16 runs out of headroom at slow_cold and enters triode, which is harmless because the drain of M12 then sits near vcm_copy anyway.

| Corner | vcm_copy minus VCM | Mean shift of VA, 10 mV carrier |
|---|---|---|
| typical | -0.5 mV | +1.2 mV |
| slow_cold | -0.8 mV | +2.4 mV |
| fast_hot | 0.0 mV | +1.4 mV |

The offsets are from the amplifier_loop deck with the reference netlist of the time (VCM 0.65 V at typical). The shifts are from scratch transients with the same reference, without mismatch.

# Averager: gate bootstrap of the triode

The triode's gate follows the smooth maximum of VSIG and VTHR, shifted up by the VGS of the replica. Two matched followers (M7 on VSIG, M8 on VTHR) share one source node, which sits at the average of the two inputs when they are close and at the higher one, less one follower VGS, when they are far apart. M9 adds one follower VGS back, and the replica stack (M11 to M18) adds its own VGS above that.

Two earlier versions failed:

| Gate reference | Failure | Typical figures |
|---|---|---|
| fixed, from a follower on VCM | the channel moves against a fixed gate, so the time constant depends on the sign of the step | +30 mV step 152 us, -30 mV step 113 us |
| middle node of the triode | in moderate and weak inversion the middle node stays near the lower terminal for large steps, which starves the gate | from enable, VTHR took 1.19 ms to settle with a 221 us time constant |

The smooth maximum keeps the small-signal symmetry of the middle-node reference, so the two 30 mV steps agree within 3% at every corner. For large differences it raises the gate with the higher terminal, so the conductance grows instead of saturating at the replica current. With the same replica bias, the settling from enable fell to 867 us with a 228 us time constant.

The p-well of the triode and the replica (D2) is tied to the middle node of the triode, so the body effect is symmetric as well.

# Averager: gate leakage of the triode

The triode's gate sits 0.15 to 0.32 V above its channel, and the PSP models of the kit carry gate tunnelling at that bias. The current enters the channel along its whole length and can only leave through VSIG, because nothing else draws DC current from VTHR. VTHR therefore sits above VSIG by the leakage times half the triode resistance.

The first sizing, one device of w=0.15u l=200u biased by a replica at 4 nA, leaked as follows (source, drain and bulk at 0 V, gate at the replica's VGS):

| Corner | VGS | Leakage | Resistance | Offset, I·R/2 |
|---|---|---|---|---|
| typical | 0.31 V | 97 pA | 21 MOhm | 1.0 mV |
| slow_cold | 0.39 V | 29 pA | 29 MOhm | 0.4 mV |
| fast_hot | 0.23 V | 287 pA | 11 MOhm | 1.6 mV |

The resistance at a given replica current hardly depends on the channel length in this range, while the gate area and VGS grow with it. The triode is therefore two segments of w=0.15u l=50u (100 um in all), at the short end of the allowed range. A trial with two 100 um segments gave 1.17 mV at typical. The present cell gives 0.28 mV at typical, 0.12 mV at slow_cold and 0.73 mV at fast_hot, where the two segments of the triode leak 60 pA in all.

The offset is always positive (VTHR above VSIG) and grows with temperature. It adds to the threshold offset that TOFF sets. A sink matched to half the leakage (a gate on VTHR over a channel one replica VGS below it) would cancel it, but is not built.

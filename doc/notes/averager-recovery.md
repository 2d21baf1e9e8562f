# Averager: recovery after a strong burst

After 1 ms of VSIG 0.35 V above rest, VTHR returns to within 5 mV of rest in about 3.6 time constants. This misses the 0.5 ms aim at every corner:

| Corner | Time constant | Recovery | Recovery in time constants |
|---|---|---|---|
| typical | 246 us | 887 us | 3.6 |
| slow_cold | 294 us | 988 us | 3.4 |
| fast_hot | 194 us | 761 us | 3.9 |

A linear 25 MOhm and 10 pF in the same testbench recovers in 1080 us, because falling from 0.35 V to 5 mV takes ln(70), or 4.2, time constants. Reaching 5 mV within 0.5 ms at 0.25 ms leaves two time constants, which a linear element spends on the last 37 mV alone. The fall from 0.35 V down to 37 mV would then have to take almost no time, so the conductance would have to climb steeply just above 37 mV. That is the size of the 34 mV step that a 10 mV carrier makes, where the averager must stay linear. A diode clamp cannot provide such a knee over the corners (see averager-clamp.md).

The burst does not stop the comparator from deciding a strong carrier, because VTHR stays between the rest level and the peak of VSIG throughout. Only a weak packet that starts within about 1 ms of a strong one is affected.

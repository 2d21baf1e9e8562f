# Averager: recovery after a strong burst

averager_step ends with 1 ms of va at the upper rail, rung up and down with the coil's 51 us, which the detector turns into a vsig burst of 0.48 to 0.75 V above rest. vsig drops below vthr within about 10 us of the end of the burst at every corner, since vthr lags far behind the detector's release. VTHR then returns to within 5 mV of rest in 4.4 to 5.0 time constants. This misses the 0.5 ms aim at every corner:

| Corner | Burst | Time constant | Recovery | Recovery in time constants |
|---|---|---|---|---|
| typical | 611 mV | 243 us | 1122 us | 4.6 |
| slow_cold | 483 mV | 285 us | 1260 us | 4.4 |
| fast_hot | 745 mV | 195 us | 973 us | 5.0 |

The figures are from signoff sim on the schematic. A linear element takes ln(120), or 4.8, time constants to fall from 0.6 V to 5 mV. Reaching 5 mV within 0.5 ms at 0.25 ms leaves two time constants, which a linear element spends on the last 37 mV alone. The fall from the top of the burst down to 37 mV would then have to take almost no time, so the conductance would have to climb steeply just above 37 mV. That is the size of the 34 mV step that a 10 mV carrier makes, where the averager must stay linear. A diode clamp cannot provide such a knee over the corners (see averager-clamp.md).

The burst does not stop the comparator from deciding a strong carrier, because VTHR stays between the rest level and the peak of VSIG throughout. Only a weak packet that starts within about 1 ms of a strong one is affected.

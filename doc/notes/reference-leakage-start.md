# Reference: start-up by leakage

The beta-multiplier core does not rest reliably in its zero-current state at typical and fast_hot. M2 is eight times wider than M1, so its subthreshold leakage is eight times larger, and the loop gain at leakage levels is above one. Once EN releases the disable switches, leakage alone pulls pbias down and the core starts.

The planted fault tests/faults/reference_no_startup.patch disconnects the start-up device (M7) from nbias. With it applied, reference_startup gave these results:

| Corner | settle_us | Row |
|---|---|---|
| typical | 100.5 us | missed |
| fast_hot | 9.0 us | met |
| slow_cold | 290 us, the core stays off for the whole run | missed |

These are from the reference with its 1 pF pbias capacitor. Before it, leakage started the core in 18.6 us at typical and 2.4 us at fast_hot.

At slow_cold the leakage is too small to start the core within the 300 us run. The fault is caught at slow_cold, and at typical only by half a microsecond. The start-up branch must not be judged by the typical corner, and the leakage start must not be relied on, because it slows sharply as the die cools.

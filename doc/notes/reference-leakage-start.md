# Reference: start-up by leakage

The beta-multiplier core does not rest reliably in its zero-current state at typical and fast_hot. M2 is eight times wider than M1, so its subthreshold leakage is eight times larger, and the loop gain at leakage levels is above one. Once EN releases the disable switches, leakage alone pulls pbias down and the core starts.

The planted fault tests/faults/reference_no_startup.patch disconnects the start-up device (M7) from nbias. With it applied, reference_startup gave these results:

| Corner | settle_us | Row |
|---|---|---|
| typical | 18.6 | met |
| fast_hot | 2.4 | met |
| slow_cold | not printed, the core stays off | missed |

At slow_cold the leakage is too small to start the core within the 300 us run. The fault is therefore caught at slow_cold only. The start-up branch must not be judged by the typical corner, and the leakage start must not be relied on, because it slows sharply as the die cools.

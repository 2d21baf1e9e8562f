# Averager: time constant behind the detector

averager_step drives vsig from the detector cell, with va fed from a source through 10 kOhm and vthr loaded by the comparator's equivalent input (C1 in series with the first inverter, then estimated at 0.8 GOhm at 32.768 kHz). The bench is now loaded by the extracted comparator with its CLK instead, which draws 3.3 to 4.6 fC a period from vthr, about 0.2 to 0.28 GOhm (design review E6). The earlier bench drove vsig through a linear 1 MOhm stand-in, which left out the detector's output resistance and its slew-limited fall.

va moves in dc, not in carrier amplitude, so the run can take 5 us steps and stays within a few CPU-seconds. The detector follows a dc level of va as it follows the peaks of a clipped carrier, through the same pair, tail and release current. A 20 mV step of va gives a vsig step of about 11 mV for the time constant, and a burst to the upper rail, rung up and down with the coil's 51 us, stands for a 100 mV carrier.

## Time constant

Behind the detector, the time constant came out about 6% longer than with the stand-in (261 us at typical and 306 us at slow_cold, against 246 us and 294 us), because R1 and the pair's 1/gm (about 2.7 MOhm at typical) sit in series with the 25 MOhm triode. M6 was shortened from 19 um to 18 um, which raises the replica current by about 5% and brings the time constant back to the middle of the 175 to 325 us range.

| Corner | tau_us | tau_down_us | offset_mv | settle_us | burst_mv | return_us | recover_us |
|---|---|---|---|---|---|---|---|
| typical | 243 | 243 | 0.28 | 887 | 611 | 6 | 1122 |
| slow_cold | 285 | 284 | 0.13 | 973 | 483 | 10 | 1260 |
| fast_hot | 195 | 195 | 0.75 | 734 | 745 | 4 | 973 |

The figures are from signoff sim on the schematic. tau_down_us is taken on the step back down and shows that the step is symmetric. return_us is the time from the end of the burst until vsig stays below vthr, and recover_us the time until vthr is back within 5 mV of its rest (see averager-recovery.md). The offset is taken 3 ms after enable, where the residue of the start-up is below 0.01 mV at every corner.

At the corner crossings (fast process hot at 1.08 V, slow process cold at 1.32 V, sf, fs, and slow_cold and fast_hot with the opposite passives) the time constant stayed between 205 and 264 us.

# Averager: time constant held in a narrow band over corners

## Symptom

With the weighted threshold (rest + k (vthr - rest)), the replay of chain runs at 10 mV slow_cold
fails at most CLK phases once the averager's time constant exceeds about 225 us, while fast_hot
must stay at 175 us or more for the averager_time_constant row. The cell gave 232, 272 and 187 us
at typical, slow_cold and fast_hot (averager_step with a 250 MOhm stand-in for the comparator's
input, schematic), a spread of 1.45 between slow_cold and fast_hot.

## Cause

The triode's gate comes from a replica that carries the current of M6. At that current the replica
and the triode sit in weak inversion, where the triode's conductance follows the reference's
current over thermal voltage. The reference current moves by 1.9 times between slow_cold and
fast_hot (rppd and temperature), which the thermal voltage only partly cancels.

## Fix

M6 at 1.75 um instead of 1 um raises the replica current and moves the replica towards moderate
inversion, where the conductance depends less on the current. C1 grows from 10 pF to 19 pF
(113 um square) to bring the time constant back near 200 us.

| M6 width, C1 | typical | slow_cold | fast_hot | offset at fast_hot |
|---|---|---|---|---|
| 1 um, 10 pF (before) | 232 us | 272 us | 187 us | 0.71 mV |
| 1.5 um, 10 pF | 147 us | 164 us | 129 us | 1.04 mV |
| 2 um, 10 pF | 78 us | 91 us | 83 us | 2.57 mV |
| 1.75 um, 19 pF (kept) | 206 us | 182 us | 199 us | 1.38 mV |

Figures from averager_step with the 250 MOhm stand-in (signoff sim, schematic). With the drawn
comparator itself as the load, clocked over both steps, typical gave 207.7 us (signoff sim of
averager_step, extracted comparator). The averager's own offset (vthr above vsig at rest) grows
with the replica current, to 1.38 mV at fast_hot. It raises the weighted threshold by k times
that, an upward error that costs sensitivity only. Twice the current was not kept because its
offset reached 2.6 mV.

## Behind the faster detector

With the detector's tail at 105 nA (threshold-replay-grid.md), the same cell read 172, 135 and 174 us at typical, slow_cold and fast_hot (averager_step with the drawn comparator as its load, signoff sim of commit f934e1f), below the row at every corner. The 21 nA tail had slewed vsig's step slowly enough to add to the time that vthr took, most at slow_cold, so the earlier figures overstated the averager's own time constant. In moderate inversion the triode's conductance follows the mobility, which is highest at -40 C, so slow_cold had become the fastest corner.

| M6 width, C1 | typical | slow_cold | fast_hot |
|---|---|---|---|
| 1.75 um, 19 pF | 172 us | 135 us | 174 us |
| 1.75 um, 23.4 pF (125 um) | 211 us | 164 us | 212 us |
| 1.75 um, 26.1 pF (132 um) | 232 us | 180 us | 235 us |
| 1.5 um, 19 pF | 240 us | 256 us | 212 us |
| 1.6 um, 19 pF (kept) | 213 us | 216 us | 196 us |

M6 at 1.6 um puts the replica between the two regimes, so slow_cold and fast_hot come out nearly equal and all three corners sit in the lower part of the row's band, which the weighted threshold needs at slow_cold. Runs with a larger C1 alone keep slow_cold the fastest corner and push typical and fast_hot up to where the replay fails (threshold-replay-grid.md). Three of these runs stopped in ngspice with a timestep too small on the detector's isolbox diode (1.75 um and 26.1 pF at fast_hot, 1.5 um and 19 pF at slow_cold, and the kept cell at slow_cold, at 3.24 ms, 0.9 us into phase 2, just after the 20 mV step) and were run again with abstol at 1e-14. The bench now runs at 1e-14, which gave the same time constants as 1e-13 to 0.03 us at typical and fast_hot.

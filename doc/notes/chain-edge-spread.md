# Chain: DATA edges stray beyond one CLK period

## Symptom

Judged edge by edge, the chain scores errors at 10 mV at typical and slow_cold and at 100 mV at slow_cold and fast_hot, while the decoded byte is right in every run. Each error pair is one edge that lands outside one CLK period (30.5 us) of its sent boundary plus the median delay of its direction, counted once as missing and once as extra.

| Run (signoff sim, schematic, the circuit of commit 666908f, abstol 1e-12) | errors | rising, falling delay | edges outside the window |
|---|---|---|---|
| typical, 5 mV | 0 | 105.4, 77.8 us | none |
| typical, 10 mV | 4 | 80.8, 77.8 us | the first fall (+39.3 us), the rise at 2.875 ms (+33.0 us) |
| slow_cold, 10 mV | 4 | 93.1, 108.3 us | the first rise (-34.1 us) and one later edge |
| slow_cold, 100 mV | 2 | 74.9, 77.8 us | the first rise |
| fast_hot, 100 mV | 2 | 74.9, 77.8 us | the first rise |
| typical, 3 mV (stretch) | 12 | 132.4, 53.2 us | 11 missing, 1 extra |

## Cause

DATA changes only on CLK rising edges, so each edge carries up to one period of quantisation, and of the two periods that the window spans only about one is left for changes in the analog delay. The analog delay is the time that vsig takes to cross vthr after a boundary. At 10 mV typical it runs from 25.5 us (the first rise) and 54.9 to 77.6 us (the other rises), and from 41.7 to 57.9 us for the falls, with 71.7 us for the first fall. Two effects set that spread, and both come from the averaged threshold.

- vthr rests at the idle level of vsig until the first carrier chip has come, so the first rise crosses it early and the first fall crosses it late.
- vthr follows the run lengths of the Manchester pattern. At 10 mV typical vsig swings by about 20 mV and vthr moves from 6.8 to 17.3 mV above its rest inside the byte, so a rise after a double carrier chip comes late.

vsig itself is not the cause. Applied to the same vsig, a threshold fixed at its mean over the byte gives no error at any of 16 CLK phases at 3, 5 and 10 mV typical and at 100 mV, and none at 11 of the 16 phases at 10 mV slow_cold.

## Replay

model/threshold_replay.py takes a chain run's vsig and applies other thresholds to it, since the averager loads vsig only through a gate. Each threshold is sampled on the CLK falling edges of 16 phases, with the comparator's nominal offset (0.55 mV at TOFF = 0.1 V), passed to DATA on the next rising edge, and judged by the chain's decoder. Applied to the run's own vthr it gives the transistor-level error count at the bench's phase at slow_cold 10 mV (4), and 2 against 4 at typical 10 mV, where two transistor-level decisions lay within the offset's bisection step.

Failing phases of 16 (replay of the runs above):

| Threshold | 3 mV typ | 5 mV typ | 10 mV typ | 10 mV slow_cold | 100 mV slow_cold | 100 mV fast_hot |
|---|---|---|---|---|---|---|
| the run's own vthr (averager, about 243 us at typical) | 16 | 10 | 11 | 15 | 6 | 7 |
| first-order average, 150 us | 11 | 12 | 13 | 12 | 8 | 10 |
| first-order average, 325 us | 15 | 16 | 15 | 16 | 16 | 16 |
| fixed at the mean of vsig | 0 | 0 | 0 | 5 | 0 | 0 |
| fixed at the mean, resting over the first chip | 15 | 15 | 16 | 16 | 12 | 14 |
| rest plus 0.45 of the average above rest, 150 us | 0 | 0 | 0 | 0 | 16 | 16 |
| 0.4 of a 243 us average plus 0.6 of a 10 ms one | 2 | 6 | 10 | 16 | 16 | 16 |

The row that rests over the first chip is the decisive one. Any threshold made from the received signal rests at the first chip, and with a threshold that is ideal from the second chip on, the first rise alone still falls outside the window at 12 to 16 of the 16 phases. The median rising delay comes from rises that meet vthr halfway up the square-law ring-up, 55 to 65 us in, while the first rise meets it about 25 us in. A proportional threshold, which sits lower in the ring-up, brings the two together and passes every phase from 3 to 10 mV, but it needs a rest level that the signal does not move, and at 100 mV, where the ring-down of the coil leaves vsig far above rest through a single off chip, it fails every phase. A second, slow average as the rest level drifts up within the packet and fails as well.

The script printed two more proportional rows on these runs, with 175 and 243 us, which the table above left out. The review of this work replayed them on the extracted-core runs (design review E1): with 175 us they fail 0, 1, 1 and 1 of 16 phases at 3, 5 and 10 mV typical and 10 mV slow_cold, and with 243 us 2, 2, 4 and 10.

## State

The conclusion above, that the rows were out of reach, did not hold: no circuit had been tried on the cause. The comparator now decides against rest + 0.7 (vthr - rest), with the rest level from a replica of the detector's idle output, and errors_5mv, errors_10mv and errors_100mv are met on the extracted core (threshold-replay-grid.md, design review E1).

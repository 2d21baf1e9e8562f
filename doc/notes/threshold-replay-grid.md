# Threshold replay over the weight and the averager's time constant

## Method

model/threshold_replay.py --grid applies the comparator's threshold rest + k (average - rest) to a chain run's own vsig, with the average a first-order one of time constant tau, and counts the CLK phases of 16 that fail. A phase fails on any bit error or on a DATA pulse narrower than half a chip (62.5 us). The offset is the drawn core's nominal 0.71 mV (comparator_offset --samples 0, typical), and the rest level is taken from vsig at idle, then moved by -0.75, 0 and +0.75 mV, three sigma of rest_offset, with the worst count kept. vsig does not depend on the threshold, so a run of any weight serves.

The runs are signoff sim chain runs with the extracted comparator: 5 and 10 mV and 3 and 30 mV on commit d62f58c (k = 0.7), 100 mV on commit f934e1f (k = 0.6). `python3 model/threshold_replay.py --grid --offset 0.71 --rest-error 0 RUN` and `--rest-error 0.75` printed the grids (k from 0.4 to 0.8, tau from 125 to 325 us). Each cell below is the count with the rest level nominal, then the worst with the rest error, and * marks the bench's own phase failing. 5 mV at slow_cold and fast_hot, 20 and 50 mV, and 30 mV at fast_hot were not run for this note.

3 mV typical

| k | 150 us | 175 us | 200 us | 225 us | 250 us | 275 us |
|---|---|---|---|---|---|---|
| 0.5 | 14* / 16* | 14* / 16* | 14* / 16* | 14* / 16* | 14* / 16* | 14* / 16* |
| 0.6 | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* |
| 0.7 | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* |
| 0.8 | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* |

5 mV typical

| k | 150 us | 175 us | 200 us | 225 us | 250 us | 275 us |
|---|---|---|---|---|---|---|
| 0.5 | 1 / 2 | 1 / 3 | 1 / 3 | 2 / 3 | 4 / 4 | 5 / 5 |
| 0.6 | 1 / 3 | 2 / 3 | 3 / 3 | 3 / 4 | 4 / 4 | 4 / 4 |
| 0.7 | 3 / 4 | 4 / 4 | 4 / 6 | 4 / 6 | 5 / 8* | 5 / 9* |
| 0.8 | 5 / 7* | 5 / 8* | 6 / 7* | 8 / 8* | 8 / 8* | 9* / 9* |

10 mV typical

| k | 150 us | 175 us | 200 us | 225 us | 250 us | 275 us |
|---|---|---|---|---|---|---|
| 0.5 | 0 / 1 | 0 / 4 | 2 / 6* | 5* / 8* | 6* / 9* | 8* / 11* |
| 0.6 | 2 / 2 | 2 / 2 | 2 / 2 | 1 / 3 | 1 / 4 | 3 / 8* |
| 0.7 | 1 / 1 | 1 / 1 | 2 / 2 | 5 / 5 | 6 / 7 | 7 / 7 |
| 0.8 | 2 / 2 | 5 / 6 | 6 / 6 | 6 / 6 | 6 / 6 | 8 / 8 |

10 mV slow_cold

| k | 150 us | 175 us | 200 us | 225 us | 250 us | 275 us |
|---|---|---|---|---|---|---|
| 0.5 | 1 / 7* | 4* / 8* | 5* / 8* | 5* / 10* | 8* / 13* | 8* / 14* |
| 0.6 | 1 / 2 | 0 / 4 | 2 / 7* | 5* / 6* | 5* / 7* | 7* / 9* |
| 0.7 | 2 / 2 | 3 / 4 | 3 / 6 | 4 / 6 | 5 / 9 | 9* / 10* |
| 0.8 | 3 / 3 | 4 / 5 | 7 / 7 | 9 / 9 | 9 / 11 | 10 / 10 |

10 mV fast_hot

| k | 150 us | 175 us | 200 us | 225 us | 250 us | 275 us |
|---|---|---|---|---|---|---|
| 0.5 | 0 / 2 | 0 / 2 | 1 / 3 | 3 / 5 | 5 / 6* | 5 / 6* |
| 0.6 | 1 / 4 | 1 / 4 | 2 / 5 | 4 / 6 | 4 / 8 | 5 / 9 |
| 0.7 | 1 / 3 | 3 / 4 | 3 / 4 | 3 / 4 | 5 / 5 | 6 / 7 |
| 0.8 | 3 / 3 | 4 / 4 | 4 / 4 | 4 / 5 | 6 / 7 | 7 / 8 |

30 mV slow_cold

| k | 150 us | 175 us | 200 us | 225 us | 250 us | 275 us |
|---|---|---|---|---|---|---|
| 0.5 | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* |
| 0.6 | 11* / 13* | 15* / 15* | 15* / 16* | 16* / 16* | 16* / 16* | 16* / 16* |
| 0.7 | 5* / 5* | 5* / 5* | 5* / 5* | 9* / 9* | 10* / 10* | 12* / 13* |
| 0.8 | 5* / 5* | 7* / 7* | 8* / 8* | 7* / 7* | 7* / 7* | 8* / 8* |

100 mV slow_cold

| k | 150 us | 175 us | 200 us | 225 us | 250 us | 275 us |
|---|---|---|---|---|---|---|
| 0.5 | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* |
| 0.6 | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* |
| 0.7 | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* |
| 0.8 | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* |

100 mV fast_hot

| k | 150 us | 175 us | 200 us | 225 us | 250 us | 275 us |
|---|---|---|---|---|---|---|
| 0.5 | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* |
| 0.6 | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* |
| 0.7 | 14* / 15* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* | 16* / 16* |
| 0.8 | 6 / 6 | 8* / 8* | 11* / 11* | 12* / 12* | 13* / 13* | 15* / 15* |

## Point chosen

k = 0.7 (seven of C1's ten units on VTHR) with the averager at 196 to 216 us (averager_step: 213, 216 and 196 us at typical, slow_cold and fast_hot).

- 10 mV at slow_cold limits the choice. The detector discharges slowest there, so a low threshold ends each carrier chip late. With k = 0.6 the bench's phase fails from 225 us with the rest level nominal, and from 200 us with the rest error. k = 0.7 holds it to 250 us.
- The averager's row needs 175 us or more at every corner, so the time constant cannot move down to where k = 0.6 is safe at slow_cold.
- At 30 mV slow_cold k = 0.7 fails 5 of 16 phases where k = 0.6 fails 15, and the transistor run at the bench's phase gave 2 errors (one edge outside its window).
- k = 0.8 fails the bench's phase at 5 mV typical with the rest error, since it brings back the averaged threshold's rest over the first chip.
- The one-sided rule holds with room: (1 - 0.7) times a downward rest error of 0.8 mV is 0.24 mV, below TOFF's share of 0.52 mV.

The chain then gave no error at 5 mV typical and at 10 mV at every corner (signoff sim, commit d62f58c), with the narrowest pulse at 91.5 us or more.

## Limits of the replay

At 100 mV the replay fails every phase at every k up to 0.7, yet the chain itself gave no error at fast_hot and 2 at slow_cold. The averager's gate follows the larger of vsig and vthr, so it is not first order over a swing of several hundred millivolts, and only transistor runs judge strong carriers. At 3 mV every threshold fails, since the step is below the offset and the ripple together.

## Cost of the faster detector

The detector's tail went from 21 to 105 nA so that vsig falls with a chip's end at 10 mV. With five times the current on the same 10 pF, the carrier ripple at vsig at 5 mV typical grew from 0.29 to 1.08 mV and the step fell from 9.22 to 7.92 mV (detector_step, commit 8efc4bc against commit d62f58c, signoff sim). The ripple is in the vsig that the replay uses, so the counts above include it, and the chain at 5 mV typical still gave no error.

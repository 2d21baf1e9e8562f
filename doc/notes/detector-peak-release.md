# Detector release keyed to the carrier peaks

When a carrier stops, vdet must follow the coil's ring-down (51 us envelope time constant) down to rest + k (vthr - rest), with k from 0.4 to 0.5. The pair only pulls vdet up, so the fall is the tail's and the release's current into Cs and the second pole. The release now acts only while the carrier's peaks have stopped reaching vdet, so it costs nothing on a steady carrier and nothing at rest.

| Device | Size | Role |
|---|---|---|
| M13 | one 2 um by 8 um finger of the VA side, drain on sense | carries an eighth of the VA side's current, pulses at every carrier peak |
| M14 | sg13_lv_pmos, 0.5 um by 4 um, diode | takes M13's current |
| M15 | sg13_lv_pmos, eight fingers of 2 um by 4 um | 32 times M14, so hold sees twice M16's current at rest |
| M16 | one diode finger, 21 nA | discharges hold |
| C9 | cap_cmim 0.4 pF | hold falls to the inverter's threshold about 13 us after the last peak |
| M17, M18 | 0.5 um by 4 um inverter | turns hold into release |
| M7 | 0.5 um by 64 um | the switch, long so that it leaks little at rest |
| M9 | ten diode fingers, 210 nA | release current |

At rest M13 carries I_t/16 and M15 offers twice M16's current, so hold sits at VDD. On a carrier M3 carries more than half the tail on average, and each peak recharges hold before the next. When the peaks stop, hold falls at 21 nA on 0.4 pF, the inverter turns M7 on, and vdet falls at up to 23 mV/us on Cs until the peaks reach it again. The release thus follows the envelope in steps of about one carrier period. It also engages on a weak carrier's ring-down once vdet sits more than about nUT ln 2 above the ringing carrier's own level.

The knee replica (M5, M6, D2) and the steering pair of the first release (M7, M8) are gone.

## Why not a release that grows with vdet

A pull-down that depends on vdet alone must stay below about 2.5% of the tail at the 10 mV step (41 mV above rest at slow_cold) and below about 0.7% at the 5 mV step, to lose at most 2% of either. With the weak-inversion slope of one device it then reaches only a few nanoamperes 100 mV above rest. Following the envelope of a 20 or 30 mV carrier on 20 pF takes 30 to 120 nA from 30 to 220 mV above rest. The knee release gave none of the off chips at 30 mV slow_cold a fall below either threshold.

## Results

Figures from detector_step (signoff sim, schematic). The fall times run from the carrier's stop of each single off chip until vsig first falls below rest + k (vthr - rest), searched over that chip and the carrier chip after it. Before the change the cell had no replica, so rest is then vsig's own idle level from the bench (a constant); after it, rest is VREST. A missed chip never fell below within 250 us, and the worst of the others is given.

| Corner | Cell | step_5mv | step_10mv | ripple_5mv | 100 mV, k = 0.4 | 100 mV, k = 0.5 | 30 mV, k = 0.4 | 30 mV, k = 0.5 |
|---|---|---|---|---|---|---|---|---|
| typical | before | 9.221 mV | 34.11 mV | 0.287 mV | 4 of 4 missed | 119.9 us | 2 of 4 missed, 133.2 us | 138.3 us |
| typical | after | 9.051 mV | 33.63 mV | 0.282 mV | 127.9 us | 114.5 us | 75.2 us | 72.8 us |
| slow_cold | before | 11.737 mV | 41.45 mV | 0.196 mV | 4 of 4 missed | 1 of 4 missed, 122.3 us | 4 of 4 missed | 4 of 4 missed |
| slow_cold | after | 11.495 mV | 41.09 mV | 0.203 mV | 124.5 us | 118.9 us | 87.3 us | 84.7 us |
| fast_hot | before | 7.610 mV | 28.96 mV | 0.437 mV | 1 of 4 missed, 125.8 us | 108.7 us | 116.7 us | 107.1 us |
| fast_hot | after | 7.467 mV | 28.50 mV | 0.416 mV | 104.6 us | 98.3 us | 77.6 us | 67.9 us |

Every single off chip now falls below both thresholds at both amplitudes and every corner. At 30 mV the fall comes 53 to 87 us after the carrier's stop. At 100 mV the worst chip still takes 98 to 128 us, close to the whole chip, because the coil's envelope is still about 0.2 V at va 80 us after the carrier's stop, and vsig cannot fall below the threshold before the envelope does. The individual 100 mV chips spread widely (89 to 128 us at typical for k = 0.4), since the release acts in steps of a carrier period against a threshold that vthr moves.

The 5 mV step lost 1.8% at typical, 2.1% at slow_cold and 1.9% at fast_hot, and the 10 mV step 0.9% to 1.6%. The likely causes are the rest replica's 4 MOhm on VA, which the bench drives through 10 kOhm, and the sense finger, whose drain sits a PMOS VGS below VDD.

## Open

- At slow_cold the first preamble off chip crosses vthr 32.7 us later than the others (first_off_late_us, 9.9 us before). The chain has not been run with this cell, so the effect on errors_10mv and errors_100mv is not known.
- The 5 mV step at slow_cold lost 2.1%, just over 2%. A lighter R2 gave back 0.2% but moved the rest offset at fast_hot out of its row (detector-rest-replica.md).
- Mismatch of the release devices was not simulated. At rest hold is held by a factor of two in current, which covers a large spread.
- A faster hold (0.25 pF) with twice the release current made the slow_cold falls worse (3 of 4 chips missed at 100 mV for k = 0.4, scratch run), because vthr then sits lower, and was not kept.

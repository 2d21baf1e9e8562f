# Detector release on a strong carrier

The pair pulls vdet up hard near every carrier peak, while only the tail pulls it down. At 100 mV the amplifier clips at the rails and vsig rose by about 0.5 V at slow_cold. When the carrier stopped, the tail alone (about 15 nA at slow_cold) discharged Cs and the 10 pF of the second pole, so vdet fell at under 1 mV/us while the coil's ring-down moves the peak of va at 10 to 16 mV/us. The single off chips of a packet then kept vsig below vthr for only part of a clock period, and whether a CLK edge fell inside that window decided the chip.

## Release pair

A release pair discharges vdet once it is well above its rest level:

| Device | Size | Role |
|---|---|---|
| M5 | 16 fingers of 4 um by 2 um, own isolated well, bulk on the source | replica of the pair on one tail at one eighth of its current density, so its source (knee) sits nUT ln 8 above the rest of vdet, about 64 mV at typical |
| M6 | one tail finger | 21 nA for M5 |
| M7 | one finger of 0.5 um by 2 um, gate and drain on vdet | the pull-down |
| M8 | 96 fingers of 0.5 um by 2 um, gate on the knee, drain on VDD | takes the release current while vdet is below the knee |
| M9 | ten tail fingers | 210 nA release current at typical |

At rest M7 carries about 0.3 nA. When vdet passes the knee by a few nUT, M7 takes the whole of the M9 current, so vdet falls at up to (210 nA + 21 nA) / 20 pF, about 11 mV/us at typical. The pull-down is bounded by M9, so it never holds vdet down against the pair on a weak carrier and adds no carrier ripple. Because the knee comes from a replica of the pair, it follows the rest level of vdet over process and temperature. The cell draws about 230 nA more than before.

A first version used a flipped follower to hold the common source of M7 and a reference device, which gives a pull-down without an upper bound. Its common source sits one small VGS below the rest of vdet, and at fast_hot a long-channel device needs only about 0.06 V at a few nanoamperes. The feedback device's gate then could not rise far enough above that node, the reference device fell into triode, and the pull-down ran at rest (vdet 70 mV below its replica). That version was dropped.

## Results

Figures from detector_step (signoff sim, schematic), with the times below vthr as its post script measures them, by interpolated crossings. The 100 mV chips are the preamble and the bits 0 and 1, on a clipped carrier with the coil's 51 us envelope. strong_below_us is the shortest time below vthr over the single off chips, each judged with the carrier chip after it. The fall rates are the steepest over one carrier period.

| Corner | step_5mv | step_10mv | ripple_5mv | strong_below_us | vsig fall | envelope fall | vsig maximum |
|---|---|---|---|---|---|---|---|
| typical | 9.22 mV | 34.1 mV | 0.287 mV | 111 us | 7.4 mV/us | 13.2 mV/us | 0.93 V |
| slow_cold | 11.74 mV | 41.4 mV | 0.196 mV | 98 us | 5.2 mV/us | 10.4 mV/us | 0.77 V |
| fast_hot | 7.61 mV | 29.0 mV | 0.437 mV | 115 us | 9.0 mV/us | 16.2 mV/us | 1.05 V |

The same bench with the first circuit gave single off chips below vthr for 0, 1, 38 and 60 us at slow_cold and 25, 66, 90 and 100 us at typical, with vsig falling at 1.1 and 2.0 mV/us. Now every single off chip stays below vthr for at least three CLK periods, from about 40 to 60 us into the chip until 30 to 45 us into the next carrier chip.

The release costs a little of the square-law step, since M7's rest current grows with the step. At typical the first circuit gave 9.33 mV and 34.7 mV (0.1 us steps), so about 1.4% and 1.7% are lost. vsig still falls at only about half the rate of the envelope's steepest fall, because the release current is bounded. The ripple is above 0.3 mV at fast_hot, as it was before the change (0.449 mV).

## Chain runs

The chain was run once at each case below (signoff sim, schematic, with the working tree's decoder, comparator and logic). The runs at 100 mV and slow_cold had 48 fingers in M8, the only difference from the final cell. The first circuit's front end was run in the same tree from a scratch netlist folder.

| Case | Front end | errors | missing, extra | Rising, falling delay | Note |
|---|---|---|---|---|---|
| 100 mV, slow_cold | release pair | 0 | 0, 0 | 66 us, 75 us | reaches its end, every edge within 20 us of its place, vsig at most 0.76 V |
| 100 mV, fast_hot | release pair | 2 | 1, 1 | 75 us, 78 us | the first preamble edge comes 46 us early, the others within 27 us |
| 100 mV, fast_hot | first circuit | 2 | 1, 1 | 93 us, 108 us | the first preamble edge comes 65 us early |
| 5 mV, typical | release pair | 8 | 1, 7 | 105 us, 75 us | three DATA pulses of 7 to 13 us off the CLK grid |
| 5 mV, typical | first circuit | 2 | 0, 2 | 105 us, 84 us | one DATA pulse of 7 us off the CLK grid |

At fast_hot the amplifier clips 0.89 V above VCM against 0.57 V at slow_cold, so vsig and, a millisecond later, vthr sit higher. The first carrier chip of a packet meets vthr still at rest and crosses it 7 us after the carrier starts, while later chips cross it 38 to 43 us in, during the ring-up. The first rising edge then misses the rising delay recovered from the preamble by more than a CLK period. Bounding the swing at about 0.55 V above VCM, where slow_cold passes, is the likely cure. A current limit of 670 nA in the pair's drain moved vsig to at most 0.92 V at fast_hot in a scratch run, but it slowed the ring-up at slow_cold and spread the crossings further there, so it was not kept. A PMOS diode in the pair's drain cost 7% of the 5 mV step and was not kept either.

At 5 mV the release pair is off. vsig minus vthr at the 102 CLK falling edges of the pattern agrees with the first circuit's within 0.2 mV, except at the first two (0.6 mV), and 24 against 22 of them lie within 1 mV. The extra edges are pulses at decisions within about 1.2 mV, the comparator's late resolution of marginal decisions, and the two runs show them at different decisions.

Mismatch of the release pair was not simulated.

## Testbench step

detector_step now runs at a 0.25 us maximum step instead of 0.1 us, to hold the longer run near 35 CPU-seconds. Against 0.1 us at typical, on a first sizing of the release pair (five tail fingers, 24 in M8), the 5 mV step moved by +0.019 mV, the 10 mV step by +0.003 mV, the ripple by -0.007 mV and the time below vthr by 0.02 us. At 0.5 us the ripple read 0.27 mV against 0.30 mV, so 0.25 us is the longest step that keeps it.

# Detector swing on a strong carrier

At 100 mV the amplifier clips at the rails, 0.89 V above VCM at fast_hot and 0.57 V at slow_cold, and the detector follows the peak of va. The chain at fast_hot then loses the first rising edge of the preamble. A limit on the swing into the pair was tried and moves the first rising edge by 12 us, which is not enough, so the cell was left as it was.

## Cause

For the first carrier chip of a packet vthr still sits at its rest level, while for later chips it has risen to between a half and three quarters of the swing of vsig. The first chip therefore crosses vthr early in the coil's ring-up, and the later ones only once the envelope reaches the amplitude that gives that fraction of the swing. At the end of the first chip the same low vthr makes vsig cross late, because vsig must fall further. The first pulse is widened at both ends.

Bounding the swing moves the rising crossings of the later chips forward, but not the falling ones. Once the carrier stops, the envelope decays exponentially from far above the limit, so vsig stays at its ceiling until the envelope falls to the limit and then follows it down. The gap between the first and the later falling crossings is then set by the coil's 51 us time constant times the logarithm of the ratio of the two threshold amplitudes, and it does not shrink with the limit. Without a limit vsig falls on the release pair's bounded ramp from a high level, which crosses both thresholds closer together. A stronger release does not help, because its current at rest is bounded by the loss of the 10 mV step and it only becomes strong some 0.2 V above the rest of vdet.

The limit cannot sit much lower either. At 100 mV the coil still rings at about 8 mV when a single off chip ends, so a threshold within the square-law range of the detector would leave the off chips above vthr for most of their length.

## Input limit

The limit drove M3's gate from va through a series resistor and held that node (va_limited) with a PMOS clamp to VSS whose gate was on VCM, so the clamp drew no current from the reference.

| Device | Size | Role |
|---|---|---|
| R2 | rppd, 0.5 um wide, six 96 um segments (about 300 kOhm) | feeds va_limited, about 1 uA into the clamp at the rails |
| M11 | sg13_lv_pmos, two fingers of 2 um by 1 um, diode, bulk on VDD | first threshold, source on va_limited |
| M10 | sg13_lv_pmos, two fingers of 2 um by 1 um, gate on VCM, drain on VSS, bulk on VDD | second threshold, referred to VCM |

With both devices va_limited peaks at VCM + 0.70 V at fast_hot. The limit lies near the rail at typical and above it at slow_cold, so only fast_hot sees a lower swing. The schematic is kept as /work/scratch/swing/arbwake_detector.input_limit.sch.

## Results

Figures from detector_step (signoff sim, schematic). The preamble crossings are measured from the start of each chip. first_on_early_us is the mean rising time of chips 2 to 4 minus that of chip 1, and first_off_late_us is the falling time of chip 1 minus the mean of chips 2 to 4. The first chip comes 300 us after the 10 mV burst, so vthr then lies a few millivolts above its rest level.

| Corner | Cell | step_5mv | step_10mv | ripple_5mv | strong_below_us | vsig maximum | first_on_early_us | first_off_late_us |
|---|---|---|---|---|---|---|---|---|
| typical | as is | 9.22 mV | 34.1 mV | 0.287 mV | 112 us | 0.93 V | 26.5 us | 9.8 us |
| typical | input limit | 9.22 mV | 34.1 mV | 0.288 mV | 108 us | 0.89 V | 26.0 us | 11.4 us |
| slow_cold | as is | 11.74 mV | 41.4 mV | 0.196 mV | 98 us | 0.77 V | 22.9 us | 9.9 us |
| slow_cold | input limit | 11.74 mV | 41.5 mV | 0.195 mV | 98 us | 0.77 V | 22.7 us | 9.9 us |
| fast_hot | as is | 7.61 mV | 29.0 mV | 0.437 mV | 114 us | 1.05 V | 26.9 us | 12.0 us |
| fast_hot | input limit | 7.61 mV | 29.0 mV | 0.437 mV | 95 us | 0.90 V | 20.9 us | 17.8 us |

Other limits at fast_hot show the trade. The sum of the two figures stays near 39 us or grows as the limit comes down.

| Clamp | vsig maximum | first_on_early_us | first_off_late_us | strong_below_us |
|---|---|---|---|---|
| none | 1.05 V | 26.9 | 12.0 | 114 us |
| M11 and M10 | 0.90 V | 20.9 | 17.8 | 95 us |
| M11 and M10, M9 at 20 fingers | 0.85 V | 19.5 | 20.2 | 90 us |
| M10 alone, 1 um by 4 um | 0.83 V | 19.6 | 23.2 | 84 us |
| M10 alone, two fingers of 2 um by 1 um | 0.71 V | 15.6 | 27.7 | 59 us |
| as above, M8 at 24 fingers | 0.70 V | 15.8 | 25.3 | 62 us |

At slow_cold the single M10 of 2 um by 1 um gave 18.4 and 16.1 us and 80 us below vthr. A release that switches 4 times lower (M8 at 24 fingers) cost 2.3% and 3.1% of the 5 mV and 10 mV steps at fast_hot and barely moved the falling crossings.

With the input limit the amplifier loop kept a phase margin of 77.5, 79.7 and 81.2 degrees and a closed-loop gain of 9.78, 9.97 and 9.66 at fast_hot, typical and slow_cold, and averager_step gave tau_us of 195, 243 and 285 us.

## Chain run

The chain was run once at 100 mV and fast_hot with the input limit (signoff sim, schematic, with the working tree's other cells). It gave 2 errors (1 missing, 1 extra), delays of 62.6 us rising and 77.8 us falling, and the byte decoded correctly. The first rising edge came 34.1 us early against a tolerance of 30.5 us, where the cell as is gave 46 us. The first falling edge came 8.8 us late, and every other edge lay within 26.4 us of its place.

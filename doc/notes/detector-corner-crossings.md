# Front end at the corner crossings

amplifier_loop, detector_step and averager_step were run once each, on the schematic, at the crossings that the specification's ranges allow. The corners were given to signoff sim in a scratch copy of the configuration whose limits file carries these corners in place of the project's three:

| Corner | Process | VDD | Temperature | rppd, cmim |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 85 C | best |
| slow_cold_high | ss | 1.32 V | -40 C | worst |
| sf | sf | 1.20 V | 27 C | typical |
| fs | fs | 1.20 V | 27 C | typical |
| slow_cold_low_passives | ss | 1.08 V | -40 C | best |
| fast_hot_high_passives | ff | 1.32 V | 85 C | worst |

## Results

| Corner | phase_margin_deg | gain_125k | tau_us | offset_mv | step_5mv | step_10mv | ripple_5mv | strong_below_us | vsig maximum |
|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 78.9 | 9.82 | 205 | 0.71 | 7.57 mV | 28.7 mV | 0.415 mV | 95 us | 0.87 V |
| slow_cold_high | 81.2 | 9.79 | 263 | 0.14 | 11.75 mV | 41.7 mV | 0.207 mV | 116 us | 0.98 V |
| sf | 80.4 | 9.95 | 243 | 0.21 | 9.22 mV | 34.2 mV | 0.283 mV | 114 us | 0.91 V |
| fs | 80.4 | 9.95 | 242 | 0.37 | 9.24 mV | 34.1 mV | 0.292 mV | 109 us | 0.95 V |
| slow_cold_low_passives | 81.3 | 9.95 | 209 | 0.13 | 11.60 mV | 41.6 mV | 0.380 mV | 103 us | 0.76 V |
| fast_hot_high_passives | 78.7 | 9.96 | 264 | 0.71 | 7.85 mV | 29.0 mV | 0.217 mV | 101 us | 1.08 V |

Every block worked at every crossing. The phase margin (at least 55 degrees), the closed-loop gain at 125 kHz (9 to 11) and the averager's time constant (175 to 325 us) held. The detector's ripple at 5 mV exceeds 0.3 mV wherever the passives are at their best case with fast devices or a low cold supply (0.380 to 0.415 mV), as it does at fast_hot (0.437 mV), since the second pole's rppd and cmim are then at their smallest. The specification holds the 5 mV row at typical only, where the ripple is 0.287 mV. After the 100 mV burst, vthr returned within 5 mV of rest in 915 to 1313 us.

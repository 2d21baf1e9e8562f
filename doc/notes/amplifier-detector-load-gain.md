# Amplifier: the detector's faster tail raised the gain at fast_hot

## Symptom

With the detector's tail raised from 21 to 105 nA (threshold-replay-grid.md), amplifier_loop printed a gain at 125 kHz of 11.26 at fast_hot against the project row's 9 to 11.

## Cause

The detector's source-coupled pair loads va. With its bulk on the common source and a tail five times larger, the pair's input conductance at the carrier peaks is negative over part of each cycle, so the amplifier's feedback network sees a lighter load and the closed loop gains about 5%.

## Fix

Cf (C3) from 11.5 to 11.8 um on a side, 5% over one unit. amplifier_loop, loaded by the detector: gain 10.05, 9.37 and 10.64 and phase margin 74.7, 77.3 and 71.3 degrees at typical, slow_cold and fast_hot (signoff sim, commit f934e1f, schematic).

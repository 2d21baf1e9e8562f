# Amplifier loop bench: phase margin a turn off

## Symptom

After the detector's tail was raised, amplifier_loop printed a phase margin of 435 degrees at one corner.

## Cause

The bench takes the margin as 180 degrees plus the unwrapped loop phase at the crossover. ngspice's cph unwraps from the lowest frequency, and the loop's phase there can start a turn away, so the sum lands 360 degrees off. The row reads a margin above 55 degrees and would have passed a loop with 75 degrees, or with -285.

## Fix

The bench brings the margin into (-180, 180] before printing it. The same runs then gave 74.7, 77.3 and 71.3 degrees (signoff sim, commit f934e1f).

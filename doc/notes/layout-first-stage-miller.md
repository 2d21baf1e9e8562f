# Layout: out1 beside in1 across the channel

## Symptom

On the first drawn core the extraction held 1.53 fF from in1 to out1, and comparator_timing (typical, extracted) read a first-stage input gain of 0.81 against the schematic's 0.88.

## Cause

out1 ran on a track of the swinging band, halfway up the channel, so its stubs from the switch and the first inverter's nmos climbed beside in1's stubs, 1.2 to 1.5 um apart, for about 8 um. The first inverter's pmos stood between the fb1 driver and its starving device, with its out1 contact beside in1's nmos stubs.

## Fix

out1 takes the bottom track of the channel, so its nmos stubs are short and in1's stubs only cross it. The first inverter's pmos now stands past its starving device, away from the fb1 driver, and its out1 contact faces the array. in1 to out1 fell to 0.72 fF and the gain rose to 0.844 (comparator_timing, typical, extracted, commit 1b65e18). With the in1 to out1 coupling taken out of the extracted netlist the gain reads 0.872, so the rest of the loss is in1's 20 fF to ground, most of it the ground tracks on either side of in1.

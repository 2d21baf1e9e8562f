# Comparator: gate leakage of the first inverter drooped the held input

## Symptom

At fast_hot the first inverter's input (in1) rose by about 250 uV during the 15 us of phase 2, at a constant rate, whatever the input. Referred to the input that is a threshold shift of about 0.28 mV against a droop budget of 0.1 mV. At typical the drift was about 50 uV.

## Cause

The drift was not switch leakage. With the input held at a fixed voltage, an operating point at fast_hot showed 31 pA flowing into in1, of which 30 pA came from the gate of the inverter's PMOS (W/L = 1/2 um). Its gate sits at the trip point (about 0.22 V) while its channel and source are at 0.8 to 0.9 V, and the thin oxide tunnels at about 15 pA/um2 there. The leakage is proportional to gate area and did not change when the bulk was tied to the source instead of VDD. The feedback switch and its dummy contributed under 3 pA together, because near the trip point the switch sees almost no drain-source voltage.

## Fix

Each inverter's PMOS was reduced to 0.15/1 um. It carries no gain in a starved inverter (the starving PMOS sets the current), so its size only has to leave the starving device in saturation. The leakage into in1 fell to about 2.7 pA, and the drift at fast_hot to about 45 uV over phase 2 (about 50 uV at the input). The NMOS (2/2 um) stays large, because its gate sees only 0.2 V.

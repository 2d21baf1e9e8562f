# Layout: the dummy's gate wiring set the first switch's balance

## Symptom

Once the array no longer fed the second stage back into in1, the first switch's step on the extracted core was +418, +582 and +390 uV at typical, slow_cold and fast_hot, against 300 uV. The schematic gives -150, -7 and -230 uV.

## Cause

The half-size dummy cancels the switch's charge only if the wiring adds as much coupling from fb1_b into in1 as from fb1. In the drawing the dummy's gate pad and stub lay between its two in1 ends, and the extraction gave 0.48 fF from fb1_b to in1 against 0.23 fF from fb1. The balance is steep: with the 0.48 fF taken out of the extracted netlist the step read -958 uV at slow_cold, about 2.8 uV for each attofarad. Before this, while fb1_b still ran as a long line from the logic row, the step had read -1.16 mV, and the in1 to out2 coupling of layout-in1-feedback.md had masked the dummy's excess.

## Fix

The inverter that makes fb1_b sits beside the dummy, so fb1_b is a short local net. The dummy's two ends are joined in metal1 on the far side from its gate and leave as one pin, on the side towards the switch, so its gate stub has in1 on one side only. Short gates get their pad 0.45 um off the contact, which takes the switch's gate further from in1, while the dummy's pad stays at 0.1 um. The extraction now gives 0.30 fF from fb1_b and 0.17 fF from fb1, and the step is -115, +44 and -266 uV. The margin at fast_hot is 34 uV, about 12 aF of wiring, so any change near the first switch must be checked on this bench.

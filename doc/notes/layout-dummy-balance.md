# Layout: the dummy's gate wiring sets the first switch's balance

## Symptom

On the extracted core the first switch's step (comparator_timing, referred to the input) swung with every change near the switch, against a budget of 300 uV. The schematic gives -150, -7 and -230 uV at typical, slow_cold and fast_hot.

| Drawing | typical | slow_cold | fast_hot |
|---|---|---|---|
| first drawing | -1164 uV | | |
| clocked lines off the bias lines (layout-bias-coupling.md) | -478 uV | | |
| the dummy's driver beside the dummy | -185 uV | -74 uV | -57 uV |
| C2 and C3 apart from C1 (layout-in1-feedback.md) | +418 uV | +582 uV | +390 uV |
| dummy's ends joined into one pin on the switch's side, short gate pads 0.45 um off their contacts | -115 uV | +44 uV | -266 uV |
| output gate beside the third inverter, second and third switches swapped | -624 uV | -497 uV | -929 uV |
| and the dummy's gate stub run 3 um on past its track, beside in1 | +50 uV | +166 uV | -96 uV |
| C1 split, out1 on the bottom track, the first inverter's pmos past its starving device, fb23 first in its band (commit 1b65e18) | -18 uV | +42 uV | -183 uV |
| output gate beyond the third inverter, second stage above in1, clocked keeper, spine reordered (commit 35adeb2, comparator-layout-feedback.md) | +41 uV | +64 uV | -86 uV |

## Cause

The half-size dummy cancels the switch's charge only if the wiring adds as much coupling from fb1_b into in1 as from fb1, and it is at the kit's least width, so it cannot be trimmed in size. The balance is steep: with the 0.48 fF from fb1_b to in1 of one drawing taken out of its extracted netlist, the step moved from +372 to -958 uV at slow_cold, about 2.8 uV for each attofarad. Couplings of a few tenths of a femtofarad come from stubs that cross the channel next to in1's, so any change of placement in the rows moves them.

## Fix

The wiring near the pair is set on purpose. The inverter that makes fb1_b sits beside the dummy, the dummy's two ends leave as one pin on the switch's side, the switch's gate pad stands 0.45 um off its contact, and the dummy's gate stub runs on 3 um past its track beside in1's stub. The extraction gives 0.37 fF from fb1_b to in1 and 0.23 fF from fb1, and each micrometre of the stub moves the step by about 220 uV at typical (4 um gave +259, +381 and +160 uV). Any change near the first switch must be checked on comparator_timing.

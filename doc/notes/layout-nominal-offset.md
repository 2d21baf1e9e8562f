# Layout: the nominal offset stays above +0.6 mV

## Symptom

comparator_offset on the nominal die (extracted, --samples 0) reads, on commit 1b65e18:

| Corner | after +30 mV | after -30 mV | offset_mv |
|---|---|---|---|
| typical | 0.672 mV | 0.633 mV | 0.711 mV |
| slow_cold | 0.672 mV | 0.633 mV | 0.672 mV |
| fast_hot | 0.828 mV | 0.711 mV | 0.828 mV |

The first drawn core read 0.948 mV at typical and the schematic 0.574 mV. The planned net offset is +0.5 mV, of which TOFF's share is now 521 uV at typical.

## Cause

The offset bench was rerun on copies of the extracted netlist with groups of couplings removed (typical, nominal die, one run each, not committed):

| Couplings removed | offset_mv |
|---|---|
| none | 0.711 mV |
| in1 to fb1 and fb1_b (0.37 and 0.47 fF) | 0.516 mV |
| in2 to fb23 (0.23 fF) | 0.672 mV |
| in2 to every net but out1, out2 and the supplies | 0.672 mV |
| in3 to every net but out2, out3 and the supplies | 0.711 mV |

The first switch's dummy is balanced by its wiring (layout-dummy-balance.md), and that wiring pushes in1 up by about 0.3 mV in this bench while comparator_timing reads the first switch's step at -18 uV. The schematic has none of that wiring and a step of -150 uV, so the extracted core sits about 0.15 mV above the schematic for the same design. Before fb23 was packed first in its band, the second switch's gate stub added another 0.16 mV through in2.

## Trade-off not taken

A shorter dummy stub lowers the offset as fast as it lowers the step, and the step spreads further at fast_hot than at typical. Scratch builds of the same script gave:

| Variant | first switch, typical / fast_hot | offset_mv typical |
|---|---|---|
| stub 3 um (committed) | -18 / -183 uV | 0.711 mV |
| stub 2.5 um | -118 / -306 uV | 0.672 mV |
| stub 2.2 um | -177 uV / not run | 0.555 mV |

At 2.5 um fast_hot already fails switch_injection (300 uV), so the stub stays at 3 um and the nominal offset misses the +0.5 +/- 0.1 mV aim by about 0.1 mV. Closing it needs a dummy whose own channel charge, not its wiring, cancels the switch, so that the balance holds over corners.

## State

With the output path redrawn without feedback couplings (comparator-layout-feedback.md) and C1 split seven to three, the nominal die reads 0.635, 0.595 and 0.725 mV at typical, slow_cold and fast_hot (comparator_offset --samples 0, commit aa06860), still above the aim at typical and fast_hot. The item stands in signoff/pending (comparator_nominal_offset).

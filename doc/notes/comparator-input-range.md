# Comparator: input range

At slow_cold and 100 mV the chain drives VSIG to 0.83 V and VTHR to 0.77 V on a 1.08 V supply, above the 0.1 to 0.7 V that the comparator was specified for. comparator_offset was therefore run with VTHR (and VSIG around it) at 0.1, 0.3, 0.5, 0.7 and 0.85 V, at slow_cold and fast_hot, on a nominal die, once and outside CI. Each run used the bench as committed with only the threshold changed.

| VTHR | slow_cold pos | slow_cold neg, after_high, after_low | fast_hot pos | fast_hot neg | fast_hot after_high | fast_hot after_low |
|---|---|---|---|---|---|---|
| 0.10 V | 0.516 mV | 0.555 mV | 0.672 mV | 0.633 mV | 0.633 mV | 0.633 mV |
| 0.30 V | 0.516 mV | 0.555 mV | 0.672 mV | 0.633 mV | 0.711 mV | 0.633 mV |
| 0.50 V | 0.516 mV | 0.555 mV | 0.672 mV | 0.711 mV | 0.711 mV | 0.711 mV |
| 0.70 V | 0.516 mV | 0.555 mV | 0.672 mV | 0.711 mV | 0.711 mV | 0.711 mV |
| 0.85 V | 0.516 mV | 0.555 mV | 0.672 mV | 0.711 mV | 0.711 mV | 0.711 mV |

Every run finished, and no figure moved by more than one bisection step (0.078 mV) across the range. No stage failed, so nothing was changed for the range. At 0.85 V and slow_cold the NMOS halves of the input transmission gates are off, so the PMOS halves (0.6/0.13 um) alone carry the input, and the runs show that this is enough. The stated input range is now 0.1 to 0.85 V. Mismatch samples were not run away from 0.4 V, and the corner crossings (fast and hot at 1.08 V, sf, fs) were not run.

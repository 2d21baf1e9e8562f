# Chain: where the time goes

The chain bench is the longest run of the sign-off. Its cost was profiled with `rusage time totiter accept rejected` after the transient and with the time points that wrdata writes.

## First circuit

One chain run at typical and 5 mV (signoff sim of commit c047eb4, schematic, 4.35 ms simulated, reltol 1e-4, gear) took these figures.

| Figure | Value |
|---|---|
| CPU time of the transient | 1159 s |
| accepted time points | 146,555 |
| rejected time points | 64,198 |
| Newton iterations | 669,385 |
| accepted points within 100 ns of a CLK rising edge | 35% |
| accepted points within 100 ns of a CLK falling edge | 31% |
| accepted points elsewhere, per 0.5 us | about 3.9 (a 130 ns step) |

About 700 of the 1,000 points of each CLK period sit within 100 ns of its two edges. At the falling edge the phase generator's ten long-channel inverters switch one after another over 60 ns, and at the rising edge the output flip-flop and the XSPICE logic follow. Between edges the step is set by the 125 kHz carrier (about 60 points a carrier period). Nearly one step in three was rejected. Where the rejected steps fall was not recorded.

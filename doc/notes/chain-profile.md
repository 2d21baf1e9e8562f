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

## Present circuit

The phase generator now has fewer and sharper transitions and the output flip-flop no closed latch loop (comparator-latch-solver.md). A chain run at typical and 5 mV (5.0 ms simulated, pattern from 1.7 ms) then took 1431 s, 156,371 accepted and 69,698 rejected time points. About 230 points sit within 50 ns of each rising CLK edge and 210 of each falling one. The comparator with the reference alone makes only about 290 points a CLK period, so most of the rest belong to the other blocks and to the slowly resolving decisions of the quiet time before the pattern, when VSIG and VTHR lie within a millivolt.

ngspice prints "Reducing trtol to 1 for xspice 'A' devices": the XSPICE logic cuts the truncation-error tolerance to a seventh of its default for the whole circuit. Two runs tried it back.

| Setting | Result (typical, 5 mV, same netlists) |
|---|---|
| trtol 1 (as run in sign-off) | 1431 s, 0 errors |
| xtrtol=7 | stopped at 0.899 ms, timestep too small on the averager's isolbox junction (dinner), 114 s to that point |
| xtrtol=2 | 1294 s, 125,047 accepted and 55,186 rejected points, 0 errors |

With the circuit of commit 666908f (the comparator with its wire loads), on a less loaded machine, the same comparison gave these (typical, 5 mV, abstol 1e-12, signoff sim of one scratch deck each):

| Setting | Result |
|---|---|
| trtol 1 | 785 s, 115,744 accepted points, 0 errors |
| xtrtol=4 | 619 s, 72,907 accepted points, 0 errors, but vsig minus vthr at the CLK falling edges differs from the trtol 1 run by up to 0.45 mV |
| xtrtol=7 | 529 s, 58,966 accepted points, 2 errors (1 missing, 1 extra), vsig minus vthr differs by up to 0.90 mV |

A looser trtol moves what the comparator sees at its sampling edges by far more than the 0.05 mV that a solver setting may move a decision, so the chain keeps ngspice's behaviour. In the .ci/run of commit d158791 each chain run took 1126 to 1227 s of ngspice analysis time, against the budget of 6 CPU-minutes.

# Chain: the weighted threshold costs 8,000 more time points

## Symptom

A chain run at 5 mV typical (signoff sim, commit f934e1f, extracted comparator) accepted 128,069 time points in 1294 s, where the landed circuit accepted 120,113 (.ci/run of commit 1ed30dc).

## Runs

Each a chain run of 1 ms at 5 mV typical, one change at a time, `rusage` from the log (scratch copies, not committed):

| Circuit | accepted time points |
|---|---|
| landed circuit (commit 1ed30dc) | 22,174 |
| present circuit | 23,728 |
| VREST tied to VTHR | 22,994 |
| the detector's release pair off | 23,619 |
| the averager before its 19 pF | no change |

## Cause

About half of the excess comes from VREST: in phase 2 four of C1's ten units switch onto it, and the kick that each CLK edge gives its 5 pF node makes ngspice cut its steps around every edge. The rest was not isolated: the release pair and the averager's larger capacitor change little, and the detector's larger tail was not run alone.

## State

Not fixed. A larger capacitor on VREST would settle the kicks sooner but slows the replica's response to the supply and temperature that it tracks; it was not tried. chain_cpu_budget stands in signoff/pending with these figures.

# Comparator bench: stops near a CLK edge

## Symptom

With the flip-flop and the bias lines mended, comparator_offset still stopped with a timestep too small on a few runs, at a CLK edge or within 1.4 us after one, with the trouble reported on the reference's nbias, pbias or enb, on icmp, on en or on clk. The circuit was at rest before the edge. In the first case examined the last accepted step was 0.76 us long and ended exactly on the clock source's breakpoint, and no node had moved by more than a few millivolts for microseconds.

## Cause

Not found. Each failure is sensitive to the exact step sequence: a rerun of the same decisions with the test values rounded to 1 nV ran through, and adding one wire capacitor to the bench made one failing seed run through and moved another's stop to a different edge. Changing reltol, itl4, gmin, abstol or vntol while the transient was paused before the edge had no effect. The earlier notes on this bench record failures of the same kind at the same edges.

## Measures

Three changes, each with a reason of its own, lowered the count. The maximum step is held to 0.5 us, the value the chain already uses, which adds about 15 time points to a period of about 300. A 10/10 um MOS capacitor on IBIAS inside the comparator keeps the bias lines' kicks off the drain of the reference's output mirror. The bench carries the wire loads of the level above (20 fF on CLK, 10 fF on EN, 5 fF on icmp and RESETB), which the chain has and the bench lacked, and the comparator now carries its own estimated loads on CLK and RESETB.

| Bench and circuit | typical | slow_cold | fast_hot |
|---|---|---|---|
| maximum step 0.5 us | 28 of 30 ran | not run | not run |
| and the IBIAS capacitor | 30 of 30 | 27 of 30 | 30 of 30 |
| and the wire loads | 30 of 30 | 28 of 30 | 30 of 30 |
| and 1 TOhm from every node to ground | 30 of 30 | 30 of 30 | 30 of 30 |

The two slow_cold samples that stopped with the wire loads (seeds 11 and 21) ran through with trap integration, and seed 21 with backward Euler (maxord=1), while seed 11 stopped earlier with backward Euler. The integration method is a setting of the whole configuration, so neither was kept. Both ran through with the shunts of 1 TOhm that the chain has, and the bench keeps those (comparator-offset-bench-timestep.md gives what they move).

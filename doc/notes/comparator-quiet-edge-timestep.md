# Comparator bench: a quiet CLK edge after a long step

## Symptom

With the present circuit and the transient's maximum step at 1 us, two nominal runs of comparator_offset at typical, with different decision sequences, stopped with a timestep too small at 564.576 us, which is the falling CLK edge of the 19th decision. The trouble was reported on the reference's nbias in one run and on its enb in the other. The circuit was at rest: the last accepted step was 0.76 us long and ended exactly on the clock source's breakpoint, and no node had moved by more than a few millivolts for microseconds.

## Cause

Not found in the circuit. The same deck ran through when only the maximum step was lowered to 0.5 us, and when the integration was backward Euler (maxord=1), and both gave the same four offsets to the bench's 78 uV step. A rerun of the same decisions with the test values rounded to 1 nV ran through as well. The failures are therefore sensitive to the exact step sequence. The earlier notes on this bench record failures at the same kind of edge (comparator-offset-bench-timestep.md).

## Fix

comparator_offset holds the maximum step to 0.5 us, the value the chain already uses. That adds about 15 time points to a clock period of about 290. The effect on the result was checked only on the nominal typical run above (no change at the 78 uV step); the mismatch runs at the three corners, recorded in comparator-design.md, ran with it.

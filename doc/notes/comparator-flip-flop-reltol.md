# Comparator: the kit flip-flop loses its state at reltol=1e-4

## Symptom

In the comparator bench, CMP fell at the falling edge of CLK, while the flip-flop's clock was still high and its D input had been low for 15 us. A cause inside the comparator was ruled out by simulating sg13g2_dfrbp_1 alone, clocked at 32.768 kHz through two inverters from a 20 ns edge and 1 kOhm, with D changing 0.5 us after the clock edges.

| Setting | Q edges seen (expected 30.53 us and 61.05 us) |
|---|---|
| reltol=1e-4, gear, maximum step 1 us | 16.04 us (D rising while the clock is low), 45.78 us (clock falling) |
| reltol=1e-4, gear, maximum step 20 ns | 30.53 us, 45.78 us |
| reltol=1e-4, gear, trtol=1 | 30.53 us, 30.64 us (D falling while the clock is high) |
| reltol=3e-5, gear, maximum step 1 us | 30.53 us, 61.05 us |
| reltol=1e-5, gear, maximum step 1 us | 30.53 us, 61.05 us |

## Cause

The master or slave latch of the cell flips to its other stable state in a single accepted time point, with no input change. A shorter maximum step does not prevent it, a tighter Newton tolerance does. The internal nodes of the kit cell carry only the intrinsic charges of the PSP devices and no explicit capacitance. The flip is most likely accepted because the step control does not see those nodes move.

## Fix

benches/comparator_offset.sp sets reltol=3e-5, at some cost in run time. Every bench that carries a kit flip-flop through a long quiet interval at the project's reltol=1e-4 can show the same fault, so the chain and power_up benches, which carry this cell's flip-flop at transistor level, must be checked for it.

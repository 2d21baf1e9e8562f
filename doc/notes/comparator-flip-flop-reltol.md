# Comparator: the kit flip-flop loses its state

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

The offset bench first set reltol=3e-5. The chain, though, runs at reltol 1e-3 to keep its 4.35 ms run short, and there CMP never went high at 5 mV (chain, typical, schematic). The flip-flop is now arbwake_flop, a transmission-gate master-slave cell of the project's own sg13_lv devices with an asynchronous active-low reset made of two NOR gates, and 1 to 2 fF of wire load on each storage node. Alone, with the chain's tolerance, a 10 us supply ramp and the 32.768 kHz clock through 1 kOhm, it captured its input correctly on 18 edges at each of the three corners, quiet edges included (scratch run, schematic).

The first version of arbwake_flop drove its master's input gate from the same clock pair as the slave's. At the falling edge of CLK the master then opened one inverter delay before the slave closed, and the comparator's gated output, which is low in phase 1, reached Q. In a chain run at typical (reltol 5e-4, schematic) CMP fell for 0.3 us at CLK falling edges. The master's input gate now takes a third clock inverter, so it opens only as the slave closes. Alone, the fixed cell held across falling edges at typical and fast_hot (scratch run with the data valid only while CLK is low). The full chain runs at 5 mV and 10 mV of the .ci/run of commit 3e77c39 used the fixed cell and decoded without errors.

The third clock inverter did not end the upsets: the same cell still changed Q inside phase 2 in the chain, and the cause turned out to be the solver, not the clocking (comparator-latch-solver.md). arbwake_flop has since been redrawn with no latch loop closed while its input moves.

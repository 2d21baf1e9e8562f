# Comparator: latches flipped inside the solver

## Symptom

In the chain runs CMP changed inside phase 2 whenever a marginal decision resolved late, and the next rising edge of CLK put it back. In comparator_offset, 28 of 30 mismatch samples at slow_cold and 8 of 30 at typical stopped ngspice with a timestep too small, in phase 2 of a decision close to the threshold, with the trouble reported on icmp, the reference's nbias, en, clk or resetb.

## Cause

Both come from the same solver behaviour. With second-order integration (gear, and trap as well) and the kit's PSP models, a latch whose loop is closed can be accepted in its other state in a single time point when a node next to it moves through mid-rail. The step control does not reject the flipped point. The likeliest mechanism is that the models apply no limiting to the terminal voltages within a Newton iteration, so an iterate of the moving node turns on a device that is off and throws the latch; ngspice does not report the iterations, so this was not seen directly. Where the iteration does not recover, ngspice cuts the step to 1e-18 s and stops. The node it names is only the last one to miss its tolerance.

The output flip-flop had exactly this case. Its slave latch was closed all through phase 2 while the master, transparent, followed the gated output of the third inverter through its trip point. A marginal decision moves that output slowly, so the step is long when the master crosses mid-rail.

Scratch runs, schematic, reltol=1e-4 method=gear unless stated:

| Run | Result |
|---|---|
| cross-coupled inverter pair behind an off transmission gate, the far side driven through two inverters by a 15 us ramp | pair flips, with the gate a transmission gate, one nmos, or a clocked inverter |
| same, reltol=1e-6, or trap, or 100 fF on the latch nodes | still flips |
| same with a clocked inverter in place of the gate, maxord=1 (backward Euler) | holds |
| previous arbwake_flop alone, data from the comparator's NAND and inverter driven by a slowly resolving out3, 24 clocks, two patterns, three corners | 3 to 22 wrong or spurious Q edges a run, two runs stop with a timestep too small |
| same flip-flop with 5 to 200 fF on every storage node | fewer edges, never none |
| same flip-flop, maxord=1 | no spurious edge |
| present arbwake_flop, same 6 runs | no spurious edge, no stop |
| the failing slow_cold comparator_offset step (sample 2, step 8 of the first bisection), previous comparator with the present flip-flop | runs to the end and decides low, as backward Euler and reltol=1e-5 do with the previous flip-flop |

## Fix

The flip-flop now has no latch loop closed while its input can move. The master is a transmission gate onto a 50 fF node and is transparent through phase 2, with its keeper closed only while CLK is high, when D is held low. The slave has no keeper. It holds its level on 0.1 pF through CLK low, with a short nmos and a long pmos in its input gate for low leakage when hot. Its worst droop over CLK low is printed by comparator_timing (slave_droop_mv). Two other changes came with it: the flip-flop takes both clock phases from the comparator's buffer pair, and the master's NAND (in place of a NOR) sets the slave on reset, so the output stays low when reset ends while CLK is high.

Backward Euler would also cure the flips, but it took three times the CPU on ten clocks of the comparator with the reference, so it was not used. The fix was checked in the runs above and in the mismatch runs of comparator_offset, where every stop left came within 1.4 us of a CLK edge, none late in phase 2 (comparator-quiet-edge-timestep.md). It was not checked in a chain run.

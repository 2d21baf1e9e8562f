# Comparator: offset bench stops on some mismatch samples

In the `.ci/run` of commit 3e77c39, 8 of the 30 mismatch samples of comparator_offset at typical stopped ngspice with "timestep too small", and a later clean-clone run lost 28 of 30 at slow_cold. Three of the typical ones failed at the operating point (trouble at clk or icmp). The others failed during the bisection's transients, at typical on the CLK falling edges where phase 2 starts and at slow_cold in phase 2 of a decision near the threshold, with the trouble at icmp, the reference's nbias, en, clk or resetb.

## Causes found

| Failure | Cause | Fix | Note |
|---|---|---|---|
| phase 2 of a decision near the threshold | the output flip-flop's slave latch was thrown inside the solver while its master followed a slowly resolving input | flip-flop with no latch loop closed while its input moves | comparator-latch-solver.md |
| phase 2 at slow_cold, while the later inverters swing | the first inverter's trip point followed the bias lines that the later inverters kick, so decisions near the threshold resolved slowly and turned back | the first inverter has its own bias lines | comparator-bias-split.md |
| a quiet CLK edge after a long step | not found in the circuit | maximum step 0.5 us, a capacitor on IBIAS, the level above's wire loads on the nets the bench drives | comparator-quiet-edge-timestep.md |
| the operating point | stepping lost on some draws | starting guesses, .option noopiter | comparator-operating-point.md |

## Standing

With all of these, the 30 mismatch samples ran at typical and at fast_hot, and 28 of 30 at slow_cold. The two slow_cold samples that stopped (seeds 11 and 21) did so 0.6 and 0.8 us into phase 2, with the trouble on clk and on the reference's nbias.

The bench now also gives every node 1 TOhm to ground (`.option rshunt=1e12`), the setting that the chain has always used. Seeds 11 and 21 then ran through, and so did all 90 samples at the three corners (signoff sim, schematic). The shunts are not free. On the nominal die, comparator_timing with and without them gives a droop of in1 over phase 2 that differs by -24 uV at slow_cold and -20 uV at fast_hot, which refers to about -0.025 mV at the input. Of the 112 figures that the 28 common slow_cold samples printed both ways, 24 moved by one bisection step (0.078 mV), every one downward, as a threshold that sits within a few tens of microvolts of a step's edge does under such a shift. The change of the threshold itself stays under the 0.05 mV that a solver setting may move it. comparator_timing, which gives the datasheet's droop, runs without the shunts.

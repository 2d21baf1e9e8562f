# Comparator: offset bench stops on some mismatch samples

In the `.ci/run` of commit 3e77c39, 8 of the 30 mismatch samples of comparator_offset at typical stopped ngspice with "timestep too small". Three failed at the operating point (trouble at clk or icmp). Five failed during the bisection's transients, at 15.3 us or 45.9 us, which are the CLK falling edges where phase 2 starts, with the trouble at icmp, the reference's nbias or resetb. The 22 samples that ran gave 0.53 to 0.64 mV.

The cause is not settled. The failures came after two changes made for the chain: the bench's reltol went from 3e-5 back to the project's 1e-4 once the kit flip-flop was replaced, and the reference gained 1 pF on pbias. They sit on the high-impedance bias nodes that the comparator's clocked stages kick, the same family of failure as doc/notes/comparator-output-gate-timestep.md. Likely fixes are starting guesses on the six inverter nodes (in1 to in3 and out1 to out3, about 0.27 to 0.29 V), which let one failing sample of an earlier run reach its operating point in a single scratch rerun, or a ramped start from zero, decoupling on icmp inside the comparator, and a tighter reltol for this bench alone. Each must be checked over all 90 samples, about 35 minutes on 8 cores. Until then the row stands in signoff/pending.

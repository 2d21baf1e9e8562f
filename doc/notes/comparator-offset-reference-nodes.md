# Comparator offset bench: the reference's nodes named in the stops

## Symptom

On the extracted core, a few comparator_offset runs stop with a timestep too small, and ngspice names one of the reference's nodes (xref.enb, xref.nbias) or icmp. The stops were read as a coupling from the comparator's clocked nets into the reference, whose enb carries only about 2 fF.

## Findings

The reference does not move. Typical sample 19 of the deck of commit eba50b2 (0.156 mV bisection, 0.2 us steps, extracted core) stopped at 421.573 us. Over its whole run from 20 us on, xref.enb stayed within 6.6 pV, xref.nbias within 0.1 uV, xref.pbias within 0.23 uV and xref.kick within 14 pV, while icmp moved by 0.85 mV and the comparator's own bias lines by 5 to 9 mV. Apart from the supplies, the only net between the two cells is icmp, and the extraction holds no capacitance from a clocked net to IBIAS. The bench's CLK, RESETB, TOFF, VSIG and VTHR reach only the comparator.

The node in the message comes from the solver's node order. ngspice names the first unknown, in netlist order, that fails its convergence test in the last Newton iteration. The deck places the reference before the comparator, so the first unknowns after the two sources are en, xref.enb, xref.nbias, xref.pbias and then iamp to icmp. Each stop named one of these. When the reference was moved to the end of the deck (fast_hot, extracted core), the two stops named en, which only a source drives through 1 kOhm, and iamp, which carries a diode load of the bench. A node that fails at the smallest step, where its own capacitance alone gives it thousands of siemens, shows that the whole Newton solution has broken down. It does not show where the fault lies.

Of the 18 stops in the runs below, 17 came in phase 2 of a decision near the threshold and one 31 ns after CLK rose, while the flip-flop took the decision. In typical sample 19 (old deck) the last accepted steps were 6 to 12 ns long, out3 stood at 0.46 V, the output gate's gate_b fell through 0.4 V, data and the flip-flop's master rose through 0.5 V and master_out left VDD. The next time point was never reached: the step was cut to the minimum without a gradual approach. The same happened in sample 20 of the present deck (typical, the after_high test at 0.955 mV). A marginal input does not stop the run by itself. On sample 20's die, 75 short runs of one +30 mV decision and one test, with the test between 0.83 and 0.96 mV and down to 25 nV apart around the threshold (between 0.939250 and 0.939275 mV), all ran through. A stop is rare for any one decision and depends on the exact sequence of steps before it.

## Runs

| Deck, extracted core, schematic reference | typical | slow_cold | fast_hot |
|---|---|---|---|
| commit eba50b2 (0.156 mV bisection, 0.2 us steps) | 1 of 30 stopped (sample 19) | not run | not run |
| 20 uV searches, 0.2 us steps (`signoff run` of commit fba3518) | 1 of 30 (sample 20) | 1 of 30 (sample 30) | 6 of 30 (samples 1, 2, 16, 22, 27, 30) and sample 25 |
| the same with 0.5 us steps | 3 of 24 (samples 17, 20, 22) | not run | 3 of 8 (samples 2, 4, 9) |
| the same with the reference placed after the comparator | not run | not run | 2 of 6 (samples 2, 4) |
| the same without the 1 TOhm node shunts | not run | not run | 1 of 7 (sample 6) |

None of these changes ended the stops, and none of the bench's nets or the reference's nodes takes part in them. The stops come while the extracted core's output gate and flip-flop resolve a decision near the threshold, and the schematic core ran all 90 runs of the earlier deck (comparator-offset-extracted-timestep.md), so the fault is sought in the drawn core. It stays open (signoff/pending). Steps of 0.5 us took about 20% fewer time points (6,300 to 9,200 a typical run against 7,700 to 12,600) but stopped more runs, so the deck keeps 0.2 us.

Sample 25 at fast_hot of that run ended without a message from ngspice. The deck's pause condition reads the pause time with six digits (276.658 us for 276.6584 us), a time point fell between the two, and the deck took the pause for a transient that stopped short. The deck now keeps its pause times on a 10 ns grid, which six digits hold exactly up to 10 ms. That change came after the run. With it the nominal typical run gave the same four offsets, and samples 1 to 25 at fast_hot (signoff sim, commit 2491f29) all reached a decision except 8, 14 and 17: sample 25 ran, and the pause times, moved by less than 10 ns, changed which draws stop.

## Cause

The stops came from loops of positive feedback that the drawing added to the output gate, the flip-flop's master, the first stage and the sequencer (comparator-layout-feedback.md). With those loops cut (commit 35adeb2), 89 of the 90 runs reached a decision, and slow_cold sample 6 still stops in phase 2.

## The node shunts

`.option rshunt=1e12` moves the offset at fast_hot. For samples 3, 4 and 5 of the runs above, pos was 1.05, 1.03 and 1.07 mV with the shunts and 1.15, 1.13 and 1.17 mV without them. A shunt of 1 TOhm on in1 alone accounts for about 10 uV at the input, so another node is this sensitive to a picoampere, and it has not been found. The bench keeps the shunts, which were added for the stops on the schematic (comparator-offset-bench-timestep.md).

# Comparator offset bench: searches to 20 uV

## Symptom

The bisection of commit eba50b2 ended its positive search on a bracket of 0.156 mV and took the others two steps wide around that result. In its typical run of 30 samples (extracted core) pos came out as 0.828 or 0.984 mV and nothing in between, so mean plus three sigma was made of the search step and not of the mismatch.

## Searches

comparator_offset makes one decision a clock in one transient and pauses 2 us into each phase 1 to read the decision that just ended and to set vsig for the next. Four searches share the transient.

| Search | Decision before each test | First test | First stride |
|---|---|---|---|
| pos | +30 mV | 1.0 mV | 80 uV |
| neg | -30 mV | pos's result | 20 uV |
| after_high | the last test or a decision near the threshold that went high | mean of pos and neg | 20 uV |
| after_low | the same, gone low | mean of pos and neg | 20 uV |

A search keeps the highest input that went low and the lowest input that went high, and both must have been tested. Until it holds both, each test steps outwards from the side it has, by the stride, and the stride doubles after every test that does not change the outcome. Once it holds both, it tests the midpoint. It ends when the two inputs lie 20 uV or less apart and gives their midpoint. Because every stride is a multiple of 20 uV, a bracket ends at exactly 20 uV. The after searches take turns: a test near the threshold that went high is followed by an after_high test, and when one of the two has ended, a decision 20 uV further out on the wanted side (moved out again each time it goes the other way) prepares the other. A search that passes 4.5 mV without a change of outcome ends the run with an error.

The deck prints each offset with its bracket (offset_pos_mv and bracket_pos_uv and so on) and the number of decisions. benches/offset_post.py requires pos and neg, pairs every offset with its bracket and fails the run when a bracket is missing, garbled, negative or wider than 20 uV. It gives the offset of largest magnitude, with its sign, as offset_mv and the widest bracket as bracket_uv.

## Figures

The `signoff run` of commit fba3518 (30 samples a corner, extracted core, schematic reference, 0.2 us steps) gave the following. Runs that stopped are left out and are counted in comparator-offset-reference-nodes.md. The seconds are ngspice's analysis time on a machine that ran 7 to 11 simulations at once.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| runs with a result | 29 of 30 | 29 of 30 | 23 of 30 |
| worst offset, mean | 0.921 mV | 0.827 mV | 1.073 mV |
| worst offset, sigma | 0.023 mV | 0.016 mV | 0.042 mV |
| mean plus three sigma | 0.989 mV | 0.874 mV | 1.199 mV |
| widest bracket | 20 uV | 20 uV | 20 uV |
| decisions a run | 17 to 28 | 20 to 21 | 23 to 31 |
| accepted time points a run (median) | 7,715 to 12,593 (9,577) | 9,057 to 9,718 (9,540) | 11,799 to 16,901 (14,455) |
| analysis seconds a run (median) | 27 to 71 (48) | 40 to 58 (50) | 49 to 104 (86) |

On one die pos and neg now differ by 10 to 50 uV at typical, -10 to +10 uV at slow_cold and 30 to 70 uV at fast_hot, so the history of the decision before a test is resolved.

## Cost

A decision costs about 450 accepted time points at typical and about 550 at fast_hot. In typical sample 19 of the deck of commit eba50b2, which has the same clock, about 115 points a clock fall within 60 ns after CLK rises, 130 within 60 ns after it falls, and about 150 are set by the 0.2 us step limit over the quiet parts of the two phases. Steps of 0.5 us save about 20% of the points but stopped more runs (comparator-offset-reference-nodes.md). The budget of 30 s a sample is not met. A run needs about 20 decisions, because each of the four searches must test both ends of its own bracket and each pos or neg test costs two clocks, and an accepted time point costs 3.5 to 6 ms on the loaded machine of the run above (3.1 ms on a quieter one).

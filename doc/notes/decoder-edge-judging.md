# Decoder: every DATA edge judged

benches/decode.py judges the chain's DATA line edge by edge against the pattern that was sent. The sent chips are read off the envelope column at each chip centre, so the decoder holds no copy of the pattern. Every change of the sent level is a sent boundary, and the fall at the end of the last chip is one too. The preamble 1111 and the byte 0xB2 give 20 boundaries, 10 in each direction. DATA crosses VDD/2 (half the high level of EN) at each edge, and its time is interpolated between time points.

## Judging

The rising and falling delays are recovered apart from the preamble. Each DATA edge is matched to the latest sent boundary of its own direction before it, and the lag counts if that boundary lies in the preamble and the lag is at most 250 us. The delay of each direction is the median of its lags. Taking the boundary rather than the edge from the preamble keeps a late edge of the last preamble chip in the set when a delay is longer than a chip.

Every DATA edge after the release edge must then fall within one CLK period of a sent boundary of its own direction plus that direction's delay. Edges and boundaries are paired one to one, nearest pair first. A boundary left without an edge is a missing edge and an edge left without a boundary is an extra edge. The error count is their sum, over all 12 bits. The CLK period is the mean spacing of the rising edges in the v(clk) column.

The first DATA edge after EN is the blanking's release when it comes before the first sent boundary, and it is neither judged nor counted. Every other edge before the first sent boundary (one before EN included) is an extra edge. A release edge is always rising, and the first sent chip is on, so a line that rises at the release must fall again before the pattern (one extra edge) or miss the first rising boundary. A line released while the comparator is low has no release edge at all.

If no delay is recovered for a direction, every boundary of that direction is missing and every edge of it is extra. The same holds for both directions when the two delays average a chip (125 us) or more. Without this rule a line that is one chip late throughout would pass, because every edge keeps its direction and the lag window takes the extra chip as a longer delay (about 240 and 190 us). The square law and the threshold offset move the two delays in opposite directions, so their mean stays near the chain's own latency (about 93 us at 5 mV) while one delay alone can pass 125 us (a fast rise and a tail-limited fall at 100 mV, or TOFF at 0.3 V).

A run that ends less than 250 us plus one CLK period after the last boundary cannot be judged and fails, as does a file with a missing column (en, envelope, data, supply current or clk), a short row or a value that is not a finite number.

## Printed figures

benches/chain_post.py prints these figures from data.txt, which the chain deck writes with wrdata (single scale, vector names, columns time, v(en), v(envelope), v(data), i(vsupply) and v(clk)).

| Figure | Meaning |
|---|---|
| errors | missing plus extra edges |
| first_edge_ms | EN rising to the first DATA edge, the release edge included |
| supply_ua | mean supply current over the 12 bits, positive when the supply delivers |
| delay_rise_us, delay_fall_us | recovered delays, nan when none |
| edges | DATA edges judged, the release edge left out |
| missing, extra | the two parts of errors |
| decoded_byte | DATA read at each chip centre plus the mean of the two delays, for information |
| sent_byte | the byte read off the envelope |

benches/power_up_post.py prints first_edge_ms alone and needs only the time, v(en) and v(data) columns.

## Broken lines

tests/test_decode.py builds stand-in runs whose DATA changes only at CLK rising edges, with latencies that give median delays of about 119 us rising and 68 us falling. The lines that the old two-instant decoder passed now give these counts.

| Line | Edges | Errors (missing, extra) |
|---|---|---|
| clean | 20 | 0 |
| right only in the CLK interval that holds each old sampling instant of the byte | 40 in the byte, 12 sent | 38 (5, 33) |
| one CLK period wrong in every chip (equal delays of about 100 us) | 68 | 88 (20, 68) |
| held low until 2.0 ms | 18 | 2 (2, 0) |
| inverted after the release | 20 | 40 (20, 20) |
| one chip late | 20 | 40 (20, 20) |

The review counted 57 edges for the first broken line. That figure came from the old test helper and pattern timing, which were not kept, so the 40 above is from this stand-in alone. As in the review, that line reads 0xB2 at the old sampling instants.

## Other post scripts

benches/reference_post.py reads startup.txt (time, v(en), i(vmeter), v(bgood)) from the reference_startup run. settle_us runs from EN crossing VDD/2 to the last time the current lies outside 5% of its final value, the mean over 290 to 300 us. A current inside the band from EN on is settled at EN, and a final current below 50 nA reads the whole run after EN so that the row fails as a miss rather than a void. bgood_us runs from EN to the first rise of bgood through VDD/2, or to the end of the run.

benches/offset_post.py reads the comparator_offset run log and prints offset_mv, the value of largest magnitude among the lines `offset_NAME_mv = NUMBER`, with its sign. offset_pos_mv and offset_neg_mv must both be present, and a garbled number or a name given two different values fails the run.

## Runs

One chain run at typical and 5 mV was made outside signoff, from a copy of the deck that signoff wrote, with the pattern moved to 1.75 ms, the v(clk) column added and the run ended at 5.1 ms (schematic, 1438 CPU seconds). chain_post.py printed 11 errors (1 missing, 10 extra, 29 edges judged), delays of 113.5 us rising and 85.9 us falling, and decoded_byte 178 (0xB2). Four pulses start inside phase 2, at 0.50 to 0.69 of the CLK period after its rising edge. Three of them end on the next rising edge, and one (at 4.067 ms) returns at 0.73 of the same period. The first of them, at 1.747 ms, comes before the first chip and is skipped as the release edge, so first_edge_ms read 1.6968 and only its fall counts. The other errors are on CLK edges: a rise at 2.828 ms, 36 us ahead of its boundary plus the rising delay, and a clock-long pulse at 4.842 ms after the last chip. The project's own chain deck (pattern from 1.8 ms) was not run with this decoder.

reference_post.py on the reference_startup runs of signoff sim (schematic) printed settle_us of 2.931, 3.403 and 2.567 us and bgood_us of 0.159, 0.328 and 0.114 us at typical, slow_cold and fast_hot. The typical figures equal those of the measures that the deck held before. With the start-up fault's change made by hand in the netlist, it printed settle_us of 100.499 us at typical (the deck's measures gave 100.499 too), 289.950 us at slow_cold and 9.037 us at fast_hot.

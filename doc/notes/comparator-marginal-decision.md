# Comparator: a decision after a marginal one

## Symptom

In the chain at typical and 5 mV, one decision was wrong by 1.8 mV (VSIG 1.28 mV below VTHR at the sampling edge, plus the share of TOFF), one clock after a decision that had resolved late. comparator_offset, which preceded every measured decision with a 30 mV one, printed about 0.6 mV and could not see the case.

## Cause

Two faults found since can each make a decision depend on the one before it. The output flip-flop changed state inside phase 2 when a marginal decision resolved late (comparator-latch-solver.md), and the first inverter's trip point moved with the bias lines that the second and third inverters kick (comparator-bias-split.md). The chain event itself was not rerun, so which of the two produced it is not known.

## Fix

Both faults are fixed at their cause. comparator_offset now also measures the threshold after a marginal decision of each sign (offset_after_high_mv, offset_after_low_mv). The marginal decision is another test of the same search when the last one went the right way, or else the end of the first search's final bracket on that side, which lies within one bisection step of the threshold.

A scratch run at typical, before the bias split and with the present flip-flop, decided +30 mV, then 0.5875 mV (within 13 uV of the threshold, resolving about 1 us into phase 2), then -1.3 mV. The last came out low, as it did after 0.585 and 0.59 mV, and tests at 0.3 and 0.45 mV after the same marginal decision came out low as well. in1, out1 to out3 and the bias lines of a -1.3 mV decision agreed to four digits whether a +30 mV or the marginal decision came before. The mismatch runs at every corner, with offset_after_high_mv and offset_after_low_mv, are in comparator-design.md.

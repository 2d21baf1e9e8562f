# Comparator bench: operating point lost on one mismatch draw

## Symptom

In the first 30-sample mismatch run of benches/comparator_offset.sp at typical, sample 27 failed the operating point of every bisection step. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the node voltages ended as NaN. The same draw reached an operating point in a plain op analysis, where source stepping succeeded, so the case sits at the edge of what the stepping finds.

## Cause

With EN tied high, the operating point has to find the reference's running state and the comparator's bias lines together from nothing, and on this draw the stepping did not reach it. Larger gminsteps, srcsteps, itl1 and itl6 did not help.

## Fix

The deck gives the bias lines a starting guess, .nodeset at 0.27 V for icmp and VDD minus 0.43 V for the cell's pbias, both near their values at every corner. With it the failing draw converged by dynamic gmin stepping, and the nominal result did not change. The present decks also set pbias1 and the three inverter inputs (0.28 V), and skip the plain Newton start (.option noopiter), whose failure would otherwise be reported again when the transient first pauses. The nets pbias, pbias1 and in1 to in3 must keep their labels in the drawn layout, because the decks reach them by name.

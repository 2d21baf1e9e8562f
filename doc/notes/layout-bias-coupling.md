# Layout: clocked spine columns beside the bias lines

## Symptom

The first drawing of the comparator core passed DRC and LVS, but on the extracted netlist comparator_timing (typical, nominal die) read a droop of 3.8 mV over phase 2 and a first-switch step of -1.16 mV, against 0.1 and 0.3 mV. pbias moved by -3.1 mV and pbias1 by -1.6 mV during phase 2, where the schematic moves them by a few microvolts. comparator_offset stopped at typical with a timestep too small on the reference's degeneration node.

## Cause

Every net shared by two rows ran on a metal2 spine column through the whole height of the cell, in the order of first use, 0.8 um apart. The extraction put 8 to 11 fF between neighbours such as fb1_b and pbias, CMP and pbias1, and CLK and IBIAS, and the bias lines took each clock edge. In the channels the tracks were packed by position only, so bias tracks also lay beside clock tracks.

## Fix

The spine columns are grouped, steady nets first, then the two supply straps, then the clocked nets, 1.2 um apart, and each runs only between the channels that use it (clocked ports leave at the bottom edge, the others at the top). In each channel the clocked tracks take the bottom band, the ground track runs the channel's length above them, and the swinging analog nets, the steady lines and in1 follow upward. The couplings from clocked nets to the bias lines fell below 0.1 fF, pbias moved by -0.2 mV, and the droop and first-switch step fell to 0.61 and -0.48 mV. The rest of the droop came from in1's neighbours in the capacitor array (layout-in1-feedback.md).

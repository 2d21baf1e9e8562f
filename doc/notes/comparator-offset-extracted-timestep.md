# Comparator offset bench: timestep stops on the extracted core

## Symptom

On the extracted core, comparator_offset stops with a timestep too small in a few runs of its 90 (30 samples at each corner), where the schematic ran all 90 with the same deck. The node named is one of the reference's (en, enb, nbias, pbias or icmp). In the runs examined the stop came in phase 2 of a marginal decision near the end of the bisection: out3 creeps through the output gate's threshold over microseconds on 0.5 us steps, then gate_b, data and the flip-flop's master switch within nanoseconds, and the step collapses. A run that stops has no offset, and signoff does not count it.

## Attempts

Each setting was run on all 90 draws or on the draws that had stopped before, and each moved which draws stop rather than ending the stops.

| Change | Runs stopped |
|---|---|
| drawing of commit b8780b8, deck as before | 1 of 90 |
| abstol 1e-13, as in the chain | 7 of 90 (the .ci/run of commit b8780b8) |
| abstol 1e-14 | 3 of 52 |
| gmin 1e-15 | 4 of 90 |
| KLU in place of the sparse solver | 3 of 90 |
| itl4 100 | the same draws stopped |
| trap integration, 0.5 us steps | 10 of 71 |
| backward Euler (maxord 1), on the three draws that stopped at 0.2 us | 0 of 3, at 3.5 times the analysis time, so not run on all 90 |
| dummy units drawn without the MIM dielectric (19 shorted cap_cmim with the kit's 55 mOhm series resistor left the netlist) | 3 of 90 |
| IBIAS kept below the ground track of its channel (5.5 fF to nbias fell to 0.6 fF) | 4 of 81 |
| output gate beside the third inverter and the second and third switches swapped, which removed 0.8 fF of positive feedback from out3 to in2 and 11.7 fF from ph2 to out3 | 9 of 52 |
| and steps of at most 0.2 us | 4 of 90 |

With the positive-feedback couplings taken out of the extracted netlist of four stopped draws, all four ran, so the regeneration of the last stages takes part, but no change of the drawing ended the stops.

## Measures kept

The deck holds its step to 0.2 us (the fewest stops measured, at about 1.6 times the analysis time), and the drawing keeps the output gate beside the third inverter, the switch order, IBIAS's place in its channel and the dummies without MIM dielectric, each for its own coupling. The runs that still stop are counted in signoff/pending under comparator_offset/schematic. signoff prints no statistic while a run is void, so the datasheet's mean and sigma are taken from the runs that reached a decision, and say how many those were.

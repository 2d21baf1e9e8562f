# Layout: positive feedback in the drawn comparator core

## Symptom

On the extracted core, comparator_offset stopped with a timestep too small in runs the schematic ran through (comparator-offset-reference-nodes.md). With the drawing of commit dc35c1d, 7 of fast_hot samples 1 to 17 stopped (signoff sim, samples 3, 6, 7, 11, 12, 15 and 16). Six stops came in phase 2 of a marginal decision, with out3 at the output gate's threshold (0.46 V) and gate_b, data and the master moving through mid-rail, and one 31 ns after CLK rose, while fb1, d1 and fb23 switched. The last accepted steps were 15 to 30 ns long. A run that stopped (fast_hot sample 7 of the second drawing below) ran through when the transient was paused 8 ns before the stop and resumed, so each stop hangs on one step.

## Cause

The wiring closed loops of positive feedback that the schematic does not have. A stub of a later stage crossed the track of an earlier node that moves the same way, and the gain between the two nodes made up for the small capacitance.

| Loop | Coupling, commit dc35c1d | Node capacitance | Gain to the coupled node |
|---|---|---|---|
| data into out3 | 0.144 fF | 12.8 fF | 860 (out3 to data, DC, fast_hot) |
| gate_b into in3 | 0.108 fF | 30 fF and C3 | the third inverter's times 36 |
| out3 into in2 | 0.063 fF | 24 fF and C2 | the second and third inverters' |
| in3 and out2 into in1 | 0.123 and 0.083 fF | C1 | the three inverters' |
| master_back into master | 1.282 fF | 67 fF | 190 (master to master_back, DC, fast_hot) |
| fb23 into fb1 | 2.10 fF | 30 fF | d1's and fb23's inverters |
| ds into d1 | 1.78 fF | 6.8 fF | fb23's and ds's inverters |

The master loop alone has a gain of about 3.6 where master crosses the NAND's threshold (0.69 V at fast_hot). Such a loop snaps, and a step of tens of nanoseconds across the snap leaves Newton no solution near the last point. The sequencer's two loops act at the CLK edges, where fb1 rises through two long pmos devices and d1 and ds rise through one each.

With the couplings of the output path (data, gate_b and out3 into the stages before) and of the first stage (in3 and out2 into in1) taken out of the extracted netlists of the seven stopped draws, all seven ran. With only the first stage's two, or only the output gate's three, six of the seven ran, and with all five at half their value, all seven ran. With the master's couplings alone taken out, six ran, and sample 6 stopped later at a CLK rising edge in the sequencer.

## Fix

Drawing and flip-flop, commit 35adeb2:

- The output gate stands beyond the third inverter, data's inverter outermost, with the third switch beside the third inverter. Its wires end short of in3's and in2's pins.
- in2, out2 and in3 take a band of their own above in1, between two ground tracks, so that in1's stubs from the rows below do not cross them. The first inverter's pmos gate and the array's exit still cross them.
- The second switch is drawn with in2 on the dummy's side, since out2 beside the dummy's stubs raised in1 to out2 to 0.19 fF.
- The flip-flop's keeper is a clocked inverter with its clock devices on the master side (Mk2n, Mk2p) in place of an inverter and a transmission gate. Nothing that follows master_out while CLK is low reaches master, and keeper_n takes the bottom band of its channel.
- fb1's spine column no longer stands beside fb23's, and ds takes the bottom band of the logic channel.

| Coupling | commit dc35c1d | commit 35adeb2 |
|---|---|---|
| data to out3 | 0.144 fF | 0 |
| gate_b to in3 | 0.108 fF | 0 |
| out3 to in2 | 0.063 fF | 0 |
| in1 to in3 | 0.123 fF | 0.056 fF |
| in1 to out2 | 0.083 fF | 0.056 fF |
| master to master_back | 1.282 fF | no such net |
| master to keeper_p, keeper_n | none | 0.103 and 0.061 fF |
| fb1 to fb23 | 2.10 fF | 1.30 fF |
| d1 to ds | 1.78 fF | 0.092 fF |

keeper_p and keeper_n follow master_out in one direction only and then float, so their coupling closes no loop of gain near one. The rest of fb1 to fb23 is three crossings in the logic channel and the neighbouring drivers in the row.

The order of the spine's phase columns moves the first switch's balance. Columns in the order CLK, ph2_b, CMP, fb1, ph2, fb23, sample_b, sample gave -481 uV at fast_hot, fb1 and CMP swapped from the original order -290 uV, and the committed order (CLK, CMP, fb1, ph2_b, fb23, ph2, sample, sample_b) -86 uV.

## Runs

comparator_offset at fast_hot, samples 1 to 17, signoff sim:

| Drawing | Runs stopped |
|---|---|
| commit dc35c1d | 7 of 17 (3, 6, 7, 11, 12, 15, 16) |
| output gate reordered and second stage above in1 | 3 of 17 (7 and 8 in phase 2, 15 at a CLK rising edge) |
| and the clocked keeper and the second switch turned | 1 of 17 (5, at a CLK rising edge, with d1 kicked to 1.39 V and falling) |

comparator_timing on commit 35adeb2:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| gap_ns | 8.47 | 11.55 | 6.82 |
| tau_us | 0.134 | 0.185 | 0.102 |
| first_switch_uv | +41 | +64 | -86 |
| droop_uv | 38 | 37 | 79 |
| toff_uv | 514 | 502 | 525 |

DRC, LVS and the planted layout fault (layout_dummy_gate, caught by LVS) pass on commit 35adeb2.

comparator_offset on commit 35adeb2, 30 samples at each corner (signoff sim, extracted core):

| Corner | Runs with a decision | Mean | Sigma | Mean plus three sigma | Widest bracket |
|---|---|---|---|---|---|
| typical | 30 of 30 | 0.639 mV | 0.020 mV | 0.699 mV | 20 uV |
| slow_cold | 29 of 30 | 0.597 mV | 0.011 mV | 0.630 mV | 20 uV |
| fast_hot | 30 of 30 | 0.711 mV | 0.030 mV | 0.801 mV | 20 uV |

## State

slow_cold sample 6 still stops, at 699.333 us, in phase 2 of a decision near the threshold. The steps were at the 0.2 us limit while out3 crept through 0.44 V, and the last accepted step (164 ns) took gate_b from 0.85 to 0.65 V as data began to rise. No coupling of a later node back into the chain remains above 0.06 fF apart from the keeper's inner nodes into master (0.10 and 0.06 fF), and the cause of this stop was not found. The sequencer's fb1 to fb23 (1.30 fF) was not taken further, and no stop at a CLK edge came in these 89 runs.

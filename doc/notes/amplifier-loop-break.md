# Amplifier: loop gain measurement

Cf, the feedback resistor and the output stage all sit on VA inside the cell, and the cell's ports are fixed, so amplifier_loop cannot put a series element between the output stage and the feedback network. It opens the loop in two AC runs instead, each forcing one node through 1 F, which leaves the operating point alone:

1. sum is forced, and VA/sum gives the forward gain with VA carrying the whole network and the detector load.
2. VA is forced, and sum/VA gives the feedback factor with the coil and the input stage attached.

The loop gain is minus their product. sum is an internal node, reached as xamp.sum, so renaming it in the schematic breaks the testbench.

As a cross-check, a scratch copy of the cell with the output stage split from VA was opened by a 1 GH inductor and a 1 F injection capacitor (reference netlist with VCM 0.65 V):

| Corner | Forcing, phase margin | Forcing, crossover | 1 GH break, phase margin | 1 GH break, crossover |
|---|---|---|---|---|
| typical | 80.0 deg | 434 kHz | 84.2 deg | 448 kHz |
| slow_cold | 81.3 deg | 310 kHz | 85.0 deg | 318 kHz |
| fast_hot | 78.5 deg | 591 kHz | 83.1 deg | 614 kHz |

The forcing method loads the output with Cf returned to a grounded sum, so it reads about 4 degrees lower. The testbench keeps it because it is the conservative one.

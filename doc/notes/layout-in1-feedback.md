# Layout: the second stage coupled back into in1 through the capacitor array

## Symptom

With the clocked lines kept off the bias lines, the droop over phase 2 on the extracted core was 169, 307 and -34 uV at typical, slow_cold and fast_hot, against 100 uV, while the schematic gives -7, -7 and +51 uV. The bench's gain figure (in1 per volt of input) read 1.04 to 1.35, above the 0.89 of the schematic.

## Cause

C2 and C3 sat in the bottom row of the array, under C1, with their top plates (in2, in3) 1.84 um from in1's TopMetal1 and C3's bottom plate (out2) beside it. The extraction put 1.3, 1.3 and 1.5 fF between in1 and in2, in3 and out2. out2 follows in1 with the gain of two stages, so that path is positive feedback: as the stages resolve during phase 2, in1 is pulled after them. With those three capacitors taken out of the extracted netlist, the same bench read -29 uV at typical and -45 uV at slow_cold, and a gain of 0.81.

## Fix

C1 and Cofs keep the array, with a dummy in every other slot of the bottom row, and C2 and C3 sit in a row of their own beside it, mirrored about its centre with a dummy at each end. in1's coupling to in2, in3 and out2 fell to 0.10, 0.09 and 0.18 fF, and the droop to 3, -1 and 41 uV.

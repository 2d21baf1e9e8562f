# Layout: C1 split between the threshold and the rest level

C1's ten units sit in the middle two rows of the array, with their own bottom plates on two nets: threshold_units of them (the variable at the top of layout/arbwake_comparator.tcl, and the m of C1_thr in the schematic) on plate_thr, and the others on plate_rest. Each plate has its own signal switch pair (sample, sample_b) and its own phase 2 pair (ph2, ph2_b) to VTHR or VREST. The comparator decides VSIG against VREST + k (VTHR - VREST), with k the share of C1 on plate_thr.

The groups take whole columns, mirrored about the centre column, so that a gradient along the rows does not move k. For 5 units the unpaired one is the upper unit of the centre column, strapped along its row to its neighbours, and its lower partner drops through the Cofs slot. The two groups then share one column centre, and their row centres differ by 0.2 pitch.

| threshold_units | columns on plate_thr (from the left, rows 1 and 2) | in1 to plate_thr | in1 to plate_rest | k from the extraction |
|---|---|---|---|---|
| 4 | 2 and 4 | 3.50 fF | 5.50 fF | 0.3998 |
| 5 | 2 and 4, and the upper unit of 3 | 4.25 fF | 4.75 fF | 0.4995 |
| 6 | 1, 3 and 5 | not printed | not printed | 0.6 by count |
| 7 (kept) | 2 and 4 of row 1, all of row 2 | not printed | not printed | 0.7 by count |

The couplings come from comparator_timing (typical, extracted, commit 1b65e18 and the same script with 4 units), and k is taken with the model's 49.99 fF per unit. Both builds are DRC clean in the kit's KLayout deck and match in netgen.

Each lower unit's bottom plate leaves through a 1 um Metal5 lane in the dummy below it. Those dummies carry no Metal5 strap across the lane, so each ties its Metal5 to its own TopMetal1 through a TopVia1 and joins the ring on TopMetal1.

The benches drive VREST from 0.4 V through 100 kOhm with 6.6 pF, for the detector's replica pole. Its 0.66 us time constant is still recovering from the plate's charge 1 us into phase 2, and the droop over phase 2 rose from 6 to 39 uV at typical and from 49 to 83 uV at fast_hot (comparator_timing, extracted), against 100 uV. With VREST driven through 1 kOhm in the same deck the typical droop read 18 uV.

Seven units cannot be placed in mirrored whole columns: a rest unit in the upper row has no tab of its own and reaches its group only through a rest unit beside or below it, and the first plan with the rest unit in the centre of the upper row left it floating (LVS: one cap_cmim bottom plate on a net of its own). The three rest units therefore take columns 1, 3 and 5 of the lower row, and the threshold group's row centre sits 0.71 pitch above the rest group's. A linear gradient of the MIM capacitance along the columns then moves k by the gradient over 0.71 pitch times k (1 - k), far below the replay's step in k. The seven-unit build is DRC clean in the kit's KLayout deck and matches in netgen (`signoff run signoff/arbwake_comparator.toml --only drc,lvs`).

# Detector rest replica

The comparator decides vsig against vrest + k (vthr - vrest), so the detector gives a rest level on its own output VREST (pin order VDD VSS IBIAS VCM VA VSIG VREST). VREST is the common source of a copy of the detector's pair at four times its width and four times its tail current, so it sits at the idle level of vdet at equal current density. The copy's VA-side device takes its gate from VA through a 20 us low-pass, so the amplifier's output offset, which reaches M3 at dc, moves both levels alike.

| Device | Size | Role |
|---|---|---|
| R2, C7 | rppd 0.5 um wide, 80 segments of 96 um (4 MOhm), cap_cmim 5 pF | va_rest, the dc level of VA without the carrier |
| M10 | 32 fingers of 2 um by 8 um, gate on va_rest | four times M3 and M13 together |
| M11 | 32 fingers of 2 um by 8 um, gate on VCM | four times M4 |
| M12, M12B | eight diode fingers each, in series | four times the pair's tail |
| D3 | isolbox, four times D1 | the copy's well, bulk on its source like the pair |
| C8 | cap_cmim 5 pF | holds VREST against the charge of C1's rest units |

VREST has no second pole of its own. Its gates carry no carrier, and a pole equal to vsig's (1 MOhm and 10 pF) would hold a kick from C1 for 10 us, which the comparator's phase 2 does not allow. VREST is held by the copy's own transconductance (about 2.5 uS at typical) on about 7 pF.

## Matching

An error of VREST upward costs sensitivity only. Downward, (1 - k) times the error must stay below TOFF's share of the threshold, so vrest minus the idle level of vsig must stay above -0.8 mV at the mean minus three sigma. The kit draws a threshold of 3.9 mV um over the square root of the area for each sg13_lv_nmos instance, and fingers of one instance share that draw. From that figure the sources are estimated as follows:

| Source | Sigma at typical |
|---|---|
| the pair, M3 with M13 against M4, 128 um2 each | 0.24 mV |
| the copy's pair, four times the area | 0.12 mV |
| the pair's tail, 512 um2 in strong inversion (nUT gm/I about 0.67) | 0.11 mV |
| the copy's tail | 0.06 mV |

The pair's own mismatch is the floor. The pair cannot grow much further, because the gate of M3 couples the carrier into vdet: at 256 um2 a device, the 5 mV step fell by 4.6% and its carrier ripple rose to 0.40 mV in detector_step at typical (schematic).

The averager's gate leakage enters vsig and raises it by about 0.07 mV at fast_hot (1 MOhm of R1 plus the pair's 1/gm). The release switch's leakage at rest pulls vdet down and raises the offset (see Failures).

## Results

rest_offset (signoff sim, schematic, 30 mismatch samples a corner) runs the reference, the amplifier with the coil at LFIN and no carrier, the detector and the averager for 2 ms, and prints vrest minus vsig averaged over the last 100 us. The comparator is represented by its input capacitance only (0.5 pF on vsig and, in the runs below, 0.3 pF on vrest for four rest units; 0.2 pF for the three of the present split), because with no carrier it draws no dc current from either. A sample takes 4.8 to 6.1 CPU-seconds on average.

| Corner | Mean | Sigma | Mean minus 3 sigma | Mean plus 3 sigma | Samples |
|---|---|---|---|---|---|
| typical | 0.117 mV | 0.259 mV | -0.660 mV | 0.894 mV | -0.365 to 0.648 mV |
| slow_cold | 0.141 mV | 0.266 mV | -0.656 mV | 0.938 mV | -0.339 to 0.688 mV |
| fast_hot | 0.562 mV | 0.254 mV | -0.199 mV | 1.324 mV | 0.064 to 1.076 mV |

The row rest_offset holds the result between -0.8 and 1.5 mV. At fast_hot the mean is higher because the release switch leaks 0.33 nA from vdet there (about 0.4 mV, scratch run of the nominal die) and the averager's leakage is highest.

A charge of 0.12 pC (0.3 pF carried 0.4 V) put into VREST at typical raised it by 16.2 mV. The step was 4.5 mV after 5 us and 0.67 mV after 10 us, and VREST then sat 0.18 mV low at 15 us, because the step couples into va_rest and VCM through the copy's gates and they recover more slowly (scratch run of the cell with the reference and amplifier, schematic, with the charge from a current pulse). That charge flows only when vthr sits far above vrest, on a strong carrier. At 5 mV the charge is about a hundred times smaller.

## Amplifier load

The pair's larger gates and the copy's low-pass load VA. amplifier_loop (signoff sim, schematic) then gave a closed-loop gain of 10.04, 9.68 and 10.03 at typical, slow_cold and fast_hot (9.95, 9.64 and 9.77 before) and a crossover of 374, 270 and 504 kHz. Its printed phase margin reads 434.9, 437.5 and 431.4 degrees, because the bench's continuous phase now starts one turn higher. A scratch copy of the bench that takes the phase with ph() in place of cph() gave 74.9, 77.5 and 71.4 degrees (80.4, 81.8 and 78.4 before). averager_step gave tau_us = 246.2 at typical (243 before).

## Failures

The first copy's tails were single devices of 4 um by 128 um and 16 um by 128 um, at the diode finger's w/l but twice its length. Because the diode's fingers are 64 um long, the longer tail carried about 1.4 times the current that a finger carries, and the 5 mV ripple rose from 0.29 to 0.38 mV (detector_step at 1.8 ms, typical, schematic). The tails are now diode fingers, two over two in series, which keeps the finger's length and gives one finger's current at four times its area.

When the VA-side fingers were 2 um wide and M4's 4 um wide, the VA side carried 25% less than M4 at rest (scratch run, typical), and the offset rose to 5.4 mV. Every finger of the pair and of the copy is now 2 um wide.

The first release switch, 0.15 um by 16 um below the release tail, leaked 1.07 nA at fast_hot and put the offset at 1.89 mV mean (rest_offset, 30 samples, fast_hot), over the 1.5 mV upper limit at three sigma. Narrow devices have a low threshold in this kit. A switch of 0.5 um by 64 um above the tail brought the nominal die to 1.04 mV, and a deliberate 1% extra width of the copy (about 0.3 mV upward) was then removed.

An R2 of 8 MOhm with 2.5 pF loads VA half as much and gave back 0.2% of the 5 mV step at slow_cold (11.521 against 11.495 mV, detector_step at 1.8 ms). It raised the fast_hot mean to 0.829 mV, and mean plus three sigma to 1.595 mV (rest_offset, 30 samples), because leakage into va_rest drops across R2 and moves VREST by half of it. R2 stays at 4 MOhm, where the same leakage still accounts for about 0.13 mV at fast_hot.

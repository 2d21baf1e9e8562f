# Layout: in1 coupled to offset_plate beside Cofs

## Symptom

On the first drawn core (commit 1ed30dc) the extraction held 0.615 fF from in1 to offset_plate, about a quarter of Cofs, and comparator_timing (typical, extracted) read a TOFF share of 666 uV against the schematic's 516 uV.

## Cause

Cofs sat in the centre slot of the array under a TopMetal1 rectangle of in1 that covered most of its Metal5 bottom plate, with in1's own exit (a Metal5 island and its drop) 0.6 um from that plate. In the channel offset_plate ran on a track below in1, so the three stubs that bring in1 up from the nmos row crossed it. A probe with Cofs and its strap taken out of the drawing left 0.10 to 0.14 fF of wiring.

The rest comes from Cofs itself. Its MIM is 1.25 um, under the 1.64 um TopMetal1 minimum width, so the generator draws a 1.64 um top plate that overhangs the MIM by 0.2 um over a Metal5 plate that, by the 0.6 um enclosure rule, reaches 0.4 um further. Magic extracts about 0.21 fF from that overhang, beyond the 40 aF/um perimeter term of the kit's cap_cmim model.

## Fix

The centre slot now holds Cofs at the left, the Metal5 tab of the C1 unit above it in the middle (a driven plate between the two nets), and in1's exit at the right. in1 reaches Cofs only through a 1.64 um TopMetal1 strip from above. offset_plate takes the top track of the channel above a ground track, where only the first inverter's pmos gate crosses it, and lands left of in1's drop, so in1's track does not run under it.

Because the overhang cannot be drawn away, Cofs is drawn at 1.17 um in both the schematic and the layout, so that its model value (2.24 fF) and the 0.30 fF that the extraction adds restore the planned 2.54 fF. Taking the remaining in1 to offset_plate coupling out of the extracted netlist moved the TOFF share from 584 to 519 uV, so one femtofarad is worth about 210 uV.

| Drawing (comparator_timing, extracted) | in1 to offset_plate | toff_uv typical | slow_cold | fast_hot |
|---|---|---|---|---|
| first drawn core, Cofs 1.25 um | 0.615 fF | 666 | | |
| centre slot rearranged, Cofs 1.25 um | 0.342 fF | 566 | | |
| offset_plate on the top track, Cofs 1.25 um | 0.306 fF | 584 | | |
| Cofs drawn 1.17 um (commit 1b65e18 and later) | 0.301 fF | 521 | 510 | 532 |

The schematic's TOFF share falls with the smaller Cofs, to about 455 uV by the ratio of the model values, since the schematic does not hold the overhang. That figure was not simulated.

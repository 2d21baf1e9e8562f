# Comparator: the first inverter gets its own bias lines

## Symptom

With the present phase generator and flip-flop, and all three inverters still starved from one pbias and one nbias, the offset at slow_cold came out near 0.05 mV where the named parts (TOFF, switches, droop) add up to 0.51 mV, and the threshold after a -30 mV decision lay above +0.125 mV while the one after a +30 mV decision lay below it. In phase 2 of a decision near the threshold, out1 drifted by 30 mV with in1 held, and the second and third inverters turned back partway through the phase. Two runs there stopped with a timestep too small in phase 2. In the one examined, the third inverter was crossing its trip point on 150 to 250 ns steps.

## Cause

The first inverter's current is set by its starving pmos in weak inversion, so its trip point follows pbias almost volt for volt. When the second and third inverters swing, the channel charge of their starving devices moves pbias and nbias, and the decoupling capacitors only slow the recovery. Over 2.5 us of phase 2 at slow_cold pbias fell by 1.4 mV and nbias rose by 0.5 mV, which moved the first trip point by about a millivolt, more than the input being decided. The first inverter then pulls the later stages back, so a decision near the threshold depends on the one before and resolves slowly, which is also where the solver stopped.

## Fix

The first inverter now has its own lines, pbias1 and nbias1, from its own filter, mirror and pmos diode, each with a 10/10 um MOS capacitor. The second and third inverters keep pbias and nbias. A kick on nbias reaches nbias1 only through both filters and the diode node IBIAS, and pbias has no path to pbias1 at all. The bias current rises by one mirror branch, about 145 nA at typical.

With the split (nominal die, schematic, comparator_offset): slow_cold reads 0.516 mV after +30 mV and 0.555 mV after -30 mV, against 0.516 and 0.555 at typical, and the slow_cold sequence that had stopped ran through. The mismatch runs at every corner are in comparator-design.md.

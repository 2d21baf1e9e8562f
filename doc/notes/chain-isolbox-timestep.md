# Chain: a start-up stop on the averager's isolbox

## Symptom

In make phases (doc/records/phases_5mv.txt), the chain at 5 mV typical with the CLK 17.2 us later than the bench's own phase stopped at 98.2 us with a timestep too small, trouble on `xdut.xaverager.xd1.xdpwdnw.dinner`. The other 15 phases ran to their end. 98.2 us is a rising CLK edge during start-up, while the averager's buffer node (the isolated p-well of its input pair) falls smoothly from 0.59 to 0.45 V after enable. Nothing in the circuit moves fast there, and the junction is reverse biased by 0.75 V.

## Cause

The kit's isolbox is a subcircuit of diodes, and its p-well to deep n-well diode (dinner) has a series resistance of 500 kOhm and no junction capacitance of its own (the capacitance sits in a separate diode). ngspice gives that diode an internal node behind the resistance with no capacitance to anything, and the stop is reported on it. The iteration itself was not traced, so how the step collapses there is not known, but the case runs through once the absolute current tolerance is tightened (below). The xtrtol=7 attempt of chain-profile.md stopped on the same element.

## Fix

The chain bench runs with abstol = 1e-13 A. A scratch run of the failing case to 400 us ran through with abstol at 1e-13 and also with gmin at 1e-11; the tighter current tolerance was kept, because it only makes the solution stricter. Against abstol 1e-12 at the bench's own phase (typical, 5 mV, signoff sim), it moved vsig minus vthr at every CLK falling edge after 1.7 ms by at most 0.005 mV, gave the same errors and delays, and took 839 s of analysis time against 785 s. The failing phase then reached its end and scored 2 errors, from the threshold (chain-edge-spread.md).

The records in doc/records/ were made with abstol at 1e-12, before this change. One more run there, the chain with CLK 3% slow (31.785 kHz), stopped at 1.467 ms on a rising CLK edge with no cause reported by ngspice. Run again with abstol at 1e-13 it reached its end with 2 errors (signoff sim, typical, 5 mV).

## The step benches

With the drawn comparator as their load, detector_step at typical stopped at 1.806 ms (0.85 us into phase 2, just after the 5 mV burst ends) and averager_step at slow_cold at 3.24 ms, both with a timestep too small on `xdetector.xd1.xdpwdnw.dinner` at abstol 1e-13 (signoff sim, commit d62f58c). Two scratch variants of averager_step stopped on the same element as well (averager-corner-spread.md). Both benches now run at abstol 1e-14, the stricter setting. detector_step at typical then reached its end, and so did gmin at 1e-11, which was not kept. averager_step gave the same time constants as at 1e-13 to 0.03 us at typical and fast_hot, and ran at every corner in the .ci/run of commit e67f9d8. The node is named because it comes first in the deck, so the stops may start elsewhere. The comparator's feedback loops (comparator-layout-feedback.md) were found later and were not checked as the cause.

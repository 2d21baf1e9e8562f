# Comparator: shared bias lines moved the first trip point

## Symptom

The first bisection of the comparator found an offset of -5.2 mV on a die without mismatch, where charge injection and TOFF account for well under 1 mV. Near the trip point the three inverters went into a slow relaxation oscillation during phase 2, with a period of about 10 us.

## Cause

All three inverters are starved from the same two bias lines, IBIAS and pbias, which are high-impedance diode nodes (about 150 and 250 kOhm). When the second and third inverters resolve in phase 2, the channel charge of their starving devices changes and is dumped into those lines. The first inverter is open-loop at that moment and sits within a millivolt of its trip point, so the small change in its own starving current moves its trip point by several millivolts. The first version used starving units of 1/4 um with up to eight units per device (32 um2 of channel on IBIAS per inverter), which made the kick large.

## Fix

The bias units were shrunk to 0.5/4 um, which cuts the coupled channel area by four, and both bias lines got a 10/10 um MOS capacitor (to VDD for pbias, to VSS for the NMOS gate line). The NMOS gate line was later also separated from IBIAS by a long NMOS in triode, so the kicks no longer reach the reference either. With either capacitor alone the decisions were already correct to within 0.5 mV. A nominal die now shows an offset of 0.57 mV at typical, of which 0.51 mV is the share of TOFF.

The decoupling alone was later found short at slow_cold, and the first inverter now has bias lines of its own (comparator-bias-split.md).

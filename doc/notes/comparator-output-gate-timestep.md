# Comparator: a starved output gate stopped the bench near the trip point

## Symptom

With arbwake_reference supplying IBIAS, the bisection in benches/comparator_offset.sp stopped with 'timestep too small' in about one step in five. It happened only in the last steps, where the input is within 0.1 mV of the trip point and out3 crosses the gate threshold slowly during phase 2. The node named in the message was always one of the reference's (en, enb, nbias), and any small change to the deck moved or removed the failure. With an ideal 250 nA source the same bisection ran clean. Repeating a failed step with another method or a shorter maximum step found an answer, but signoff voids a run on any such message, so that was no fix.

## Cause

The gate between out3 and the flip-flop was a NAND and an inverter, each starved by a one-unit PMOS from pbias (about 72 nA) to stop crowbar current while out3 sits at its trip point. When out3 crosses the NAND threshold, both gate outputs become high-gain nodes with only a few femtofarads on them, and the coupling into pbias and IBIAS reaches the reference's high-impedance core. That combination, not a fault in either circuit, is what the solver failed on.

## Fix

The starving devices were removed and the NAND and inverter were drawn with 0.15/1 um devices. The long channels hold the crowbar current below 1 uA (0.7 uA at typical with out3 near mid-rail), which happens only for inputs within a few tens of microvolts of the trip point and only in phase 2. In phase 1 the NAND's phase 2 NMOS is off, so out3 at its trip point draws nothing. A sweep of 38 single decisions within 0.1 mV of the trip point, from both overdrive signs, then ran without a failure.

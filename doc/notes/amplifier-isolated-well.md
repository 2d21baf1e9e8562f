# Amplifier: isolated wells for the resistor rejected

To remove about 70 mV of body effect from the replicas, M20 to M23 were tried in isolated p-wells (isolbox) with each bulk on the outer node of its half. With the well of M22 on sum, the reverse leakage of the well diode from VDD charged sum above VCM while EN was low. After enable the amplifier then started in the direction in which the resistor carries only its replica current, and at slow_cold VA stayed at 0 V for the whole 2.4 ms run. With that well moved to vcm_copy, the operating point with EN low failed to converge at the isolbox diode on VA.

The headroom was recovered by the unit size instead (see amplifier-replica-headroom.md). Note that the cell relies on sum resting below VCM while EN is low. The resistor then conducts hard during start-up, because gate_sum is referenced to VCM and sum is far below it. Only n+ junctions to the substrate load sum, so it rests near VSS.

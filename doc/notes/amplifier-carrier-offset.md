# Amplifier: carrier-dependent shift of VA under mismatch

A 10 mV carrier swings VA by about 95 mV, which drives the feedback resistor well past its linear range of a few UT. The mean of VA then settles where the two saturation currents of the resistor balance, so mismatch between M22 and M23 (and between their replicas and current sources) moves the mean while the carrier is on. The shift follows the envelope of the carrier.

Twelve mismatch draws at typical (scratch transients, mos_tt_mismatch, two netlist orders of six seeds) gave these shifts of the mean of VA, carrier on against carrier off:

| Carrier | Mean | Sigma | Range |
|---|---|---|---|
| 10 mV | +2.0 mV | 5.8 mV | -9.2 to +8.9 mV |
| 5 mV (six draws) | +0.6 mV | 1.3 mV | -1.0 to +2.3 mV |

The DC offset of VA against VCM over the same draws ranged from -1.7 to +3.3 mV.

Resistor units of four times the area (w=2u l=4u) gave a sigma of 5.1 mV at 10 mV over six draws, but the pole of gate_out (gate_out against VA, with VA forced) fell from 3.9 MHz to 1.1 MHz at typical. The nominal shift then grew to +3.5 mV at 10 mV and to +141 mV while clipping at 100 mV, so they were not adopted. At fixed current density, the unit's area times that pole is set by the resistor's current, so better matching needs a lower resistance or a slower gate_out.

A detector that compares VA with VCM sees this shift as part of its step.

# Chain: the 100 mV run stops at slow_cold

The chain at 100 mV and slow_cold (signoff sim of commit 3e77c39, schematic) stopped with "timestep too small, cause unrecorded" at 1.90 ms, during the second preamble chip. At 100 mV the amplifier clips from rail to rail and the detector follows the peak, so VSIG and the averager's bootstrapped gate move by hundreds of millivolts each chip. Earlier typical runs at looser tolerances stopped in the averager's isolbox diodes during carrier bursts, which points at the same stage. The cause is not found yet, and errors_100mv stands in signoff/pending.

# Chain: the 100 mV run stops at slow_cold

The chain at 100 mV and slow_cold (signoff sim of commit 3e77c39, schematic) stopped with "timestep too small, cause unrecorded" at 1.90 ms. The run was repeated on commit c047eb4 with the same deck to find the instant. It stopped at 1.89684 ms, 9 ns after a falling CLK edge (61.5 periods after the first rising edge), as the phase generator opens the first feedback switch and starts phase 2. At that instant VSIG was 0.817 V and VTHR 0.731 V on a 1.08 V supply, with CMP high. The front end alone had run cleanly to 4.35 ms under the same settings (design review, D5), so the stop belongs to the comparator at the top of its input range, where the NMOS halves of its input switches barely conduct.

With the present detector (a release pair on Cs) and comparator (no closed latch in its flip-flop, the first inverter on its own bias lines), the same case ran to its end in the .ci/run of commit e3e4d32. It scored 2 errors, both from the first preamble rising edge coming 46 us early (chain-edge-spread.md).

Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who read only the
specification and the plan and worked concrete cases through it. Each fault below was shown with a
failing case. The fix is in the design, and the last column names the run that covers it here, or
the work that will.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 20 nA tail on 10 pF leaves 1.8 mV of 125 kHz ripple at the detector output at 5 mV, 20% of
       the step, and the comparator samples it at a phase that walks 293 degrees each clock.
     - blocks errors_5mv
     - A second, linear pole of about 10 us after the detector feeds both the comparator and the
       averager. The model carries the ripple, the I/C fall and the pole.
     - chain (errors_5mv, errors_10mv). The 16-phase sweep and the model's ripple term are not built
       yet and stand in signoff/pending.
   * - R2
     - With the pair's bulk on VSS the detector step is n times smaller (6.2 mV instead of 8.7 mV at
       5 mV), and 28 of 32 phases fail at 5 mV.
     - blocks errors_5mv
     - The pair sits in an isolated p-well with its bulk on the common source.
     - chain at 5 mV. The detector's step at every corner will be printed by the model bench, which
       is not built yet.
   * - R3
     - The TOFF share and the first switch's charge injection add to 2 mV when their signs agree,
       above the 1.7 mV margin at 5 mV.
     - blocks errors_5mv
     - The first switch's residual injection is held to 0.3 mV by its dummy, its sign is stated, and
       TOFF = 0.1 V sets a net +0.5 mV.
     - comparator_offset prints the offset of every sample. The threshold against TOFF sweep is not
       run yet.
   * - R4
     - In phase 2 the far plate of C1 floats, so the averager sees about 0.8 GOhm, not 61 MOhm, and a
       triode sized for the phantom load gives 0.40 to 0.48 ms.
     - degrades margin
     - The triode is sized at 25 MOhm alone.
     - The averager's time constant with the comparator attached, to be printed by the model bench
       (not built yet).
   * - R5
     - The third inverter rests at its trip point through phase 1 and drives the flip-flop's static
       input, drawing 1 to 3 uA and risking metastability.
     - degrades supply current
     - The third inverter is gated by phase 2.
     - chain (supply_current).
   * - R6
     - At 50 to 100 mV the amplifier clips, the detector follows the peak, and a triode averager with
       75 mV of overdrive saturates, leaving vthr behind for milliseconds.
     - fails the 10 mV and up requirement
     - The swing of vsig is bounded or the averager and second pole are linear over it.
     - chain at 100 mV at slow_cold and fast_hot (project row errors_100mv).
   * - R7
     - With EN tied high at power-up the blanking counter is never reset and kit flip-flops start in
       any state, so DATA can follow the comparator within the first clocks.
     - fails the 1.5 ms requirement
     - A bias-good flag from the reference holds the counter, its release flip-flops and the
       comparator's output flip-flop in reset.
     - power_up (project row power_up_first_edge). The Icarus case waits for the logic testbench.
   * - R8
     - EN is asynchronous to CLK, so 52 edges can come 51 periods after EN (1.500 ms at 34 kHz), and
       the first DATA edge after release is the release itself.
     - cosmetic, first_edge
     - The counter takes 54 edges, and the decoder skips the first edge after release.
     - chain (first_edge), tests/test_decode.py (release edge).
   * - R9
     - A current-starved inverter settles to its trip point through the starving devices' output
       resistance, about 4.6 us at slow_cold, leaving about 3 mV that depends on the last decision.
     - can block comparator_offset
     - The auto-zero time constant is held to 2.5 us, and the offset is found by bisection from both
       sides.
     - comparator_offset at slow_cold.
   * - R10
     - Planted faults rerun their rows at every corner and sample, and the whole run came to about
       48 minutes.
     - misses the 30 min aim
     - Offset by bisection with alterparam, faults aimed at the shortest rows, the model run held to
       30 s.
     - The wall time of .ci/run, recorded in the README.

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Disposition
   * - S1
     - Each bisection step of comparator_offset holds vsig for two clocks, so near the result the
       previous decision had only microvolts of input and the first inverter leaves no residue. In
       data the previous decision has 10 mV or more of the opposite sign.
     - Each step applies a 30 mV overdrive in its first clock and the value under test in the
       second. The bisection runs once for each sign of overdrive, and the row takes the offset of
       larger magnitude.
   * - S2
     - The yield row draws only 20 dies a corner, so 3% of bad dies pass unseen in 54% of seeds and one
       bad die prints 95%.
     - Not built yet. The model must draw at least 1000 dies a corner, with gain, detector and offset
       spreads fitted to block mismatch simulations at that corner, and count packets over all of
       them. The case stands in signoff/pending with the model.

Review of the first circuit
---------------------------

The first circuit, with every block as transistors and the chain decoding at every corner, was
reviewed by readers who took one part each (the comparator, the front end and bias, the
verification and its cost). They read the netlists, benches and run folders and ran short scratch
benches. Each fault was shown with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by

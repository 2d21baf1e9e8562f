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
     - In phase 2 the far plate of C1 floats, so the averager does not see 61 MOhm, and a triode
       sized for that phantom load gives 0.40 to 0.48 ms. The drawn core draws 3.3 to 4.6 fC a
       period from VTHR, about 0.2 to 0.28 GOhm at 32.768 kHz (E6), not the 0.8 GOhm first estimated.
     - degrades margin
     - The triode is sized at 25 MOhm alone.
     - averager_step, loaded by the extracted comparator with its CLK (averager_time_constant).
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
     - power_up, with the supply ramped in 10 us (project row power_up_first_edge). The Icarus
       case waits for the logic testbench.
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
   * - D1
     - The decoder read two instants a bit and scored only the data byte. A DATA line right only in
       the clock interval that holds each sampling instant, one with a wrong clock-long pulse in
       every chip, and one held low until 2.0 ms all scored 0 errors.
     - every errors row can pass falsely
     - The pattern starts after the blanking has released. Every DATA edge is judged against the
       sent boundaries of its own direction plus that direction's delay, recovered apart from the
       preamble, within one CLK period. Missing and extra edges both count, over all 12 bits.
     - tests/test_decode.py (the three broken lines, unequal delays in both orders); every errors
       row.
   * - D2
     - The XSPICE flip-flops started at 0 and EN read low during the supply ramp, so a logic
       without bias_good in its reset still passed power_up. DATA and RESETB came from dac_bridge
       outputs at the corner's nominal supply.
     - R7 uncovered
     - The flip-flops start at 1, the state that releases earliest, and power_up presents EN as high
       from the first instant. DATA and RESETB are driven by kit buffers at transistor level from
       VDD.
     - power_up (power_up_first_edge). The logic with bias_good dropped gave 0.015 ms against 1.6324
       ms (doc/notes/power-up-reset.md).
   * - D3
     - One signoff run made 109 ngspice runs and took about 500 CPU-minutes.
     - CI killed on 2 cores
     - comparator_offset makes all its decisions in one transient. The phase generator has fewer
       transitions. The chain was profiled (doc/notes/chain-profile.md).
     - The CPU column of the README and the wall time of .ci/run. The chain is still over its 6
       CPU-minute budget (signoff/pending).
   * - D4
     - At 100 mV only the detector's tail discharged Cs when the carrier stopped, so single off
       chips stayed below VTHR for 0 to 86 us of 125 us at slow_cold.
     - errors_100mv depends on clock phase
     - A release pair on the detector's output pulls vdet down with 210 nA once it is 64 mV above
       rest. averager_step is driven from the real detector.
     - detector_step (strong_below_us 111, 98 and 115 us); errors_100mv.
   * - D5
     - At slow_cold and 100 mV the chain stopped at 1.897 ms, 9 ns after a falling CLK edge, with
       VSIG at 0.817 V and VTHR at 0.731 V on 1.08 V.
     - run voided at the top of the input range
     - The comparator's offset was run over VTHR from 0.1 to 0.85 V at slow_cold and fast_hot, and
       the latch and bias faults below were fixed.
     - errors_100mv at slow_cold; doc/notes/chain-100mv-timestep.md.
   * - D6
     - The README held the averager time constant and the closed-loop gain to limits that no row
       read.
     - figures unguarded
     - Project rows at every corner.
     - averager_time_constant (175 to 325 us), closed_loop_gain (9 to 11).
   * - D7
     - The worse-of-two offset and the reference's settle rule were picked inside the decks, with no
       tests.
     - a factor of 2 or a sign slip passes
     - Both picks are post scripts (benches/offset_post.py, benches/reference_post.py).
     - tests/test_offset_post.py, tests/test_reference_post.py (known answers, both orders,
       missing and garbled inputs).
   * - D8
     - The datasheet's comparator figures came from scratch runs of an older circuit.
     - the document claimed more than was run
     - benches/comparator_timing.sp prints the auto-zero time constant, the injection step and the
       droop at every corner, and comparator_offset prints the decisions after marginal ones.
     - doc/notes/comparator-design.md and the datasheet cite those runs.
   * - D9
     - CMP changed inside phase 2 when a marginal decision resolved late. One decision after a
       marginal one was wrong by 1.8 mV.
     - spurious DATA edges
     - The output flip-flop has no latch loop closed while its input can move (the solver accepted a
       latch in its other state). The first inverter has its own bias lines, so the later stages no
       longer move its trip point.
     - every errors row, edge by edge; comparator_offset's offset_after_high_mv and
       offset_after_low_mv.
   * - D10
     - 28 of 30 comparator_offset samples at slow_cold and 8 of 30 at typical stopped with a
       timestep too small.
     - no statistic at the worst corner
     - The same two fixes as D9, a MOS capacitor on IBIAS inside the comparator, the level above's
       wire loads on the nets that the bench drives, and 1 TOhm from every node to ground, as the
       chain has (doc/notes/comparator-offset-bench-timestep.md).
     - comparator_offset/schematic at every corner, 30 samples each, none voided.
   * - D11
     - With the CLK shifted by half a period the chain decoded 0xA0 at 5 mV. Other CLK phases, a 3%
       fast CLK and TOFF at 0 V stopped ngspice, and TOFF at 0.3 V gave 5 errors.
     - errors_5mv held at one phase only
     - CLK rate, CLK phase and TOFF are knobs of the chain deck, and make targets sweep them.
     - make phases, make stimuli (doc/records/).

Found while closing the first circuit
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D12
     - The averaged threshold rests at the idle level of vsig until the first carrier chip, while
       the rising delay is recovered from rises that meet it halfway up the ring-up. Replayed on the
       chain's own vsig with a threshold that is ideal from the second chip on, the first DATA rise
       alone falls outside one CLK period at 16 of 16 phases at 10 mV typical and slow_cold and at
       12 to 15 of 16 at 3, 5 and 100 mV.
     - errors_10mv and errors_100mv out of reach with the planned threshold
     - At first none; no time constant of a first-order average passes (150 to 400 us). E1 found
       the "out of reach" unshown, and the weighted threshold of E1 was built.
     - errors_5mv, errors_10mv and errors_100mv on the extracted core (E1).

Found while drawing the comparator core
---------------------------------------

Each case was found on the extracted netlist of a drawing that passed DRC and LVS, with
`signoff sim` of comparator_timing, comparator_offset or chain (nominal die unless a row says
otherwise).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Shared nets ran on full-height spine columns in the order of first use, so fb1_b, CMP and
       CLK lay beside pbias, pbias1 and IBIAS with 8 to 11 fF between them. pbias moved by 3.1 mV
       over phase 2, the droop read 3.8 mV and the first switch's step -1.16 mV (typical), and the
       offset bench stopped on the reference.
     - blocks phase2_droop and switch_injection
     - Spine columns grouped (steady nets, supply straps, clocked nets) and cut to the channels that
       use them; in each channel the clocked tracks sit under a ground track that runs its length
       (doc/notes/layout-bias-coupling.md).
     - comparator_timing on the extracted core (pbias1_drift_uv to nbias_drift_uv are printed).
   * - L2
     - C2 and C3 shared the array with C1, under it, and put 1.3, 1.3 and 1.5 fF between in1 and in2,
       in3 and out2. The second stage fed back into in1 during phase 2: droop 169, 307 and -34 uV at
       typical, slow_cold and fast_hot, and an input gain above one.
     - blocks phase2_droop
     - C2 and C3 in a row of their own beside the C1 array, each unit of the array's bottom row a
       dummy except Cofs's slot (doc/notes/layout-in1-feedback.md).
     - phase2_droop on the extracted core.
   * - L3
     - The first switch's dummy is at the kit's least width, half the switch, so it cannot be trimmed
       in size after drawing, and the balance moves by about 2.8 uV per attofarad of gate wiring on
       in1. With the array fixed the step read +418, +582 and +390 uV, and after the output gate
       moved (L6) -624, -497 and -929 uV.
     - blocks switch_injection
     - The dummy's driver beside it, its two ends joined into one pin on the switch's side, short
       gates padded 0.45 um off their contacts, and the dummy's gate stub run 3 um past its track
       beside in1: +50, +166 and -96 uV (doc/notes/layout-dummy-balance.md).
     - switch_injection on the extracted core.
   * - L4
     - The schematic's estimated wire loads (1 to 5 fF) were a tenth of the drawn ones: 19 to 39 fF on
       the clock and phase nets, 50 fF on the plate, 0.61 fF from in1 to the TOFF plate. Extracted,
       the shortest phase gap grows from 2.3 to 4.0 ns (with the estimates) to 6.87 to 11.61 ns,
       TOFF's share of the offset at typical from 0.52 to 0.67 mV, and the mean offset over mismatch
       at typical from 0.57 to 0.95 mV. The chain at 5 mV typical then gave 4 errors at the bench's
       CLK phase, where the schematic gave none.
     - errors_5mv missed at the bench's phase
     - At first none in the circuit, which E2 found wrong: the couplings into in1 and between the
       bias lines were then cut, and the threshold of E1 removed the 5 mV errors.
     - comparator_timing (toff_uv) and errors_5mv on the extracted core (E1, E2).
   * - L5
     - On the extracted core comparator_offset stops with a timestep too small in a few of its 90
       runs (1 to 9 in each drawing and solver setting tried), in phase 2 of a marginal decision
       while the output gate regenerates. The schematic ran all 90.
     - voids comparator_offset runs
     - Not found. Steps of at most 0.2 us gave the fewest stops; abstol, gmin, KLU, itl4 and trap
       integration moved which runs stop (doc/notes/comparator-offset-extracted-timestep.md). The
       nodes that ngspice names are the reference's, as the deck's first unknowns. E4 found the
       cause in couplings of the drawing that close loops of positive feedback.
     - comparator_offset on the extracted core, with the stopped runs in signoff/pending.
   * - L6
     - The output gate sat in the logic rows, so out3 ran on the spine beside ph2 (11.7 fF), and the
       third switch's out3 pin stood beside the second switch's in2 pin (0.8 fF from out3 back into
       in2, positive feedback through two stages).
     - disturbs the last stages' resolution
     - The output gate sits beside the third inverter, and the second switch comes before the third:
       0.13 fF from ph2 and 0.06 fF into in2 remain.
     - comparator_timing and comparator_offset on the extracted core.

Review of the clean-edges work and the drawn comparator core
------------------------------------------------------------

The landed chain, comparator, layout, benches, notes and pending list were reviewed after the
clean-edges work, with the whole CI run once on a clean clone, every chain run judged again edge by
edge and by an interval decoder, and the threshold replay run on the extracted-core runs. Each fault
came with a failing case. The runs named in the last column are those of this work; figures are
from the extracted comparator with every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The averaged threshold rests at idle over a packet's first chip and follows the pattern's run
       lengths: 4 errors at 5 mV typical and 2, 4 and 0 at 10 mV on the extracted core, and the
       replay's own threshold rest + 0.45 (average - rest) passed where the "out of reach" of D12
       stood without a circuit tried.
     - both binding errors rows missed
     - The comparator decides against rest + 0.7 (VTHR - rest): seven of C1's ten units take VTHR
       in phase 2 and three take VREST, a replica of the detector's idle output at equal current
       density with its own low-pass of va (4 MOhm, 5 pF). The detector's tail went from 21 to
       105 nA so that its fall keeps up at 10 mV, with a release keyed to the carrier peaks; the
       averager's capacitor from 10 to 19 pF and its M6 at 1.6 um hold its time constant at 196 to
       216 us over the corners
       (doc/notes/threshold-replay-grid.md, detector-rest-replica.md, detector-peak-release.md,
       averager-corner-spread.md).
     - errors_5mv, errors_10mv and the narrowest-pulse rows on the extracted core; rest_offset
       (30 samples a corner); errors_100mv; `make phases` and `make strong` (doc/records/), whose
       failing phases stand in signoff/pending.
   * - E2
     - Wiring into in1 (0.615 fF to the TOFF plate, 1.53 fF to out1) and 10.7 to 11.8 fF between
       the bias lines raised TOFF's share from 516 to 666 uV and the nominal offset from 0.57 to
       0.95 mV; errors_5mv, once met, had gone to pending.
     - a met row turned into an open one
     - in1 kept apart from the plate and from out1 (0.301 and 0.717 fF at commit 1b65e18, 0.298 and
       0.982 fF after the output path was redrawn for E4), the bias lines apart (2.27 fF in all), C1 redrawn as a threshold and a rest group (layout-cofs-coupling.md,
       layout-first-stage-miller.md, layout-bias-lines.md, layout-c1-split.md). TOFF's share is
       514 uV at typical. The nominal offset reads 0.635 mV at typical and 0.725 mV at fast_hot,
       still above the plan's +0.5 +/- 0.1 mV: the rest is mostly the first switch's dummy wiring
       (layout-nominal-offset.md).
     - comparator_timing (toff_uv) and errors_5mv; the nominal offset stands in signoff/pending
       (comparator_nominal_offset).
   * - E3
     - The comparator configuration listed the reference, which has no layout, so signoff judged
       the comparator's rows as schematic results, and five 'tool:' rows stood for them.
     - comparator rows never judged on the extracted core
     - The configuration lists the comparator alone; `make` writes the reference's netlist as a
       live subcircuit (build/netlist/arbwake_reference_live.spice) that the decks include; the
       five rows went (comparator-configuration.md).
     - `signoff run` of signoff/arbwake_comparator.toml.
   * - E4
     - Runs of comparator_offset stop with a timestep too small, and ngspice names the reference's
       nodes.
     - the offset row has no statistic
     - The reference's nodes do not move (enb within 6.6 pV over a run); ngspice names them as the
       deck's first unknowns. The stops came from loops of positive feedback that the drawing's
       couplings closed around the output gate, the first stage, the flip-flop's keeper and the
       phase sequencer. The output gate moved beyond the third inverter, the second stage's nets
       took a band above in1, and the keeper became a clocked inverter: 89 of 90 runs now reach a
       decision (comparator-layout-feedback.md).
     - comparator_offset at every corner; the row stands in signoff/pending for slow_cold sample 6.
   * - E5
     - The offset search ended on a 0.156 mV bracket, so the sigma measured the search step.
     - offset statistic meaningless
     - Every search ends on a bracket of 20 uV or less, and the bench's post script fails a
       wider one (comparator-offset-resolution.md).
     - comparator_offset (bracket_uv); tests/cases/offset_brackets.log in the Python tests.
   * - E6
     - averager_step and detector_step loaded vthr with an ideal 800 MOhm resistor for the
       comparator, which draws 3.3 to 4.6 fC a period (0.2 to 0.28 GOhm).
     - an ideal stand-in for an IP block
     - Both benches are loaded by the extracted comparator with its CLK, RESETB and TOFF.
     - averager_time_constant at every corner.
   * - E7
     - At 5 mV typical a single 125 us chip reached DATA as a 30.5 us pulse, and an interval
       decoder read 6 of 12 bits wrong where the edge-judging decoder read 0xB2.
     - a user's decoder fails
     - chain_post prints min_high_us and min_low_us after the release; project rows hold both at
       62.5 us or more at 5 mV typical and at 10 mV at every corner; the datasheet gives the
       delays and widths as the decoder's tolerance. The weighted threshold brought the two delays
       together.
     - narrowest_high_5mv, narrowest_low_5mv, narrowest_high_10mv and narrowest_low_10mv; the
       decoder's tests.
   * - E8
     - The datasheet, pending and notes claimed more than the runs showed: a 0.039 mV search
       resolution, about 5 mV per volt of TOFF, the first inverter past the clocked switches, zero
       errors at every CLK phase as the specification's words, the cause of the voided samples,
       R4's 0.8 GOhm, L4's 6.7 to 11.3 ns, and a replay note that left out its own rows.
     - documents mislead
     - Each corrected: the datasheet rewritten from this work's runs, R4, L4, L5 and D12 above,
       chain-edge-spread.md and averager-step-from-detector.md amended, pending rewritten.
     - reading.

# Comparator: simulation cost

## Method

The comparator with arbwake_reference, its loads and the offset bench's sources ran for ten CLK periods at typical (nominal die, reltol=1e-4 method=gear, maximum step 1 us), with VSIG stepped 5 mV above and below VTHR on alternate clocks. ngspice's rusage gave the CPU time, Newton iterations and accepted and rejected time points, and the accepted points were binned against the CLK edges. All runs were on the shared 8-core machine, so CPU times carry a load-dependent spread of about 20%; the iteration counts do not.

## Phase generator and flip-flop

| Circuit | Accepted points | Rejected | Iterations | CPU | Points per period |
|---|---|---|---|---|---|
| first circuit | 4040 | 1601 | 23072 | 28.4 s | 404 |
| present circuit | 2971 | 1034 | 16711 | 20.8 s | 297 |

In the first circuit 57% of the points fell within 50 ns of a CLK edge, 80% within 100 ns and 89% within 300 ns; in the present one 70%, 79% and 86%. Each edge set off a chain of about 15 sequential transitions, ten of them through inverters of 4 um channel length. The present phase generator has one slow stage per gap (a 2 or 6 um device on one side of an inverter or gate, so only the edge that sets a gap is slow) and fast buffers on every switch gate, and the flip-flop takes its clock phases from the comparator's buffer pair instead of a chain of its own.

A split of one clock period of the present circuit (iterations, with the bench's loads): the falling edge costs about 1100 iterations in its first 300 ns, of which about 500 fall in the 10 ns of the phase sequence and about 250 in the first 100 ns of the decision; the rising edge costs about 740; the rest of the period about 130. The edges are 93% of the work, so the maximum step in the quiet parts matters little (0.5 us against 1 us adds about 5%).

## Offset bench

The first comparator_offset ran twenty transients of two clocks, each after a reset, which re-parses the whole circuit. A nominal run at typical took 146 s of CPU on this machine. The present bench runs one transient and sets VSIG between clocks with alter, and it needs 16 decisions for its four searches, where the first bench took 40 clocks for two. Its CPU time per mismatch sample is in comparator-design.md. At about 1800 iterations a clock, the decisions alone cost 25 to 40 s on this machine, depending on its load.

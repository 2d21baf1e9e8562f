# arbwake datasheet

arbwake receives Manchester-coded on-off-keyed data at 4 kb/s on a 125 kHz carrier and gives the
demodulated chips on one CMOS line, DATA. The coil's voltage is amplified ten times and turned into
a baseband level by a square-law detector. Once per 32.768 kHz clock a three-inverter chopper
comparator compares that level with a threshold weighted between its slow average and the
detector's own rest level. A blanking timer holds DATA low for the first 54 clock edges after
enable, while the bias and the average settle. Every current comes from one beta-multiplier
reference, and EN low turns all of them off.

All figures below come from transistor-level simulations in ngspice with the kit's models, at the
corners of the table under Conditions, and each names the bench and the run that printed it. The
comparator core is drawn (see Layout). Every bench that holds it simulates its extracted netlist
(capacitance only), with every other block from its schematic. Unless a table says otherwise the
figures come from the `signoff run` of `.ci/run` on a clean clone of commit e67f9d8, or from
`signoff sim` runs of the same circuit.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | |
| VSS | ground | 0 V | substrate and coil return |
| LFIN | analog input | 0 V DC, millivolts AC | hot end of the pick-up coil; the cold end goes to VSS |
| CLK | digital input | CMOS, 32.768 kHz within 3% | comparator and timer clock |
| EN | digital input | CMOS | high enables, once VDD is within 1.08 to 1.32 V; low turns every bias off and holds DATA low |
| TOFF | analog input | 0 to 0.6 V | threshold offset; raises the slicing threshold by 5.0 to 5.3 mV per volt |
| DATA | digital output | CMOS | demodulated chips, sampled on CLK rising; low while disabled or blanked |

## Conditions

| Corner | Process | VDD | Temperature | rppd, cap_cmim |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -40 C | worst (high) |
| fast_hot | ff | 1.32 V | 85 C | best (low) |

The benches drive the coil model (4.9 mH, 330 pF, Q of 20) with an EMF of the amplitude divided by
Q, so the amplitude is the steady peak voltage across the tuned coil. CLK has 20 ns edges through
1 kOhm, EN 100 ns edges, TOFF is 0.1 V through 10 kOhm, and DATA drives 100 fF.

## Blocks

| Cell | Function | Bias |
|---|---|---|
| arbwake_reference | weak-inversion NMOS beta multiplier (K = 8, one rppd of about 314 kOhm), start-up branch, EN gating, four PMOS mirror outputs of 250 nA, VCM, bias-good flag | 1.89 uA with its outputs (reference_startup) |
| arbwake_amplifier | two-stage Miller amplifier, Cin of ten cap_cmim units (2 pF) and Cf of one unit 5% larger, weak-inversion MOS feedback resistor with its gates from replicas | 1.28 uA (amplifier_loop) |
| arbwake_detector | source-coupled NMOS pair (14/8 um on va, 16/8 um on VCM) in an isolated p-well with its bulk on the common source, 105 nA tail, Cs = 10 pF, a release of 210 nA keyed to the carrier peaks, a 1 MOhm rppd and 10 pF pole; a replica of the idle output at equal current density gives VREST | 105 nA tail, 420 nA replica |
| arbwake_averager | two triode segments (0.15/50 um each) whose gate follows the larger of VSIG and VTHR through matched followers and a replica stack, 19 pF | 20 nA (averager_step, typical) |
| arbwake_comparator | three current-starved inverters with series capacitors, C1 split seven units to VTHR and three to VREST, feedback switches with a dummy, input switches, Cofs from TOFF, non-overlapping phase generator, gated output into arbwake_flop | |
| arbwake_blanking | counter of 54 CLK edges behind a two-flop reset release, held while EN or the bias-good flag is low; DATA = comparator output and ready | logic |

The Bias column is at typical, from the .ci/run of commit e67f9d8 where a bench is named. VCM sits
at 0.469 V (0.426 to 0.507 V over the corners, reference_startup in the same run), so the
averager's triode gate keeps about 0.33 V of headroom at 1.08 V and -40 C. The detector compares VA with VCM rather than with a
low-passed copy of VA. The chain draws 5.2 uA at typical, 3.2 uA at slow_cold and 7.7 uA at
fast_hot over the pattern at 10 mV (chain).

## Receiver

DATA follows the sent chips with a delay that differs by direction, because the square law and the
coil's 51 us ring-up make a rise reach the threshold later than a fall. Every DATA edge falls on a
rising CLK edge, so each edge carries up to one CLK period (30.5 us) of quantisation. A decoder
must judge DATA by its edges or by the intervals between them, and allow for the figures in the
table: each edge within one CLK period of its chip boundary plus its direction's delay, and every
pulse at least as wide as the narrowest one below.

| Figure (chain, the bench's CLK phase, .ci/run of commit e67f9d8) | typical | slow_cold | fast_hot |
|---|---|---|---|
| bit errors at 5 mV, every edge judged | 0 | | |
| rising / falling delay at 5 mV | 80.8 / 72.0 us | | |
| narrowest high / low pulse at 5 mV | 91.6 / 122.1 us | | |
| bit errors at 10 mV | 0 | 0 | 0 |
| rising / falling delay at 10 mV | 65.5 / 77.8 us | 74.9 / 77.8 us | 74.9 / 77.8 us |
| narrowest high / low pulse at 10 mV | 122.1 / 91.6 us | 122.1 / 91.5 us | 122.1 / 122.1 us |
| first DATA edge after EN at 10 mV | 1.7345 ms | 1.7345 ms | 1.7345 ms |
| bit errors at 3 mV (stretch) | 12, byte wrong | | |

The blanking counts 54 CLK edges from the moment the logic reads EN and the bias-good flag high.
With EN tied to VDD that moment falls during the supply ramp, below 1.08 V, so on a slow ramp the
first DATA edge can come less than 1.5 ms after VDD reaches 1.08 V.

A chip is 125 us, so the narrowest pulse leaves 29 us of margin to the 62.5 us at which an interval
decoder would call a single chip a glitch.

At 100 mV the amplifier clips and the chain still gave no error at slow_cold and fast_hot (project
row errors_100mv, .ci/run of commit e67f9d8), with rising and falling delays of 50.2 and 138.9 us at
slow_cold and 50.2 and 108.3 us at fast_hot. The detector discharges slowly after a strong chip,
so at slow_cold single off chips reach DATA as low pulses of 30.5 to 61 us. An edge-judging decoder
reads them right; an interval decoder that calls a pulse under half a chip a glitch does not. From
20 to 50 mV at slow_cold the narrowest low pulse is 61.0 us. No row holds the pulse width above
10 mV (signoff/pending, pulse_width_strong).

The bench's CLK phase is one of many. At 16 CLK phases (make phases, doc/records/phases.txt) the
chain gave no error at 15 of 16 phases at 5 mV typical and at 15 of 16 at 10 mV. In each failing
phase one rise after an off chip landed 33 to 35 us late, just outside one CLK period. The
narrowest pulse was 91.5 us or more at every phase. From 20 to 100 mV at slow_cold and fast_hot
and 4 CLK phases (make strong, doc/records/strong.txt) 31 of 32 runs gave no error. At 30 mV
slow_cold the packet's first rise landed 34.1 us early at the bench's own phase.

## Weighted threshold

The published circuit compares the detector's output with its own average. That average rests at
the idle level until the first carrier chip of a packet has come, and it follows the pattern's run
lengths by about a quarter of the step, so the first rise of a packet crossed it early and a rise
after a double carrier chip crossed it late. With every edge judged against one CLK period, the
chain gave 4 errors at 5 mV typical and 2, 4 and 0 at 10 mV on the drawn core, and a single 125 us
chip reached DATA as a 30.5 us pulse (design review E1 and E7).

arbwake therefore decides VSIG against VREST + k (VTHR - VREST) with k = 0.7. In phase 2 seven of
C1's ten units take VTHR and three take VREST, so the weighting costs one more pair of switches for
each plate and no current. VREST comes from a replica of the detector's idle output: the pair's copy runs at the detector's
current density from a low-passed va (4 MOhm and 5 pF), so the amplifier's offset reaches both. The
threshold then sits lower on the square-law ring-up, where the first rise and the later ones cross
it at nearly the same time, and it moves only 0.7 times as much with the run lengths. k and the
averager's time constant were chosen by replaying chain runs over both (doc/notes/threshold-replay-grid.md).

| Change from the published circuit | Measured effect |
|---|---|
| threshold VREST + 0.7 (VTHR - VREST), from C1's units | bit errors at 5 mV typical 4 to 0, at 10 mV 2, 4, 0 to 0, 0, 0 and at 100 mV 2, 2 to 0, 0; narrowest pulse at 5 mV typical 30.5 to 91.6 us (chain, extracted comparator, .ci/run of commit 1ed30dc against that of commit e67f9d8) |
| detector tail 105 nA instead of 21 nA | the detector's fall keeps up with a chip's end at 10 mV; the carrier ripple at 5 mV typical grows from 0.29 to 1.08 mV and the step falls from 9.22 to 7.92 mV (detector_step, commit 8efc4bc against commit d62f58c) |
| averager at 19 pF and M6 at 1.6 um | time constant 213, 216 and 196 us at typical, slow_cold and fast_hot (averager_step, comparator load attached), in the band that the weighted threshold needs |

The rest level's accuracy is one-sided. An error of VREST upward raises the threshold and costs
only sensitivity. An error downward lowers the threshold with no carrier by (1 - k) times the error.
In a noiseless simulation at a steady supply, DATA stays low as long as that stays below TOFF's
share of the threshold. The comparator's own noise, which ngspice does not simulate in transient
and which has not been estimated, and a fast rise of VDD by some tens of millivolts can make DATA
go high for a CLK period with no carrier. With k = 0.7 and TOFF's share of 0.50 to 0.53 mV at
0.1 V, VREST may sit up to 1.67 mV below the idle level of VSIG.

| Figure (rest_offset, 30 mismatch samples a corner, schematic, .ci/run of commit e67f9d8) | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| VREST minus the idle level of VSIG, mean | 0.120 mV | 0.193 mV | 0.199 mV | |
| sigma | 0.237 mV | 0.239 mV | 0.238 mV | |
| mean minus / plus three sigma | -0.590 / 0.831 mV | -0.525 / 0.911 mV | -0.517 / 0.914 mV | -0.8 / 1.5 mV |

The lowest figure, -0.59 mV, leaves (1 - 0.7) x 0.59 = 0.18 mV against TOFF's 0.50 mV.

## Comparator

The comparator is the classic three-inverter chopper comparator with series sampling capacitors
(IEICE Knowledge Base, Group 10, Part 6, Chapter 2, section 2-7). In phase 1 (CLK high) each inverter
is shorted to its trip point and C1 (0.5 pF) charges to VSIG less the first trip point. In phase 2
the far plates of C1 move to VTHR and VREST and the chain resolves the difference, so the first
inverter's threshold error reaches the input divided by one plus its gain. It departs from the
published circuit in four ways: the weighted threshold above, and the three below.

| Change | Why | Measured effect (nominal die, extracted; typical, slow_cold, fast_hot) |
|---|---|---|
| The inverters are current-starved, each capped by a PMOS mirrored from the reference | an inverter at its trip point otherwise draws tens of microamperes at 1.2 V | auto-zero time constant of the first inverter 0.133, 0.188 and 0.102 us against a budget of 2.5 us |
| The channels are long (NMOS 2/2 um) | gain at 1.2 V, since the residual offset is the first threshold error over one plus the gain | first inverter gain about 28 (a scratch run of the first circuit, not repeated on the present one) |
| The input is sampled as the first feedback switch opens, and the input switch opens later | the first switch's charge then lands on a node that phase 2 forces to VTHR, and a half-size dummy takes back the rest (A Study of Circuit Techniques for a 12-bit, 1.5 V, Current-Mode CMOS Sample-and-Hold Circuit, section 4) | step of the first inverter's input as the first switch opens, after the dummy, referred to the input: +44, +78 and -83 uV against 300 uV; the balance rests on the dummy's wiring |

The figures in this section come from comparator_timing and comparator_offset, which simulate
Magic's extraction of the drawn cell, biased by the reference's schematic. The nominal-die figures
are from `signoff sim` of commit aa06860, whose circuit the .ci/run of commit e67f9d8 judged with
the same row values, and the mismatch figures from that .ci/run.

The offset of a nominal die adds up as follows (comparator_timing, the test decision 0.6 mV above
VTHR after a -30 mV one). Cofs (1.17 um) and its wiring give TOFF's share, 5.0 to 5.3 mV per volt.

| Part, referred to the input | typical | slow_cold | fast_hot |
|---|---|---|---|
| TOFF at 0.1 V | 0.514 mV | 0.502 mV | 0.525 mV |
| every switch, first with its dummy | +0.110 mV | +0.154 mV | -0.037 mV |
| droop over phase 2 | +0.038 mV | +0.037 mV | +0.080 mV |
| sum | 0.663 mV | 0.693 mV | 0.567 mV |

comparator_offset searches the threshold after a +30 mV, a -30 mV and a marginal decision of
either sign, each search ending on a bracket of 20 uV or less, and the worst of the four counts.
Over mismatch (30 samples a corner, .ci/run of commit e67f9d8) four slow_cold runs stopped in ngspice
with a timestep too small, so signoff printed no statistic and the row stands open
(signoff/pending). The figures below are taken over the runs that reached a decision, from the
same run folders.

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| runs that reached a decision | 30 of 30 | 26 of 30 | 30 of 30 | |
| offset, mean | 0.639 mV | 0.595 mV | 0.712 mV | |
| offset, sigma | 0.020 mV | 0.011 mV | 0.029 mV | |
| offset, mean plus three sigma | 0.699 mV | 0.628 mV | 0.798 mV | 4 mV |
| offset of the nominal die (signoff sim, --samples 0) | 0.635 mV | 0.595 mV | 0.725 mV | |

The nominal die sits above the planned 0.4 to 0.6 mV at typical and fast_hot, by 0.035 and
0.125 mV, mostly from the first switch's dummy wiring (doc/notes/layout-nominal-offset.md). Each
of the starving devices' m units is a device of its own in the extracted netlist, with its own
mismatch draw, where the schematic draws one for all m. The offset bench shunts every node with
1 TOhm, as the chain does (doc/notes/comparator-offset-bench-timestep.md).

The output flip-flop is arbwake_flop, the project's own master-slave cell, not a kit cell. Its
master is a transmission gate onto a 50 fF node, held through CLK high by a clocked inverter whose
clock devices sit on the master side, and its slave holds its level on 0.1 pF through CLK low. No
latch loop is closed while the input can move, because ngspice accepted a closed latch in its other
state when a neighbouring node crossed mid-rail (doc/notes/comparator-latch-solver.md), and no net
that follows the output touches the master while CLK is low (doc/notes/comparator-layout-feedback.md).
The slave droops by at most 60 mV over CLK low at fast_hot.

### Timing

From comparator_timing (nominal die). Times are from the 50% point of CLK at the pin, and each gap
runs from the earlier signal at 10% (or 90%) to the later one at 50%.

| Event | typical | slow_cold | fast_hot |
|---|---|---|---|
| first feedback switch opens (sample) | 4.0 ns | 6.9 ns | 2.7 ns |
| gap to the second and third switches | 8.5 ns | 11.6 ns | 6.8 ns |
| gap to the input switch opening | 9.0 ns | 12.6 ns | 7.1 ns |
| gap to phase 2 | 11.7 ns | 14.2 ns | 11.3 ns |
| shortest gap (row phase_gap, at least 2 ns) | 8.5 ns | 11.6 ns | 6.8 ns |
| flip-flop clock after CLK | 2.7 ns | 5.8 ns | 1.2 ns |
| phase 2 ends after the flip-flop clock, so D holds | 6.9 ns | 8.0 ns | 6.3 ns |

## Layout

The comparator core (arbwake_comparator with arbwake_flop) is drawn by layout/arbwake_comparator.tcl
in Magic with the kit's device generators; `make layout` writes build/layout/arbwake_comparator.gds.
It is 182.7 by 130.9 um (23,919 um2, row core_area, reported only). The other blocks are not drawn.

![arbwake_comparator layout](layout.png)

The picture is doc/layout.png, written by `make picture` (scripts/layout_png.py with KLayout).

The cell has three sections, each an NMOS row over a ptap VSS rail, a channel of metal3 tracks and
a PMOS row under an ntap VDD rail. From the bottom they hold the phase generator, clock buffers and
flip-flop with its three MIM units, then the switches, the three inverters and the output gate with
the capacitors, then the bias mirrors and their MOS decoupling capacitors. Devices reach their
tracks on metal2 from below and metal4 from above. Nets that two sections share run on metal2
columns at the left edge, where every port is labelled on metal2.

| Choice | Reason |
|---|---|
| C1's ten units and Cofs sit in one array of 7 by 4 slots at 7.16 um, C1 in the middle two rows, every other slot a dummy with the unit's Metal5 and TopMetal1 plates on VSS | each C1 unit has the same metal on every side, so plate etch and fringe are the same for all ten |
| the three VREST units take columns 1, 3 and 5 of the lower C1 row, mirrored about the centre | a gradient along the rows does not move k; an upper-row unit would need a lane of its own (doc/notes/layout-c1-split.md) |
| C2 and C3 sit in a row of their own beside the array, mirrored about its centre, with a dummy at each end | both see the same neighbours, and none of their plates lies beside in1 (design review L2) |
| in1, in2 and in3 are on the MIM top plates | the bottom plate's capacitance to the substrate lands on the driven node |
| in1 leaves the array beside a driven tab, away from Cofs's plate, and out1 takes the bottom track of its channel | 0.30 fF from in1 to the TOFF plate and 0.98 fF to out1 remain in the extraction of the .ci/run of commit e67f9d8 (design review E2) |
| The first switch and its dummy sit side by side in the same orientation, with the dummy's driver beside it and the dummy's gate stub run 3 um past its track beside in1 | fb1 and fb1_b couple into in1 in the ratio that the dummy's charge needs (design review L3) |
| The first inverter's PMOS stands past its starving device, away from the fb1 driver | its out1 contact faces the array rather than in1's stubs |
| The output gate stands beyond the third inverter, data's inverter outermost, and in2, out2 and in3 take a band of their own above in1 between two ground tracks | no later stage's wire crosses an earlier node that moves the same way, so the drawing closes no loop of positive feedback (design review E4) |
| Steady nets, the supply straps and clocked nets take separate groups of edge columns, and the bias lines run apart | 2.27 fF in all between the bias lines in the same extraction (design review L1, E2) |
| m units of a starving device are stacked in one column and strapped on metal2 | they share one well and one gate line, and each unit gets its own mismatch draw in the extracted netlist |

Magic extracts the layout with capacitance only (no wire resistance). signoff checks DRC with the
kit's KLayout deck (antenna and density rules are not run) and LVS with netgen.

## Limitations

The blanking logic is simulated as XSPICE gates from its synthesised netlist, with adc_bridge
inputs and dac_bridge outputs, not as kit cells at transistor level. The kit flip-flops stop ngspice
with a timestep too small during the supply ramp and at clock edges
(doc/notes/chain-logic-convergence.md). The bridges drive DATA and the comparator's RESETB
through kit buffers (sg13g2_buf_2 and sg13g2_buf_1) at transistor level on VDD.

Only the comparator core is drawn. The other blocks are simulated from their schematics with
estimated wire loads. The Python model of the chain, its yield and its agreement with the
transistors are not built yet. A chain run costs 9 to 11 CPU-minutes against a budget of 6. These
and every row that is not met stand in signoff/pending.

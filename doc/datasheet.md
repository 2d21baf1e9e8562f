# arbwake datasheet

arbwake receives Manchester-coded on-off-keyed data at 4 kb/s on a 125 kHz carrier and gives the
demodulated chips on one CMOS line, DATA. The coil's voltage is amplified ten times, turned into a
baseband level by a square-law detector, and compared once per 32.768 kHz clock with its own slow
average by a three-inverter chopper comparator. A blanking timer holds DATA low for the first 54
clock edges after enable, while the bias and the average settle. Every current comes from one
beta-multiplier reference, and EN low turns all of them off.

All figures below come from transistor-level simulations in ngspice with the kit's models, at the
corners of the table under Conditions, and each names the bench that printed it. The comparator
core is drawn (see Layout), and the chain, power_up and comparator benches simulate its extracted
netlist (capacitance only) with every other block from its schematic. Figures marked schematic
come from the earlier runs in which the comparator was a schematic too.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | |
| VSS | ground | 0 V | substrate and coil return |
| LFIN | analog input | 0 V DC, millivolts AC | hot end of the pick-up coil; the cold end goes to VSS |
| CLK | digital input | CMOS, 32.768 kHz within 3% | comparator and timer clock |
| EN | digital input | CMOS | high enables; low turns every bias off and holds DATA low |
| TOFF | analog input | 0 to 0.6 V | threshold offset; raises the slicing threshold by about 5 mV per volt |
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

The currents below are each cell's own supply current at typical (schematic), from reference_startup, amplifier_loop, averager_step and the comparator's scratch runs. The detector's is its tail current.

| Cell | Function | Current (typical) |
|---|---|---|
| arbwake_reference | weak-inversion NMOS beta multiplier (K = 8, one rppd of about 314 kOhm), start-up branch, EN gating, four PMOS mirror outputs of 250 nA, VCM, bias-good flag | 1.9 uA with its outputs |
| arbwake_amplifier | two-stage Miller amplifier, Cin = 2 pF and Cf = 0.2 pF from one cap_cmim unit, weak-inversion MOS feedback resistor with its gates from replicas | 1.4 uA |
| arbwake_detector | source-coupled NMOS pair (4/2 um) in an isolated p-well with its bulk on the common source, 21 nA tail, Cs = 10 pF, a release pair that discharges Cs with 210 nA once it is 64 mV above rest, then a 1 MOhm rppd and 10 pF pole | 0.25 uA (doc/notes/detector-strong-carrier-release.md) |
| arbwake_averager | two triode segments (0.15/50 um each) whose gate follows the larger of VSIG and VTHR through matched followers and a replica stack, 10 pF | 0.02 uA |
| arbwake_comparator | three current-starved inverters with series capacitors, feedback switches with a dummy, input switches, Cofs from TOFF, non-overlapping phase generator, gated output into arbwake_flop | 1.3 uA on the first circuit; the present one adds a mirror branch of about 0.15 uA, not measured |
| arbwake_blanking | counter of 54 CLK edges behind a two-flop reset release, held while EN or the bias-good flag is low; DATA = comparator output and ready | logic |

VCM sits at 0.47 V (0.43 to 0.51 V over the corners), so the averager's triode gate keeps at least
0.33 V of headroom at 1.08 V and -40 C. The detector compares VA with VCM rather than with a
low-passed copy of VA. VA rests on VCM plus the amplifier's offset (-1.7 to +3.3 mV over twelve
mismatch draws), small against the pair's nUT of 36 mV.

## Receiver

DATA follows the sent chips with a delay that differs by direction, because the square law and
the coil's 51 us ring-up make a rise slower to reach the threshold than a fall. Every DATA edge
falls on a rising CLK edge. A receiving decoder must therefore judge DATA by its edges, allow up
to one CLK period of jitter on each, and expect every high chip to be shortened by the difference
of the two delays (about 28 us at 5 mV typical).

| Figure (chain, extracted comparator, .ci/run of commit 1ed30dc) | typical | slow_cold | fast_hot |
|---|---|---|---|
| bit errors at 5 mV, every edge judged, the bench's CLK phase | 4 (0 on the schematic) | | |
| bit errors at 10 mV | 2 (4) | 4 (4) | 0 (0) |
| bit errors at 100 mV | | 2 (2) | 2 (2) |
| rising / falling delay at 5 mV | 105.4 / 77.8 us (105.4 / 77.8) | | |
| rising / falling delay at 10 mV | 93.1 / 77.8 us (80.8 / 77.8) | 93.1 / 108.4 us (93.1 / 108.3) | 80.8 / 77.8 us (80.7 / 77.8) |
| supply current over the pattern at 10 mV | 4.92 uA (4.81) | 3.03 uA (2.98) | 7.30 uA (7.19) |

Figures in parentheses are the schematic's (.ci/run of commit 8efc4bc). The byte was decoded
right in each of these runs. The errors are single edges that land more than one CLK period from
their place (the packet's first rise at 10 and 100 mV, edges of the data section at 5 mV), and they
depend on the CLK phase and on the comparator's offset by a few tenths of a millivolt. On the
schematic, at 5 mV typical, 5 of 16 CLK phases gave no error, 10 gave 2 or 4, and one stopped in
ngspice and gave 2 when run again with the present solver settings (make phases,
doc/records/phases_5mv.txt), and at 100 mV 2 of 4 phases gave none at each corner (make strong);
these sweeps were not repeated on the extracted core. The cause is the averaged threshold, which
rests at idle over the first chip of a packet and moves with the pattern's run lengths
(doc/notes/chain-edge-spread.md). The sensitivity that the receiver is specified for, zero errors
with every edge judged at every CLK phase, is therefore not met at any amplitude.

TOFF raises the slicing threshold by 6.4 to 6.8 mV per volt on the extracted core (5.2 mV per volt
on the schematic). On the schematic, at 5 mV typical, it gave 2 errors at 0 V, none at the benches'
0.1 V, 4 missing edges and a wrong byte at 0.3 V, and no DATA edge at all at 0.6 V
(make stimuli, doc/records/stimuli_5mv.txt), so at 5 mV TOFF must stay near 0.1 V. With the CLK
3% fast the same run gave no error, and with it 3% slow 2 errors (a signoff sim run after the record,
whose own run stopped in ngspice, doc/notes/chain-isolbox-timestep.md).

## Comparator

The comparator is the classic three-inverter chopper comparator with series sampling capacitors
(IEICE Knowledge Base, Group 10, Part 6, Chapter 2, section 2-7). In phase 1 (CLK high) each inverter
is shorted to its trip point and C1 (0.5 pF) charges to VSIG less the first trip point. In phase 2
the far plate of C1 moves to VTHR and the chain resolves the difference, so the first inverter's
threshold error reaches the input divided by one plus its gain. It departs from the published
circuit in three ways.

| Change | Why | Measured effect (nominal die; typical, slow_cold, fast_hot) |
|---|---|---|
| The inverters are current-starved, each capped by a PMOS mirrored from the reference | an inverter at its trip point otherwise draws tens of microamperes at 1.2 V | auto-zero time constant of the first inverter 0.140, 0.206 and 0.109 us extracted (0.151, 0.194 and 0.107 us on the schematic) against a budget of 2.5 us |
| The channels are long (NMOS 2/2 um) | gain at 1.2 V, since the residual offset is the first threshold error over one plus the gain | first inverter gain about 28 (a scratch run of the first circuit, not repeated on the present one) |
| The input is sampled as the first feedback switch opens, and the input switch opens later | the first switch's charge then lands on a node that phase 2 forces to VTHR, and a half-size dummy takes back the rest (A Study of Circuit Techniques for a 12-bit, 1.5 V, Current-Mode CMOS Sample-and-Hold Circuit, section 4) | step of the first inverter's input as the first switch opens, after the dummy, referred to the input: +0.050, +0.166 and -0.096 mV extracted (-0.078, +0.001 and -0.165 mV on the schematic) against 0.3 mV; the balance rests on the dummy's wiring (design review L3) |

Unless a table says otherwise, the comparator's figures below come from the extracted core:
Magic's netlist of the drawn cell, capacitance only, biased by the reference's schematic, in the
`.ci/run` of commit 1ed30dc. signoff labels these items "schematic", because the reference in the
same decks is not drawn (signoff/pending). The schematic figures are those of the `.ci/run` of
commit 8efc4bc, with the estimated wire loads that the schematic then carried.

The hold droop over the 15 us compare phase comes from the off switches' leakage and the gate
leakage of the first inverter. Referred to the input it is +6, +1 and +49 uV at typical, slow_cold
and fast_hot extracted (-6, -7 and +51 uV on the schematic), against a budget of 0.1 mV. Cofs
(2.5 fF) and 0.61 fF of wiring from in1 to its plate raise the threshold by 6.4 to 6.8 mV per volt
of TOFF on the extracted core (5.16 to 5.22 mV per volt on the schematic), so the benches' TOFF of
0.1 V adds 0.64 to 0.68 mV.

The offset of a nominal die adds up as follows (comparator_timing, the test decision 0.6 mV above
VTHR after a -30 mV one).

| Part, referred to the input | typical | slow_cold | fast_hot |
|---|---|---|---|
| TOFF at 0.1 V | 0.666 mV | 0.642 mV | 0.679 mV |
| every switch, first with its dummy | +0.166 mV | +0.230 mV | +0.020 mV |
| droop over phase 2 | +0.006 mV | +0.001 mV | +0.049 mV |
| sum, extracted | 0.838 mV | 0.873 mV | 0.748 mV |
| sum, schematic | 0.505 mV | 0.511 mV | 0.494 mV |

Over mismatch, comparator_offset searches the threshold after a +30 mV, a -30 mV and a marginal
decision of either sign, and the worst of the four counts (30 samples a corner; the bisection
resolves 0.039 mV). On the extracted core 6 of the 90 runs stopped in ngspice with a timestep too
small (design review L5), so signoff printed no statistic. The extracted figures below are taken
over the runs that reached a decision, from the same run folders.

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| runs that reached a decision, extracted | 29 of 30 | 29 of 30 | 26 of 30 | |
| offset, mean, extracted (schematic) | 0.948 mV (0.574) | 0.843 mV (0.539) | 1.090 mV (0.697) | |
| offset, sigma, extracted (schematic) | 0.055 mV (0.044) | 0.019 mV (0.020) | 0.063 mV (0.032) | |
| offset, mean plus three sigma, extracted (schematic) | 1.114 mV (0.708) | 0.901 mV (0.598) | 1.279 mV (0.791) | 4 mV |

The sigmas are near the bisection step, so they bound the mismatch rather than resolve it. The
extracted core reads about 0.35 mV higher than the schematic, mostly TOFF's larger share and the
switches. Each of the starving devices' m units is a device of its own in the extracted netlist,
with its own mismatch draw, where the schematic draws one for all m. The offset bench shunts every
node with 1 TOhm, as the chain does (doc/notes/comparator-offset-bench-timestep.md). The offset
stayed within one bisection step for VTHR from 0.1 to 0.85 V at slow_cold and fast_hot on the
schematic (doc/notes/comparator-input-range.md); that sweep was not repeated extracted.

The output flip-flop is arbwake_flop, the project's own master-slave cell, not a kit cell. Its
master is a transmission gate onto a 50 fF node and its slave holds its level on 0.1 pF through
CLK low, with no latch loop closed while its input can move, because ngspice accepted a closed
latch in its other state when a neighbouring node crossed mid-rail
(doc/notes/comparator-latch-solver.md). The slave droops by at most 56 mV over CLK low at fast_hot
(extracted).

### Timing

From comparator_timing (nominal die, extracted core). Times are from the 50% point of CLK at the
pin, and each gap runs from the earlier signal at 10% (or 90%) to the later one at 50%. The drawn
lines carry 19 to 39 fF on the clock and phase nets, against the 2 fF that the schematic estimated,
so every gap is wider than on the schematic (2.3 to 4.0 ns there).

| Event | typical | slow_cold | fast_hot |
|---|---|---|---|
| first feedback switch opens (sample) | 3.9 ns | 6.9 ns | 2.7 ns |
| gap to the second and third switches | 8.5 ns | 11.6 ns | 6.9 ns |
| gap to the input switch opening | 8.6 ns | 12.2 ns | 7.0 ns |
| gap to phase 2 | 11.3 ns | 13.8 ns | 11.0 ns |
| gap from the end of phase 2 to the first phase 1 switch | 18.3 ns | 20.9 ns | 13.6 ns |
| shortest gap (row phase_gap, at least 2 ns) | 8.5 ns | 11.6 ns | 6.9 ns |
| flip-flop clock after CLK | 2.7 ns | 5.8 ns | 1.2 ns |
| phase 2 ends after the flip-flop clock, so D holds | 6.7 ns | 7.8 ns | 6.2 ns |

## Layout

The comparator core (arbwake_comparator with arbwake_flop) is drawn by layout/arbwake_comparator.tcl
in Magic with the kit's device generators; `make layout` writes build/layout/arbwake_comparator.gds.
It is 176.1 by 123.9 um (21,815 um2, row core_area). The other blocks are not drawn.

![arbwake_comparator layout](layout.png)

The picture is doc/layout.png, written by `make picture` (scripts/layout_png.py with KLayout).

The cell has three sections, each an NMOS row over a ptap VSS rail, a channel of metal3 tracks and
a PMOS row under an ntap VDD rail. From the bottom they hold the phase generator, clock buffers and
flip-flop with its three MIM units, then the switches, the three inverters and the output gate with
the capacitors, then the bias mirrors and their MOS decoupling capacitors. Devices reach their
tracks on metal2 from below and metal4 from above. Nets that two sections share run on metal2
columns at the left edge, where every port is labelled on metal2: VDD, VSS, CLK, RESETB and CMP at
the bottom edge, IBIAS, VSIG, VTHR and TOFF at the top edge.

| Choice | Reason |
|---|---|
| C1's ten units and Cofs sit in one array of 7 by 4 slots at 7.16 um, C1 in the middle two rows, every remaining slot a dummy with the unit's Metal5 and TopMetal1 plates on VSS | each C1 unit has the same metal on every side, so plate etch and fringe are the same for all ten; the dummies carry no MIM dielectric, a change kept from the attempts on the offset bench's stops (design review L5), so the rim units do not see a neighbour's MIM edge |
| C2 and C3 sit in a row of their own beside the array, mirrored about its centre, with a dummy at each end | both see the same neighbours, and none of their plates lies beside in1 (design review L2) |
| in1, in2 and in3 are on the MIM top plates | the bottom plate's capacitance to the substrate lands on the driven node |
| The first switch and its dummy sit side by side in the same orientation, with the dummy's driver beside it and the dummy's gate stub run 3 um past its track beside in1 | fb1 and fb1_b couple into in1 in the ratio that the dummy's charge needs (design review L3) |
| The first inverter sits at the end of its rows next to the capacitors, past the clocked switches, and in1 takes the top track of its channel | the clock tracks stay under a ground track at the bottom of the channel, with the steady bias lines between them and in1 |
| The output gate sits beside the third inverter, and the second switch comes before the third | out3 stays off the clock lines and away from in2 (design review L6) |
| Steady nets, the supply straps and clocked nets take separate groups of edge columns, and IBIAS keeps below the ground track of its channel | a clock edge does not reach the bias lines, and the bias lines do not reach the reference past their filters (design review L1) |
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
estimated wire loads, and signoff judges the comparator's own rows as schematic results because
its benches hold the reference's schematic (signoff/pending). A few comparator_offset runs on the
extracted core stop in ngspice (design review L5). The Python model of the chain, its yield and
its agreement with the transistors are not built yet. These and every row that is not met stand
in signoff/pending.

The averaged threshold cannot place the first DATA rise of a packet within one CLK period of the
later ones: replayed on the chain's own vsig, even a threshold that is ideal from the second chip
on fails at 12 to 16 of 16 CLK phases through that edge alone (design review D12). errors_10mv,
errors_100mv and the 16-phase sweep stand unmet for that reason. A chain run costs 14 to 16
CPU-minutes against the budget of 6.

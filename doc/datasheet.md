# arbwake datasheet

arbwake receives Manchester-coded on-off-keyed data at 4 kb/s on a 125 kHz carrier and gives the
demodulated chips on one CMOS line, DATA. The coil's voltage is amplified ten times, turned into a
baseband level by a square-law detector, and compared once per 32.768 kHz clock with its own slow
average by a three-inverter chopper comparator. A blanking timer holds DATA low for the first 54
clock edges after enable, while the bias and the average settle. Every current comes from one
beta-multiplier reference, and EN low turns all of them off.

All figures below come from transistor-level schematic simulations in ngspice with the kit's
models, at the corners of the table under Conditions. Each names the bench that printed it. No
figure here comes from an extracted layout, because the comparator core is not drawn yet.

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

| Figure (chain, schematic, .ci/run of commit 8efc4bc) | typical | slow_cold | fast_hot |
|---|---|---|---|
| bit errors at 5 mV, every edge judged, the bench's CLK phase | 0 | | |
| bit errors at 10 mV | 4 | 4 | 0 |
| bit errors at 100 mV | | 2 | 2 |
| rising / falling delay at 5 mV | 105.4 / 77.8 us | | |
| rising / falling delay at 10 mV | 80.8 / 77.8 us | 93.1 / 108.3 us | 80.7 / 77.8 us |
| supply current over the pattern at 10 mV | 4.81 uA | 2.98 uA | 7.19 uA |

The byte was decoded right in each of these runs. The errors are single edges that land more than
one CLK period from their place, and they depend on the CLK phase: at 5 mV typical, 5 of 16 CLK
phases gave no error, 10 gave 2 or 4, and one stopped in ngspice and gave 2 when run again with
the present solver settings (make phases, doc/records/phases_5mv.txt), and at 100
mV 2 of 4 phases gave none at each corner (make strong). The cause is the averaged threshold,
which rests at idle over the first chip of a packet and moves with the pattern's run lengths
(doc/notes/chain-edge-spread.md). The sensitivity that the receiver is specified for, zero errors
with every edge judged at every CLK phase, is therefore not met at any amplitude.

TOFF raises the slicing threshold by 5.2 mV per volt. At 5 mV typical it gave 2 errors at 0 V, none
at the benches' 0.1 V, 4 missing edges and a wrong byte at 0.3 V, and no DATA edge at all at 0.6 V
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

| Change | Why | Measured effect (schematic, nominal die; typical, slow_cold, fast_hot) |
|---|---|---|
| The inverters are current-starved, each capped by a PMOS mirrored from the reference | an inverter at its trip point otherwise draws tens of microamperes at 1.2 V | auto-zero time constant of the first inverter 0.151, 0.194 and 0.107 us against a budget of 2.5 us (comparator_timing) |
| The channels are long (NMOS 2/2 um) | gain at 1.2 V, since the residual offset is the first threshold error over one plus the gain | first inverter gain about 28 (a scratch run of the first circuit, not repeated on the present one) |
| The input is sampled as the first feedback switch opens, and the input switch opens 5 to 8 ns later | the first switch's charge then lands on a node that phase 2 forces to VTHR, and a half-size dummy takes back the rest (A Study of Circuit Techniques for a 12-bit, 1.5 V, Current-Mode CMOS Sample-and-Hold Circuit, section 4) | step of the first inverter's input as the first switch opens, after the dummy, referred to the input: -0.078, +0.001 and -0.165 mV against 0.3 mV, and -0.005, +0.001 and -0.079 mV for all the switches together (comparator_timing; the first switch's figure is read while in1 still settles, so it varies more between corners than the total) |

The hold droop over the 15 us compare phase comes from the off switches' leakage and the gate
leakage of the first inverter. Referred to the input it is -6 uV at typical, -7 uV at slow_cold and
+51 uV at fast_hot (85 C), against a budget of 0.1 mV (comparator_timing). Cofs (2.5 fF) raises the
threshold by 5.16 to 5.22 mV per volt of TOFF, so the benches' TOFF of 0.1 V adds 0.52 mV.

The offset of a nominal die adds up as follows (comparator_timing, the test decision 0.6 mV above
VTHR after a -30 mV one; the bisection of comparator_offset resolves 0.078 mV).

| Part, referred to the input | typical | slow_cold | fast_hot |
|---|---|---|---|
| TOFF at 0.1 V | 0.516 mV | 0.517 mV | 0.522 mV |
| every switch, first with its dummy | -0.005 mV | +0.001 mV | -0.079 mV |
| droop over phase 2 | -0.006 mV | -0.007 mV | +0.051 mV |
| sum | 0.505 mV | 0.511 mV | 0.494 mV |
| comparator_offset, nominal die, worst of its four searches | 0.555 mV | 0.516 mV | 0.672 mV |

At typical and slow_cold the parts account for the measured offset to within one bisection step.
At fast_hot about 0.18 mV is not named by the parts that the bench separates.

Over mismatch, comparator_offset searches the threshold after a +30 mV, a -30 mV and a marginal
decision of either sign, and the worst of the four counts (schematic, 30 samples a corner, every
sample ran; the .ci/run of commit 8efc4bc).

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| offset, mean | 0.574 mV | 0.539 mV | 0.697 mV | |
| offset, sigma | 0.044 mV | 0.020 mV | 0.032 mV | |
| offset, mean plus three sigma | 0.708 mV | 0.598 mV | 0.791 mV | 4 mV |

The sigmas are near the bisection step, so they bound the mismatch rather than resolve it. The
offset bench shunts every node with 1 TOhm, as the chain does, which lowers the threshold by about
0.025 mV (doc/notes/comparator-offset-bench-timestep.md). The offset stays within one bisection
step for VTHR from 0.1 to 0.85 V at slow_cold and fast_hot (doc/notes/comparator-input-range.md).

The output flip-flop is arbwake_flop, the project's own master-slave cell, not a kit cell. Its
master is a transmission gate onto a 50 fF node and its slave holds its level on 0.1 pF through
CLK low, with no latch loop closed while its input can move, because ngspice accepted a closed
latch in its other state when a neighbouring node crossed mid-rail
(doc/notes/comparator-latch-solver.md). The slave droops by at most 62 mV over CLK low at fast_hot.

### Timing

From comparator_timing (nominal die, schematic, .ci/run of commit 8efc4bc). Times are from the 50% point of CLK at the
pin, and each gap runs from the earlier signal at 10% (or 90%) to the later one at 50%.

| Event | typical | slow_cold | fast_hot |
|---|---|---|---|
| first feedback switch opens (sample) | 2.2 ns | 4.5 ns | 1.6 ns |
| gap to the second and third switches | 3.0 ns | 4.2 ns | 2.4 ns |
| gap to the input switch opening | 2.8 ns | 4.0 ns | 2.3 ns |
| gap to phase 2 | 5.1 ns | 5.7 ns | 5.2 ns |
| gap from the end of phase 2 to the first phase 1 switch | 7.8 ns | 7.1 ns | 6.3 ns |
| shortest gap (row phase_gap, at least 2 ns) | 2.8 ns | 4.0 ns | 2.3 ns |
| flip-flop clock after CLK | 1.2 ns | 3.8 ns | 0.3 ns |
| phase 2 ends after the flip-flop clock, so D holds | 2.8 ns | 2.8 ns | 2.8 ns |

## Layout

The comparator core (arbwake_comparator with arbwake_flop) is drawn by layout/arbwake_comparator.tcl
in Magic with the kit's device generators; `make layout` writes build/layout/arbwake_comparator.gds.
It is 165.1 by 121.8 um (20,108 um2, row core_area). The other blocks are not drawn.

![arbwake_comparator layout](layout.png)

The picture is doc/layout.png, written by `make picture` (scripts/layout_png.py with KLayout).

The cell has three sections, each an NMOS row over a ptap VSS rail, a channel of metal3 tracks and
a PMOS row under an ntap VDD rail. From the bottom they hold the phase generator, clock buffers,
output gate and flip-flop with its three MIM units, then the switches and the three inverters with
the capacitors, then the bias mirrors and their MOS decoupling capacitors. Devices reach their
tracks on metal2 from below and metal4 from above. Nets that two sections share run on metal2
columns at the left edge, where every port is labelled on metal2: VDD, VSS, CLK, RESETB and CMP at
the bottom edge, IBIAS, VSIG, VTHR and TOFF at the top edge.

| Choice | Reason |
|---|---|
| C1's ten units and Cofs sit in one array of 7 by 4 slots at 7.16 um, C1 in the middle two rows, every remaining slot a dummy with the unit's Metal5 and TopMetal1 plates on VSS | each C1 unit has the same metal on every side, so plate etch and fringe are the same for all ten; the dummies have no MIM dielectric, because a shorted cap_cmim stops ngspice (design review L5) |
| C2 and C3 sit in a row of their own beside the array, mirrored about its centre, with a dummy at each end | both see the same neighbours, and none of their plates lies beside in1 (design review L2) |
| in1, in2 and in3 are on the MIM top plates | the bottom plate's capacitance to the substrate lands on the driven node |
| The first switch and its dummy sit side by side in the same orientation, with the dummy's driver beside it | fb1 and fb1_b reach them alike, so the dummy's charge tracks the switch's (design review L3) |
| The first inverter sits at the end of its rows next to the capacitors, past the clocked switches, and in1 takes the top track of its channel | the clock tracks stay under a ground track at the bottom of the channel, with the steady bias lines between them and in1 |
| Steady nets, the supply straps and clocked nets take separate groups of edge columns | a clock edge does not reach the bias lines (design review L1) |
| m units of a starving device are stacked in one column and strapped on metal2 | they share one well and one gate line, and each unit gets its own mismatch draw in the extracted netlist |

Magic extracts the layout with capacitance only (no wire resistance). signoff checks DRC with the
kit's KLayout deck (antenna and density rules are not run) and LVS with netgen.

## Limitations

The blanking logic is simulated as XSPICE gates from its synthesised netlist, with adc_bridge
inputs and dac_bridge outputs, not as kit cells at transistor level. The kit flip-flops stop ngspice
with a timestep too small during the supply ramp and at clock edges
(doc/notes/chain-logic-convergence.md). The bridges drive DATA and the comparator's RESETB
through kit buffers (sg13g2_buf_2 and sg13g2_buf_1) at transistor level on VDD.

The comparator core is not drawn yet, so no figure comes from an extracted layout. The Python
model of the chain, its yield and its agreement with the transistors are not built yet. These
and every row that is not met stand in signoff/pending.

The averaged threshold cannot place the first DATA rise of a packet within one CLK period of the
later ones: replayed on the chain's own vsig, even a threshold that is ideal from the second chip
on fails at 12 to 16 of 16 CLK phases through that edge alone (design review D12). errors_10mv,
errors_100mv and the 16-phase sweep stand unmet for that reason. A chain run costs 14 to 16
CPU-minutes against the budget of 6.

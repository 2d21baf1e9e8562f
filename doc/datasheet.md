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
| arbwake_comparator | three current-starved inverters with series capacitors, feedback switches with a dummy, input switches, Cofs from TOFF, non-overlapping phase generator, gated output into arbwake_flop | 1.3 uA |
| arbwake_blanking | counter of 54 CLK edges behind a two-flop reset release, held while EN or the bias-good flag is low; DATA = comparator output and ready | logic |

VCM sits at 0.47 V (0.43 to 0.51 V over the corners), so the averager's triode gate keeps at least
0.33 V of headroom at 1.08 V and -40 C. The detector compares VA with VCM rather than with a
low-passed copy of VA. VA rests on VCM plus the amplifier's offset (-1.7 to +3.3 mV over twelve
mismatch draws), small against the pair's nUT of 36 mV.

## Comparator

The figures in this section and the timing table under Results were taken on the first circuit.
The phase generator, the output flip-flop and the first inverter's bias lines have changed since
(doc/notes/comparator-latch-solver.md, doc/notes/comparator-bias-split.md), and the offset of the
present circuit over mismatch is in the README. benches/comparator_timing.sp prints the auto-zero
time constant, the injection step and the droop of the present circuit, but its figures are not
carried into this document yet.

The comparator is the classic three-inverter chopper comparator with series sampling capacitors
(IEICE Knowledge Base, Group 10, Part 6, Chapter 2, section 2-7). In phase 1 (CLK high) each inverter
is shorted to its trip point and C1 (0.5 pF) charges to VSIG less the first trip point. In phase 2
the far plate of C1 moves to VTHR and the chain resolves the difference, so the first inverter's
threshold error reaches the input divided by one plus its gain. It departs from the published
circuit in three ways.

| Change | Why | Measured effect (schematic, nominal die) |
|---|---|---|
| The inverters are current-starved, each capped by a PMOS mirrored from the reference | an inverter at its trip point otherwise draws tens of microamperes at 1.2 V | 1.30 uA for the whole cell at typical, 0.84 uA at slow_cold; auto-zero time constant 0.52, 0.60 and 0.48 us (typical, slow_cold, fast_hot) against 2.5 us |
| The channels are long (NMOS 2/2 um) | gain at 1.2 V, since the residual offset is the first threshold error over one plus the gain | first inverter gain about 28 |
| The input is sampled as the first feedback switch opens, and the input switch opens 22 ns later | the first switch's charge then lands on a node that phase 2 forces to VTHR, and a half-size dummy takes back the rest (A Study of Circuit Techniques for a 12-bit, 1.5 V, Current-Mode CMOS Sample-and-Hold Circuit, section 4) | step of the first inverter's input as the switch opens, after the dummy: -0.029, -0.045 and -0.055 mV, always negative, so it lowers the threshold slightly |

The hold droop over the 15 us compare phase comes from the off switches' leakage and the gate
leakage of the first inverter. It was -29 uV at typical, -7 uV at slow_cold and +43 uV at
fast_hot (85 C), against a budget of 0.1 mV. Cofs (2.5 fF) raises the threshold by 5.08 mV per
volt of TOFF, so the benches' TOFF of 0.1 V adds 0.51 mV. The residual offset of a nominal die,
TOFF included, was 0.566 mV at typical, 0.527 mV at slow_cold and 0.684 mV at fast_hot
(comparator_offset, bisection from both signs of a 30 mV overdrive).

The output flip-flop is arbwake_flop, the project's own master-slave cell, not a kit cell. Its
master is a transmission gate onto a 50 fF node and its slave holds its level on 0.1 pF through
CLK low, with no latch loop closed while its input can move, because ngspice accepted a closed
latch in its other state when a neighbouring node crossed mid-rail
(doc/notes/comparator-latch-solver.md).

## Results

The results of the signoff runs are in the README, with the bench that printed each figure.
The timing figures of the comparator come from scratch runs of the comparator with the reference
attached, VSIG driven through 100 Ohm and the input within 0.6 mV of the trip point.

| Event, from CLK at the pin | typical | slow_cold | fast_hot |
|---|---|---|---|
| first feedback switch opens (sample) | 1.6 ns | 3.5 ns | 1.4 ns |
| gap to the second and third switches | 11.8 ns | 12.1 ns | 11.7 ns |
| gap to the input switch opening | 9.9 ns | 10.9 ns | 9.2 ns |
| gap to phase 2 | 20.2 ns | 21.9 ns | 19.1 ns |
| flip-flop data changes after its clock rises | 16.3 ns | 17.3 ns | 16.2 ns |

## Limitations

The blanking logic is simulated as XSPICE gates from its synthesised netlist, with adc_bridge
inputs and dac_bridge outputs, not as kit cells at transistor level. The kit flip-flops stop ngspice
with a timestep too small during the supply ramp and at clock edges
(doc/notes/chain-logic-convergence.md). The bridges drive DATA and the comparator's RESETB
through kit buffers (sg13g2_buf_2 and sg13g2_buf_1) at transistor level on VDD.

The comparator core is not drawn yet, so no figure comes from an extracted layout. The Python
model of the chain, its yield and its agreement with the transistors are not built yet. These
and every row that is not met stand in signoff/pending.

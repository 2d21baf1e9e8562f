# arbwake_comparator

arbwake_comparator is the three-inverter chopper comparator with series sampling capacitors described in the IEICE Knowledge Base, Group 10, Part 6, Chapter 2 (Amplifier Circuits), section 2-7. In phase 1 (CLK high) each inverter is shorted to its own trip point, C1 charges to VSIG minus the first trip point, and C2 and C3 store the later trip points. In phase 2 the far plate of C1 moves to VTHR, so the first inverter's input moves by the difference and the chain resolves it. Its threshold error is divided by one plus the first inverter's gain. A clocked gate passes the third inverter's output to the output flip-flop, which takes it on the rising edge of CLK.

The cell departs from the published circuit in three ways.

- The inverters are current-starved. A PMOS mirrored from the reference caps each one (about 0.5 uA for the first two, 0.22 uA for the third), so the comparator draws a known current at its trip points.
- The inverters have long channels (the NMOS is 2/2 um) for gain at 1.2 V. The first inverter's gain is about 28.
- The input is sampled when the first feedback switch opens, not when the input switch opens. The input switch opens 5 to 8 ns later, and the charge it injects lands on a plate that phase 2 then forces to VTHR.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | |
| IBIAS | input | 250 nA from the reference into the cell's own NMOS diode |
| CLK | input | 32.768 kHz, high is phase 1 |
| RESETB | input | active low, clears the flip-flop |
| VSIG | input | 0.1 to 0.85 V, sampled as CLK falls |
| VTHR | input | 0.1 to 0.85 V, loaded only in phase 2 |
| TOFF | input | 0 to 0.6 V, raises the threshold by 5.2 mV per volt |
| CMP | output | high when VSIG exceeds VTHR plus the offset, from the last rising edge of CLK |

## Circuit

IBIAS feeds a two-unit NMOS diode (units of 0.5/4 um). Two sets of bias lines are taken from it, each through a 0.15/10 um NMOS in triode: nbias and pbias for the second and third inverters, and nbias1 and pbias1 for the first. Each pbias comes from a one-unit mirror (about 145 nA) into a two-unit PMOS diode. The four lines and IBIAS itself each carry a 10/10 um MOS capacitor. The first inverter has lines of its own because its trip point follows pbias1 almost volt for volt, while the second and third inverters kick their lines whenever they swing (comparator-bias-split.md). The capacitor on IBIAS keeps what is left of those kicks off the drain of the reference's output mirror.

Each inverter is a stack of a starving PMOS, the inverter PMOS (0.15/1 um), the inverter NMOS (2/2 um) and a starving NMOS. The starving NMOS is twice the size of its PMOS, so it sits in triode at the trip point, the PMOS sets the current, and the inverter settles through the NMOS transconductance rather than the starving devices' output resistance.

C1 is ten 50 fF cap_cmim units (5.72 um square), C2 and C3 are two units each, and Cofs is one 1.25 um square (about 2.5 fF). The feedback switches are NMOS 0.3/0.13 um. The first has a dummy of half its width across its input node, whose gate rises one inverter delay after the switch opens, so the dummy takes back the channel charge and clock feedthrough that the switch releases into in1 (A Study of Circuit Techniques for a 12-bit, 1.5 V, Current-Mode CMOS Sample-and-Hold Circuit, section 4). The input switches for VSIG, VTHR and TOFF are transmission gates, and Cofs's far plate is held at VSS in phase 1.

The third inverter drives a NAND with ph2 and an inverter, both of 0.15/1 um devices, into D of the output flip-flop. Outside phase 2 the flip-flop sees a firm low. The NAND's ph2 device sits on the output side, so its midpoint hangs on out3 rather than floating in phase 1.

The output flip-flop is arbwake_flop, a master-slave cell of sg13_lv devices with an active-low reset, clocked from the comparator's buffer pair (clk_buf and clk_b). Its master is a transmission gate onto a 50 fF cap_cmim, transparent while CLK is low, followed by a NAND with RESETB and a keeper, an inverter clocked by devices on the master's side, that closes the master's loop while CLK is high. The keeper's clock devices stand next to master so that no net that follows the NAND's output reaches master while CLK is low (comparator-layout-feedback.md). Its slave is a transmission gate (0.15/0.13 um NMOS, 0.15/1 um PMOS) onto 0.1 pF with no keeper, read by a NOR with the reset. No latch loop is closed while D can move, because ngspice with the kit's models flipped such latches inside a single time point (comparator-latch-solver.md). The slave holds its level on its own capacitance through CLK low. A long PMOS sets it on reset, and the master's NAND sets the master's output, so CMP stays low when the reset ends in either clock phase.

The phase generator is built from sg13_lv devices only.

| Signal | Gate | Role |
|---|---|---|
| clk_b, clk_buf | inverters on CLK | clock pair for the flip-flop and the phase logic |
| fb1 | NOR of clk_b and ph2, series PMOS 0.15/2 um | first feedback switch; falls sharply with CLK and samples VSIG, rises a few ns after ph2 has fallen |
| fb1_b | inverter on fb1 | dummy gate |
| d1, fb23 | inverter with a 0.15/6 um PMOS, then a buffer | second and third switches, a few ns after fb1 |
| ds, sample, sample_b | inverter with a 0.15/6 um PMOS, then two buffers | input switch, a few ns after fb23 |
| dp, ph2, ph2_b | NAND of clk_b and sample_b with 0.15/6 um NMOS and 0.15/2 um PMOS, then two buffers | phase 2 switches; on a few ns after both halves of the input switch are off, off a few ns after CLK rises |

Each gap comes from one slow edge, and every switch gate is driven by a fast buffer, so each CLK edge sets off about ten transitions instead of the fifteen of the first circuit, most of them sharp (comparator-profile.md). Non-overlap between phase 1 and phase 2 comes from the logic, not from a race: fb1, and through it every phase 1 switch, can rise only after ph2 has fallen, and ph2 can rise only after sample_b is high.

## Timing

From comparator_timing (nominal die, schematic). Times are from the 50% point of CLK at the pin. Each gap runs from the earlier signal reaching 10% (or 90%) to the later one reaching 50%.

| Event | typical | slow_cold | fast_hot |
|---|---|---|---|
| fb1 falls (first switch opens, sample), from CLK | 2.2 ns | 4.5 ns | 1.6 ns |
| gap to fb23 (second and third switches) | 3.0 ns | 4.2 ns | 2.4 ns |
| gap to the input switch opening (sample) | 2.8 ns | 4.0 ns | 2.3 ns |
| gap to ph2 (NMOS halves of the input gates) | 5.1 ns | 5.7 ns | 5.2 ns |
| gap to ph2_b (PMOS halves, from sample_b at 90%) | 5.1 ns | 5.7 ns | 5.3 ns |
| clk_buf rises (flip-flop clock), from CLK | 1.2 ns | 3.8 ns | 0.3 ns |
| ph2 falls after clk_buf, so D holds | 2.8 ns | 2.8 ns | 2.9 ns |
| gap from ph2 falling to fb1 rising | 7.9 ns | 7.1 ns | 7.6 ns |
| gap from ph2 falling to the input switch closing | 7.8 ns | 10.1 ns | 6.3 ns |
| gap from ph2_b rising to sample_b falling | 8.0 ns | 10.2 ns | 6.4 ns |

The flip-flop's master closes as clk_b falls, before clk_buf rises, so D has held for about 3 ns more than it needs at every corner.

## Results

The offset comes from comparator_offset under signoff, with arbwake_reference supplying IBIAS, on the schematic. A bisection step is 0.156 mV for pos and 0.078 mV for the other three.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| nominal die: offset_pos_mv, offset_neg_mv | 0.516, 0.555 mV | 0.516, 0.477 mV | 0.672, 0.633 mV |
| nominal die: offset_after_high_mv, offset_after_low_mv | 0.555, 0.555 mV | 0.477, 0.477 mV | 0.633, 0.633 mV |
| mismatch samples that ran | 30 of 30 | 30 of 30 | 30 of 30 |
| offset_pos_mv: mean, sigma | 0.542, 0.059 mV | 0.516, 0.000 mV | 0.677, 0.029 mV |
| offset_neg_mv: mean, sigma | 0.562, 0.024 mV | 0.523, 0.039 mV | 0.667, 0.049 mV |
| offset_after_high_mv: mean, sigma | 0.568, 0.030 mV | 0.523, 0.039 mV | 0.677, 0.044 mV |
| offset_after_low_mv: mean, sigma | 0.560, 0.029 mV | 0.523, 0.039 mV | 0.669, 0.045 mV |
| offset_mv, the worst of the four: mean, sigma | 0.574, 0.044 mV | 0.539, 0.020 mV | 0.697, 0.032 mV |
| offset_mv: mean plus three sigma | 0.708 mV | 0.598 mV | 0.791 mV |
| CPU per mismatch sample (ngspice analysis time, all three corners) | median 29 s, 24 to 39 s | | |

The limit on offset_mv is 4 mV as mean plus three sigma and the budget 2.5 mV. The figures come from signoff sim of comparator_offset at the three corners with 30 samples each, with every node shunted by 1 TOhm as in the chain (comparator-offset-bench-timestep.md). The sigmas are at or below the bisection step, which sets the floor of what the bench resolves. The CPU times were taken on a shared machine under load from other runs, with the spread that brings. After a marginal decision of either sign the threshold agreed with the one after -30 mV to within one step at every corner.

The parts of the offset come from comparator_timing (signoff sim, nominal die, without the 1 TOhm shunts), referred to the input with the measured gain from VSIG to in1 (about 0.88). The test decision there lies 0.6 mV above VTHR and follows a -30 mV one.

| Part, referred to the input | typical | slow_cold | fast_hot |
|---|---|---|---|
| TOFF at 0.1 V (Cofs) | 0.516 mV | 0.517 mV | 0.522 mV |
| switches: the first with its dummy, the second and third through C2, the input gates | -0.006 mV | +0.001 mV | -0.081 mV |
| droop of in1 over phase 2 | -0.006 mV | -0.007 mV | +0.051 mV |
| sum | 0.504 mV | 0.511 mV | 0.492 mV |
| measured, nominal die (pos to neg) | 0.516 to 0.555 mV | 0.516 to 0.555 mV | 0.672 to 0.711 mV |
| auto-zero time constant of in1 after a decision at the rail (tau_us) | 0.151 us | 0.194 us | 0.107 us |
| first feedback switch with its dummy (first_switch_uv) | -0.078 mV | +0.001 mV | -0.165 mV |
| time from CLK rising until in1 stays within 10 uV of its phase 1 end value | 8.0 us | 8.3 us | 7.7 us |
| gain from VSIG to in1 | 0.879 | 0.878 | 0.871 |
| drift of pbias1 and nbias1 over phase 2 | -0.3, +1.2 uV | -0.8, +3.7 uV | +0.1, +0.2 uV |
| drift of pbias and nbias over phase 2 | +2.7, +6.8 uV | -5.3, +18.5 uV | +3.3, +0.7 uV |
| droop of the flip-flop's slave over CLK low | 1.7 mV | 0.1 mV | 62 mV |

first_switch_uv is the change of in1 from before the CLK edge until fb23 leaves its rail. At slow_cold in1 is still settling then, so that figure is a snapshot, which is why it swings between corners while the sum over every switch stays small. At typical and slow_cold the parts account for the measured offset to within the bisection step. At fast_hot about 0.2 mV is not named: the first inverter's bias lines move by under a microvolt there, so it is not their kick, and the bench does not separate the rest. The time constant is read between in1's last crossings of 10% and 10%/e of its step after a decision at the rail. The settling time to 10 uV is longer because VSIG itself steps 2 us into phase 1, when the bench sets the next test value, and in1 follows it through the 1 us source. It leaves half of phase 1 spare at slow_cold, and in every mismatch sample the thresholds after +30 mV and -30 mV differ by no more than their two bisection steps allow (0.117 mV). The slave's 62 mV at fast_hot is leakage through its input gate, a tenth of the way to the threshold of the NOR that reads it. The supply current of the cell was not measured again; the extra mirror branch adds about 145 nA at typical.

## Testbenches

benches/comparator_offset.sp drives IBIAS from arbwake_reference with EN tied high through 1 kOhm, and loads the reference's other outputs with diodes and a gate. CLK is 32.768 kHz with 20 ns edges through 1 kOhm, TOFF is 0.1 V through 10 kOhm, RESETB is released at 1 us, CMP carries 10 fF, and the nets that the bench drives carry the wire loads of the level above. VTHR and VSIG are each driven through 100 kOhm into 10 pF (the averager's capacitor and the detector's second pole), a 1 us time constant. The bench runs one transient, makes one decision a clock, and pauses 2 us into each phase 1 to read the decision that just ended and set VSIG for the next one. Four bisections of VSIG minus VTHR are printed:

| Figure | Decision before each test |
|---|---|
| offset_pos_mv | +30 mV |
| offset_neg_mv | -30 mV |
| offset_after_high_mv | a decision near the threshold that went high |
| offset_after_low_mv | a decision near the threshold that went low |

pos starts on -0.5 to 2 mV, where every corner's nominal offset lies, in four steps. The other three start two steps of pos wide around its result, in two steps. A search whose tests all went one way tries the untested end of its first bracket once, and where that goes the same way too, goes on beyond it to 4.5 mV, so that an offset outside the limit is never read as one inside it. The marginal decision before an after_high or after_low test is the previous test when it went that way, or else the end of pos's final bracket on that side. The deck gives the operating point a starting guess on the bias lines and the inverters (comparator-operating-point.md) and holds the maximum step to 0.5 us (comparator-quiet-edge-timestep.md).

benches/comparator_timing.sp uses the same source and loads. It makes five decisions (+30 mV, -30 mV, then 0.6 mV, 0.6 mV with TOFF at 0 V, and 5.6 mV) and prints the phase timing, the auto-zero settling, the parts of the offset, the drift of the bias lines, and the droop of the flip-flop's slave while CMP holds a high and the master passes a low.

# arbwake_comparator

arbwake_comparator is the three-inverter chopper comparator with series sampling capacitors described in the IEICE Knowledge Base, Group 10, Part 6, Chapter 2 (Amplifier Circuits), section 2-7. In phase 1 (CLK high) each inverter is shorted to its own trip point, C1 charges to VSIG minus the first trip point, and C2 and C3 store the later trip points. In phase 2 the far plate of C1 moves to VTHR, so the first inverter's input moves by the difference and the chain resolves it. Its threshold error is divided by one plus the first inverter's gain. A clocked gate passes the third inverter's output to the kit flip-flop, which takes it on the rising edge of CLK.

The cell departs from the published circuit in three ways.

- The inverters are current-starved. A PMOS mirrored from the reference caps each one (about 0.5 uA for the first two, 0.22 uA for the third), so the comparator draws a known current at its trip points.
- The inverters have long channels (the NMOS is 2/2 um) for gain at 1.2 V. The first inverter's gain is about 28.
- The input is sampled when the first feedback switch opens, not when the input switch opens. The input switch stays closed for another 25 ns, and the charge it injects lands on a plate that phase 2 then forces to VTHR.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | |
| IBIAS | input | 250 nA from the reference into the cell's own NMOS diode |
| CLK | input | 32.768 kHz, high is phase 1 |
| RESETB | input | active low, clears the flip-flop |
| VSIG | input | 0.1 to 0.7 V, sampled as CLK falls |
| VTHR | input | 0.1 to 0.7 V, loaded only in phase 2 |
| TOFF | input | 0 to 0.6 V, raises the threshold by 5.1 mV per volt |
| CMP | output | high when VSIG exceeds VTHR plus the offset, from the last rising edge of CLK |

## Circuit

IBIAS feeds a two-unit NMOS diode (units of 0.5/4 um). The mirrors take their gate voltage (nbias) through a 0.15/10 um NMOS in triode, which with the capacitor on nbias keeps switching kicks out of the reference's high-impedance output. One unit mirrors about 145 nA into a two-unit PMOS diode, which sets pbias. Each inverter is a stack of a starving PMOS on pbias, the inverter PMOS (0.15/1 um), the inverter NMOS (2/2 um) and a starving NMOS on IBIAS. The starving NMOS is twice the size of its PMOS, so it sits in triode at the trip point. The PMOS sets the current, and the inverter settles through the NMOS transconductance instead of the starving devices' output resistance. Both bias lines (nbias and pbias) carry a 10/10 um MOS capacitor, because the later stages otherwise move the first trip point through them.

C1 is ten 50 fF cap_cmim units (5.72 um square), C2 and C3 are two units each, and Cofs is one 1.25 um square (about 2.5 fF). The feedback switches are NMOS 0.3/0.13 um. The first has a dummy of half its width across its input node, whose gate rises one inverter delay after the switch opens, so the dummy takes back the channel charge and clock feedthrough that the switch releases into in1 (A Study of Circuit Techniques for a 12-bit, 1.5 V, Current-Mode CMOS Sample-and-Hold Circuit, section 4). The input switches for VSIG, VTHR and TOFF are transmission gates, and Cofs's far plate is held at VSS in phase 1.

The third inverter drives a NAND with ph2 and an inverter, both of 0.15/1 um devices, into D of the output flip-flop. Outside phase 2 the flip-flop sees a firm low. The flip-flop is arbwake_flop, a master-slave cell of sg13_lv devices with an active-low reset, which replaced the kit's sg13g2_dfrbp_1 because the kit cell loses its state in ngspice at the project's tolerances (comparator-flip-flop-reltol.md).

The phase generator is built from sg13_lv devices only. Two NOR gates, each waiting for the other phase's delayed end, make the non-overlap. Pairs of 0.3/4 um and 0.15/4 um inverters set the steps, about 11 ns a pair at every corner.

## Timing

Times are from the 50% point of CLK at the pin. Each gap runs from the earlier signal reaching 10% (or 90%) to the later one reaching 50%.

| Event | typical | slow_cold | fast_hot |
|---|---|---|---|
| fb1 falls (first switch opens, sample) | 1.6 ns | 3.5 ns | 1.4 ns |
| gap to fb23 (second and third switches) | 11.8 ns | 12.1 ns | 11.7 ns |
| gap to the input switch opening | 9.9 ns | 10.9 ns | 9.2 ns |
| gap to ph2 | 20.2 ns | 21.9 ns | 19.1 ns |
| clk_buf rises (flip-flop clock) | 0.6 ns | 2.7 ns | -0.1 ns |
| D changes after clk_buf | 16.3 ns | 17.3 ns | 16.2 ns |
| gap from ph2 end to the first phase 1 switch | 7.4 ns | 9.2 ns | 6.1 ns |

## Results

The offset rows come from benches/comparator_offset.sp under signoff on the schematic, with arbwake_reference supplying IBIAS. The other rows come from single scratch runs of the same netlist with the reference attached, VSIG driven through 100 Ohm and the input within 0.6 mV of the trip point. The slow_cold and fast_hot scratch rows were taken before the filter on the NMOS gate line was added, and the typical ones again after it.

| Figure | typical | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| offset after auto-zero, TOFF = 0.1 V, nominal die | 0.566 mV | 0.527 mV | 0.684 mV | |
| offset, 29 mismatch samples: mean, sigma | 0.576 mV, 0.025 mV | | | |
| offset, 29 mismatch samples: mean plus three sigma | 0.650 mV | | | 2.5 mV |
| share of TOFF (0.1 V times Cofs/C1) | 0.508 mV | 0.508 mV | 0.508 mV | |
| step of in1 as the first switch opens, after its dummy | -0.029 mV | -0.045 mV | -0.055 mV | 0.3 mV |
| auto-zero time constant of the first inverter | 0.59 us | 0.60 us | 0.48 us | 2.5 us at slow_cold |
| drift of in1 over phase 2 | -7 uV | -7 uV | +43 uV | 0.1 mV at 85 C |
| supply current, resolved input | 1.30 uA | 0.84 uA | | 1.5 uA |

The 30-sample mismatch run at typical was made with the kit flip-flop at reltol=3e-5, and the nominal runs with arbwake_flop at the project's reltol=1e-4, which gave the same nominal figures. The mismatch run lost sample 18, whose operating point failed in all ten steps after the negative overdrive (see comparator-operating-point.md), so the statistics cover the other 29. The sigma is close to the 39 uV step of the bisection, which sets the floor of what the bench can resolve. The two bisections (offset_pos_mv and offset_neg_mv) agreed at every corner and differed by at most one step in the mismatch samples, so the residue of the previous decision is below the 39 uV step of the bisection. A negative step of in1 lowers the threshold. Referred to the input it is multiplied by about 1.13 (C1 plus the input node's own capacitance, including the Miller part of the first inverter, over C1), so the first switch's residual is about -0.03 mV at typical. The supply current excludes the 250 nA that the reference sources into IBIAS. At fast_hot the reference's PTAT current raises it, and with an input near the trip point the output gate adds its crowbar current in phase 2.

## Testbench

benches/comparator_offset.sp drives IBIAS from arbwake_reference with EN tied high through 1 kOhm, and loads the reference's other outputs with diodes and a gate. CLK is 32.768 kHz with 20 ns edges through 1 kOhm, TOFF is 0.1 V through 10 kOhm, RESETB is released at 1 us, and CMP carries 10 fF. VTHR and VSIG are each driven through 100 kOhm into 10 pF (the averager's capacitor and the detector's second pole), a 1 us time constant that settles each new value to well under 1 uV before the sampling edge. Each bisection step is a fresh transient of two clocks. The first clock decides a 30 mV overdrive, and the second the value under test, so the residue of the first decision is seen. Ten steps span plus and minus 20 mV (39 uV resolution), once after a positive and once after a negative overdrive. The deck prints offset_pos_mv, offset_neg_mv and offset_mv, the larger in magnitude.

The deck gives the operating point a starting guess on the two bias lines (comparator-operating-point.md). A run (one sample) takes 3.5 to 4.5 minutes of CPU time at typical.

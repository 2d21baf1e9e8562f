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

BLOCKS

## Comparator

COMPARATOR

## Results

RESULTS

## Limitations

LIMITATIONS

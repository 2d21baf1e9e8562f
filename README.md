# arbwake

arbwake is a 125 kHz low-frequency wake-up receiver macro for the always-on domain of a
microcontroller, in IHP SG13G2 (sg13_lv transistors, rppd resistors, cap_cmim capacitors). It
demodulates Manchester-coded on-off-keyed data at 4 kb/s from a tuned pick-up coil and gives one
CMOS data line. Its decision is made by the classic three-inverter chopper comparator with series
sampling capacitors, current-starved and with long channels so that it works at 1.2 V on a
microwatt budget.

```
            +---------------------------------------------------------------------+
 coil  LFIN |  Cin   +-----------+ va  +----------+ vsig +----------+ vthr         |
 ---------->|--||--->| amplifier |---->| detector |--+-->| averager |----+         |
 4.9 mH     |   Cf   | gain -10  |     | and pole |  |   | 25 M,    |    |         |
 330 pF     |        +-----------+     +----------+  |   | 10 pF    |    |         |
 Q 20       |                                        |   +----------+    |         |
 TOFF ----->|----------------------------------+     |                   |         |
 CLK  ----->|--+                                v     v                   v         |
            |  |                      +--------------------------------------+     |
            |  +--------------------->| chopper comparator, phase generator, |     |
            |                         | output flip-flop                     |     |
            |                         +--------------------------------------+     |
            |                                          | cmp                       |
 EN   ----->|--+--> reference (beta multiplier,        v                           |
            |  |    start-up, mirrors, VCM, bias-good)+----------------+           |
            |  +------------------------------------->| blanking timer |---> DATA  |
            |                                         +----------------+           |
            +---------------------------------------------------------------------+
```

## Results

All figures are from transistor-level schematic simulations in ngspice with the kit's models. None
comes from an extracted layout, because the comparator core is not drawn yet, and none comes from a
model. The blanking logic runs as XSPICE gates from its synthesised netlist (doc/notes/chain-logic-convergence.md).
Each figure names the bench that printed it, run with `signoff sim` on the schematic.

| Figure | typical | slow_cold | fast_hot | Limit | Bench |
|---|---|---|---|---|---|
| bit errors at 5 mV | 0 | | | 0 (typical) | chain |
| bit errors at 10 mV | 0 | 0 | 0 | 0 | chain |
| decoded byte at 10 mV (sent 0xB2) | 0xB2 | 0xB2 | 0xB2 | | chain |
| first DATA edge after EN at 10 mV | 1.618 ms | 1.618 ms | 1.618 ms | at least 1.5 ms | chain |
| supply current at 10 mV | 4.40 uA | 2.75 uA | 6.61 uA | at most 40 uA (typical) | chain |
| reference settling to 5% after EN | 2.93 us | 3.40 us | 2.57 us | at most 100 us | reference_startup |
| VCM | 0.469 V | 0.507 V | 0.426 V | | reference_startup |
| amplifier loop phase margin | 80.4 deg | 81.8 deg | 78.4 deg | at least 55 deg | amplifier_loop |
| amplifier loop crossover | 403 kHz | 288 kHz | 551 kHz | | amplifier_loop |
| closed-loop gain at 125 kHz | 9.95 | 9.64 | 9.77 | 10 within 10% | amplifier_loop |
| detector step at 5 mV / 10 mV | 9.33 / 34.7 mV | | | | detector_step |
| detector carrier ripple at 5 mV | 0.29 mV | | | | detector_step |
| averager time constant | 246 us | 294 us | 194 us | 0.25 ms within 30% | averager_step |
| comparator offset, nominal die, TOFF 0.1 V | 0.566 mV | | | | comparator_offset |
| comparator offset, 22 of 30 mismatch samples | 0.53 to 0.64 mV | | | mean plus three sigma within 4 mV | comparator_offset |
| bit errors at 3 mV (stretch) | 8 | | | 0 (typical) | chain |
| bit errors at 100 mV | | no figure, run stopped | | 0 | chain |
| first DATA edge, EN tied to the rising supply | 1.632 ms | 1.632 ms | 1.632 ms | at least 1.5 ms | power_up |

The chain figures come from the `signoff run` of `.ci/run` on a clean clone of commit 3e77c39. The
block figures come from `signoff sim` of each bench on the same schematics, except that the
reference's figures include its 1 pF pbias capacitor and the comparator's nominal offset was taken
with its present flip-flop. In that run 8 of the 30 mismatch samples of comparator_offset at
typical stopped ngspice with a timestep too small, so the offset row has no statistic yet and stands
in signoff/pending. signoff/pending lists every row that is not met and every part that is not built
yet.

`.ci/run` of commit 3e77c39 on a clean clone with an empty HOME, on an 8-core machine, had run for
65 minutes without ending when this was written. The 100 mV chain runs and the planted fault were
still ahead of it, so its wall time and verdict are not recorded here. It misses the 30 minute
aim. Most of its CPU time goes to the 90 comparator_offset samples (3.5 to 4.5 minutes each) and the
chain runs (about 20 minutes each at reltol 1e-4). The 100 mV and power-up figures above come from
`signoff sim` runs of the same commit, and the reference bench's handling of a core that never
starts changed after that commit (doc/notes/reference-settle-measure.md).

## Use

| Command | What it does |
|---|---|
| `make sim` | netlists every cell and runs the chain bench at the typical corner at 5 mV, printing the decoded byte, the bit errors and the first data edge |
| `make check` | netlists, runs the Python tests, then `signoff run` on each configuration in signoff/ (what CI runs) |

`make check` is the test command. Its last line is the sign-off verdict, and only a last line of
SIGNOFF PASS is signed off. Rows that are not met yet, and parts that are not built yet, stand in
signoff/pending, which CI prints before it starts.

## Tools

The flow needs these, all on PATH: xschem (netlists), ngspice 45 with the kit's OSDI models,
Yosys with read_slang (the blanking logic), GNU make, Python 3 with pytest, and `signoff`, the
project's sign-off tool, which runs the benches at every corner and judges each figure against
signoff/arbwake.limits.toml. The kit is IHP SG13G2 under `$PDK_ROOT`. `.ci/run` installs what is
missing and works with an empty HOME.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and their symbols, one schematic a cell |
| spice/arbwake.spice | the level above the leaf cells |
| rtl/ | the blanking logic in SystemVerilog |
| scripts/ | synthesis of the logic to kit cells, and its SPICE netlist |
| benches/ | ngspice testbenches and the chain's decoder |
| signoff/ | the specification table, the configuration and the pending list |
| tests/ | pytest tests, planted faults (tests/faults/) and project-written inputs (tests/cases/) |
| doc/ | datasheet, design review, notes on design failures |

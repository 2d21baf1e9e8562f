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

RESULTS_TABLE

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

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

Every figure below comes from a transistor-level schematic simulation in ngspice with the kit's
models. None comes from an extracted layout, because the comparator core is not drawn yet, and
none from a model, which is not built yet. The blanking logic runs as XSPICE gates from its
synthesised netlist, with kit buffers at transistor level driving DATA and the comparator's
RESETB (doc/notes/chain-logic-convergence.md). Unless a row says otherwise, the figures come from
the `signoff run` of `.ci/run` on a clean clone of commit e3e4d32 with an empty HOME.

| Figure | typical | slow_cold | fast_hot | Limit | Bench | Seconds a run |
|---|---|---|---|---|---|---|
| bit errors at 5 mV, every edge judged | 0 | | | 0 (typical) | chain | 968 |
| bit errors at 10 mV, every edge judged | 4 | 4 | 0 | 0 | chain | 945 to 1039 |
| bit errors at 100 mV, every edge judged | | 2 | 2 | 0 (project row) | chain | 1086, 1082 |
| bit errors at 3 mV (stretch) | 12 | | | 0 (typical) | chain | 895 |
| DATA delay at 10 mV, rising / falling | 80.7 / 77.8 us | 93.1 / 108.3 us | 80.7 / 77.8 us | | chain | |
| DATA delay at 5 mV, rising / falling | 105.4 / 77.8 us | | | | chain | |
| first DATA edge after EN at 10 mV (the first chip) | 1.735 ms | 1.735 ms | 1.735 ms | at least 1.5 ms | chain | |
| supply current at 10 mV | 4.81 uA | 2.98 uA | 7.19 uA | at most 40 uA (typical) | chain | |
| first DATA edge, EN tied to the rising supply | 1.632 ms | 1.632 ms | 1.632 ms | at least 1.5 ms (project row) | power_up | 407 to 434 |
| comparator offset, 30 mismatch samples, mean plus three sigma | 0.777 mV | 0.583 mV (27 samples) | 0.852 mV | within 4 mV | comparator_offset | 5 to 54 (34 mean) |
| reference settling to 5% after EN | 2.93 us | 3.40 us | 2.57 us | at most 100 us | reference_startup | about 13 |
| amplifier loop phase margin | 80.4 deg | 81.8 deg | 78.4 deg | at least 55 deg | amplifier_loop | about 4 |
| closed-loop gain at 125 kHz | 9.95 | 9.64 | 9.77 | 9 to 11 (project row) | amplifier_loop | |
| averager time constant, from the detector | 243 us | 285 us | 195 us | 175 to 325 us (project row) | averager_step | 3 to 7 |
| detector step at 5 mV / 10 mV | 9.22 / 34.1 mV | 11.74 / 41.4 mV | 7.61 / 29.0 mV | | detector_step | 31 to 39 |
| detector carrier ripple at 5 mV | 0.29 mV | 0.20 mV | 0.44 mV | | detector_step | |

The seconds are ngspice's "Total analysis time" of each run in that `.ci/run`. The short benches
print none, and their seconds are those of single `signoff sim` runs of the same cells. The
detector figures come from `signoff sim` of detector_step, which has no row and does not run in
`.ci/run`.

At slow_cold 3 of the 30 comparator_offset samples stopped ngspice with a timestep too small, so
that item is open. errors_10mv at typical and slow_cold and errors_100mv are missed with every DATA
edge judged: single edges stray up to 46 us from their boundary plus the median delay, against a
window of one CLK period. Each of these stands in signoff/pending with its attempts.

`.ci/run` of commit e3e4d32 on a clean clone with an empty HOME, on an 8-core machine, passed
(exit 0) in 28.8 minutes of wall time and 190.7 CPU-minutes of user time. Both configurations
ended in SIGNOFF OPEN, with every failing item in signoff/pending. The planted start-up fault was
caught. An earlier run of commit d158791 gave the same figures and ended in SIGNOFF FAIL only
because errors_10mv was not yet listed.

Spot runs of the chain at 5 mV typical with other stimuli that the specification allows, each
one `signoff sim` run, are in doc/records/stimuli_5mv.txt: CLK shifted by half a period gave 2
errors, CLK 3% fast 4 errors, and TOFF at 0.3 V 4 errors. The 16-phase sweep (`make phases`) was
not run on the present circuit.

## Views

| View | State in the last `signoff run` |
|---|---|
| schematic (xschem leaf cells, spice/arbwake.spice above them) | netlisted, simulated at every corner |
| schematic simulation | arbwake: OPEN; arbwake_comparator: OPEN |
| layout, DRC, LVS, extracted simulation | not drawn yet (N/A) |
| model | not built yet |
| routed logic | not built yet |

## Use

| Command | What it does |
|---|---|
| `make sim` | netlists every cell and runs the chain bench at the typical corner at 5 mV, printing the decoded byte, the bit errors and the first data edge |
| `make check` | netlists, runs the Python tests, then `signoff run` on each configuration in signoff/ (what CI runs) |
| `make phases` | the chain at 5 mV, typical, at 16 CLK phases, recorded in doc/records/phases_5mv.txt (outside CI) |
| `make strong` | the chain at 100 mV, slow_cold and fast_hot, at 4 CLK phases, recorded in doc/records/strong_100mv.txt (outside CI) |
| `make stimuli` | the chain at 5 mV, typical, with TOFF from 0 to 0.6 V and CLK 3% slow and fast, recorded in doc/records/stimuli_5mv.txt (outside CI) |
| `make crossings` | each block's shortest bench at the corner crossings (benches/crossings*.toml), recorded in doc/records/crossings.txt (outside CI) |

`make check` is the test command. Its last line is the sign-off verdict, and only a last line of
SIGNOFF PASS is signed off. Rows that are not met yet, and parts that are not built yet, stand in
signoff/pending, which CI prints before it starts.

## Tools

The flow needs these, all on PATH: xschem (netlists), ngspice 45 with the kit's OSDI models,
Yosys with read_slang (the blanking logic), GNU make, Python 3 with pytest, and `signoff`, the
project's sign-off tool, which runs the benches at every corner and judges each figure against
signoff/arbwake.limits.toml and signoff/arbwake_comparator.limits.toml. The kit is IHP SG13G2 under `$PDK_ROOT`. `.ci/run` installs what is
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
| doc/records/ | results of the make targets that run outside CI, each file naming its command |
| doc/ | datasheet, design review, notes on design failures |

# arbwake

arbwake is a 125 kHz low-frequency wake-up receiver macro for the always-on domain of a
microcontroller, in IHP SG13G2 (sg13_lv transistors, rppd resistors, cap_cmim capacitors). It
demodulates Manchester-coded on-off-keyed data at 4 kb/s from a tuned pick-up coil and gives one
CMOS data line. Its decision is made by the classic three-inverter chopper comparator with series
sampling capacitors, current-starved and with long channels so that it works at 1.2 V on a
microwatt budget. It compares the detector's output with a threshold weighted between its slow
average and the detector's own rest level (doc/datasheet.md, Weighted threshold).

```
            +---------------------------------------------------------------------+
 coil  LFIN |  Cin   +-----------+ va  +----------+ vsig +----------+ vthr         |
 ---------->|--||--->| amplifier |---->| detector |--+-->| averager |----+         |
 4.9 mH     |   Cf   | gain -10  |     | and pole |  |   | triode,  |    |         |
 330 pF     |        +-----------+     | rest     |  |   | 19 pF    |    |         |
 Q 20       |                          | replica  |  |   +----------+    |         |
            |                          +----------+  |                   |         |
            |                               | vrest  |                   |         |
 TOFF ----->|----------------------------+  |        |                   |         |
 CLK  ----->|--+                         v  v        v                   v         |
            |  |                      +--------------------------------------+     |
            |  +--------------------->| chopper comparator: vsig against     |     |
            |                         | vrest + 0.7 (vthr - vrest), flop     |     |
            |                         +--------------------------------------+     |
            |                                          | cmp                       |
 EN   ----->|--+--> reference (beta multiplier,        v                           |
            |  |    start-up, mirrors, VCM, bias-good)+----------------+           |
            |  +------------------------------------->| blanking timer |---> DATA  |
            |                                         +----------------+           |
            +---------------------------------------------------------------------+
```

## Results

The comparator core is drawn (layout/arbwake_comparator.tcl, picture in doc/layout.png), and every
bench that holds it simulates the netlist that Magic extracts from the drawing, with capacitance
only. The other blocks are transistor-level schematics with estimated wire loads. The blanking
logic runs as XSPICE gates from its synthesised netlist, with kit buffers at transistor level
driving DATA and the comparator's RESETB (doc/notes/chain-logic-convergence.md). None of the
figures comes from the chain model, which is not built yet. The figures come from the `signoff run`
of `.ci/run` on a clean clone of commit e67f9d8 with an empty HOME. The From column says whether a
figure comes from the extracted comparator (with every other block from its schematic) or from the
schematics alone.

| Figure | typical | slow_cold | fast_hot | Limit | Bench | From | Seconds a run |
|---|---|---|---|---|---|---|---|
| bit errors at 5 mV, every edge judged | 0 | | | 0 (typical) | chain | extracted comparator | 545 |
| bit errors at 10 mV, every edge judged | 0 | 0 | 0 | 0 | chain | extracted comparator | 544 to 550 |
| bit errors at 100 mV, every edge judged | | 0 | 0 | 0 (project row) | chain | extracted comparator | 668, 677 |
| bit errors at 3 mV (stretch) | 12, byte wrong | | | 0 (typical) | chain | extracted comparator | 535 |
| narrowest high / low pulse on DATA at 5 mV | 91.6 / 122.1 us | | | at least 62.5 us (project rows) | chain | extracted comparator | |
| narrowest high / low pulse on DATA at 10 mV | 122.1 / 91.6 us | 122.1 / 91.5 us | 122.1 / 122.1 us | at least 62.5 us (project rows) | chain | extracted comparator | |
| DATA delay at 5 mV, rising / falling | 80.8 / 72.0 us | | | | chain | extracted comparator | |
| DATA delay at 10 mV, rising / falling | 65.5 / 77.8 us | 74.9 / 77.8 us | 74.9 / 77.8 us | | chain | extracted comparator | |
| first DATA edge after EN at 10 mV (the first chip) | 1.7345 ms | 1.7345 ms | 1.7345 ms | at least 1.5 ms | chain | extracted comparator | |
| supply current at 10 mV | 5.23 uA | 3.24 uA | 7.66 uA | at most 40 uA (typical) | chain | extracted comparator | |
| first DATA edge, EN tied to a supply that rises in 10 us, from EN at half the supply | 1.632 ms | 1.632 ms | 1.632 ms | at least 1.5 ms (project row) | power_up | extracted comparator | 227 to 247 |
| comparator offset, mean plus three sigma over the runs that reached a decision | 0.699 mV (30 of 30) | 0.628 mV (26 of 30) | 0.798 mV (30 of 30) | within 4 mV | comparator_offset | extracted comparator | 6 to 57 (40 median) |
| shortest gap between non-overlapping phases | 8.47 ns | 11.55 ns | 6.82 ns | at least 2 ns (project row) | comparator_timing | extracted comparator | 6 to 8 |
| auto-zero time constant of the first inverter | 0.133 us | 0.188 us | 0.102 us | at most 2.5 us (project row) | comparator_timing | extracted comparator | |
| first switch's injection after its dummy, at the input | +44 uV | +78 uV | -83 uV | within 300 uV (project row) | comparator_timing | extracted comparator | |
| droop over phase 2, at the input | +38 uV | +37 uV | +80 uV | within 100 uV (project row) | comparator_timing | extracted comparator | |
| TOFF's share of the threshold at 0.1 V | 514 uV | 502 uV | 525 uV | | comparator_timing | extracted comparator | |
| comparator core area | 23,919 um2 | | | reported only | drawn cell | layout | |
| rest replica minus the idle level of vsig, mean minus and plus three sigma | -0.590 / 0.831 mV | -0.525 / 0.911 mV | -0.517 / 0.914 mV | -0.8 to 1.5 mV (project row) | rest_offset | schematic | 3 to 8 |
| reference settling to 5% after EN | 2.93 us | 3.40 us | 2.57 us | at most 100 us | reference_startup | schematic | |
| amplifier loop phase margin | 74.7 deg | 77.3 deg | 71.3 deg | at least 55 deg | amplifier_loop | schematic | |
| closed-loop gain at 125 kHz | 10.05 | 9.37 | 10.64 | 9 to 11 (project row) | amplifier_loop | schematic | |
| averager time constant, from the detector, comparator load attached | 212.5 us | 216.5 us | 195.8 us | 175 to 325 us (project row) | averager_step | extracted comparator | 209 to 226 |
| detector step at 5 mV / 10 mV | 7.92 / 29.7 mV | | | | detector_step | extracted comparator (commit d62f58c) | |
| detector carrier ripple at 5 mV | 1.08 mV | | | | detector_step | extracted comparator (commit d62f58c) | |

The seconds are ngspice's "Total analysis time" of each run in that `.ci/run`, on a machine that
ran eight of them at once. detector_step has no row, so `signoff run` does not run it; its figures
come from `signoff sim` of commit d62f58c.

signoff leaves comparator_offset open: four of its 90 runs (slow_cold samples 4, 13, 15 and 28)
stopped in ngspice with a timestep too small, so it printed no statistic; the row above is taken
from the other 86 run folders (signoff/pending). The rest replica row is judged on schematics, and
the comparator load in rest_offset is its input capacitance (benches/rest_offset.sp).

`.ci/run` of commit e67f9d8 on a clean clone with an empty HOME, on an 8-core machine, passed
(exit 0) in 21.5 minutes of wall time and 160.2 CPU-minutes (user and system time of its child
processes). Both configurations ended in SIGNOFF OPEN with every failing item in signoff/pending,
the lock compared equal, and both planted faults (the start-up branch and the layout's dummy gate)
were caught. A chain run costs about 9 CPU-minutes against the budget of 6 and accepts 127,143
time points at 5 mV typical, against the 120,113 of the averaged threshold's circuit
(chain_cpu_budget in signoff/pending). A second `.ci/run`, of commit d2520d1 (pending's text
changed), passed in the same way in 23.3 minutes and 175.9 CPU-minutes.

## Records outside CI

Each file in doc/records/ names the make target that wrote it (signoff sim).

| Record | Result |
|---|---|
| phases.txt: 5 and 10 mV, typical, 16 CLK phases | 0 errors at 15 of 16 phases at each amplitude; 2 errors at one phase each (one rise 34.7 and 33.0 us late); narrowest pulse 91.55 us or more |
| strong.txt: 20, 30, 50 and 100 mV, slow_cold and fast_hot, 4 CLK phases | 0 errors in 31 of 32 runs; 2 at 30 mV slow_cold at the bench's phase (the first rise 34.1 us early); low pulses of 61.0 us at slow_cold and 30.5 us at 100 mV slow_cold |
| stimuli_5mv.txt: 5 mV, typical, TOFF and CLK rate | made with the schematic comparator and the averaged threshold, not run again: TOFF 0 V 2 errors, 0.3 V 4, 0.6 V no DATA edge; CLK 3% fast 0; CLK 3% slow stopped (2 errors with abstol 1e-13) |
| crossings.txt: each block's shortest bench at slow_cold, slow_cold at 1.32 V, fast_hot at 1.08 V, sf, fs and both extremes with the opposite passives | made before the comparator was drawn and before the weighted threshold, not run again: every block ran and every row was met |

phases.txt and strong.txt were made on the circuit of commit 87903a8 with the extracted comparator.

## Views

| View | State in the last `signoff run` |
|---|---|
| schematic (xschem leaf cells, spice/arbwake.spice above them) | netlisted, simulated at every corner |
| schematic simulation | arbwake: OPEN; arbwake_comparator: OPEN |
| comparator layout (layout/arbwake_comparator.tcl, Magic) | drawn; DRC clean in the kit's KLayout deck, LVS match in netgen; its extraction (capacitance only) is simulated by every bench |
| layout of the other blocks | not drawn (the specification draws only the comparator core) |
| model | not built yet; model/threshold_replay.py replays a chain run against other thresholds |
| routed logic | not built yet |

## Use

| Command | What it does |
|---|---|
| `make sim` | netlists every cell and runs the chain bench at the typical corner at 5 mV, printing the decoded byte, the bit errors and the first data edge |
| `make layout` | draws the comparator core in Magic into build/layout/arbwake_comparator.gds |
| `make picture` | renders that layout to doc/layout.png with KLayout ($PYTHON_EXE) |
| `make check` | netlists, draws the layout, runs the Python tests, then `signoff run` on each configuration in signoff/ (what CI runs) |
| `make phases` | the chain at 5 and 10 mV, typical, at 16 CLK phases, recorded in doc/records/phases.txt (outside CI) |
| `make strong` | the chain at 20, 30, 50 and 100 mV, slow_cold and fast_hot, at 4 CLK phases, recorded in doc/records/strong.txt (outside CI) |
| `make stimuli` | the chain at 5 mV, typical, with TOFF from 0 to 0.6 V and CLK 3% slow and fast, recorded in doc/records/stimuli_5mv.txt (outside CI) |
| `make crossings` | each block's shortest bench at the corner crossings (benches/crossings*.toml), recorded in doc/records/crossings.txt (outside CI) |

The four record targets run four simulations at once unless `JOBS=N` says otherwise.

`make check` is the test command. Its last line is the sign-off verdict, and only a last line of
SIGNOFF PASS is signed off. Rows that are not met yet, and parts that are not built yet, stand in
signoff/pending, which CI prints before it starts.

## Tools

The flow needs these, all on PATH: xschem (netlists), Magic (the comparator layout), ngspice 45 with the kit's OSDI models,
Yosys with read_slang (the blanking logic), GNU make, Python 3 with pytest, and `signoff`, the
project's sign-off tool, which runs the benches at every corner and judges each figure against
signoff/arbwake.limits.toml and signoff/arbwake_comparator.limits.toml, and which checks the
layout's DRC and LVS with the kit's KLayout deck and netgen. `make picture` needs KLayout's Python
module ($PYTHON_EXE); CI does not run it. The kit is IHP SG13G2 under `$PDK_ROOT`. `.ci/run` installs what is
missing and works with an empty HOME.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and their symbols, one schematic a cell |
| layout/ | the comparator core's layout script (Magic Tcl) |
| spice/arbwake.spice | the level above the leaf cells |
| rtl/ | the blanking logic in SystemVerilog |
| scripts/ | synthesis of the logic to kit cells, its SPICE netlist, and the layout picture |
| benches/ | ngspice testbenches, the chain's decoder and the post scripts that measure |
| model/ | the threshold replay of chain runs over the threshold's weight and time constant (the chain model is not built yet) |
| signoff/ | the specification table, the configuration and the pending list |
| tests/ | pytest tests, planted faults (tests/faults/) and project-written inputs (tests/cases/) |
| doc/records/ | results of the make targets that run outside CI, each file naming its command |
| doc/ | datasheet, design review, notes on design failures |

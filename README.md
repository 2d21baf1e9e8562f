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

The comparator core is drawn (layout/arbwake_comparator.tcl, picture in doc/layout.png), and every
bench that holds it simulates the netlist that Magic extracts from the drawing, with capacitance
only. The other blocks are transistor-level schematics with estimated wire loads. The blanking
logic runs as XSPICE gates from its synthesised netlist, with kit buffers at transistor level
driving DATA and the comparator's RESETB (doc/notes/chain-logic-convergence.md). None of the
figures comes from the chain model, which is not built yet. Unless a row says otherwise, the
figures come from the `signoff run` of `.ci/run` on a clean clone of commit 1ed30dc with an empty
HOME. The From column says whether a figure comes from the extracted comparator (with every other
block from its schematic) or from the schematics alone.

| Figure | typical | slow_cold | fast_hot | Limit | Bench | From | Seconds a run |
|---|---|---|---|---|---|---|---|
| bit errors at 5 mV, every edge judged | 4 | | | 0 (typical) | chain | extracted comparator | 1363 |
| bit errors at 10 mV, every edge judged | 2 | 4 | 0 | 0 | chain | extracted comparator | 1401 to 1443 |
| bit errors at 100 mV, every edge judged | | 2 | 2 | 0 (project row) | chain | extracted comparator | 1576, 1590 |
| bit errors at 3 mV (stretch) | 16, byte lost | | | 0 (typical) | chain | extracted comparator | 1328 |
| DATA delay at 10 mV, rising / falling | 93.1 / 77.8 us | 93.1 / 108.4 us | 80.8 / 77.8 us | | chain | extracted comparator | |
| DATA delay at 5 mV, rising / falling | 105.4 / 77.8 us | | | | chain | extracted comparator | |
| first DATA edge after EN at 10 mV (the first chip) | 1.7345 ms | 1.7345 ms | 1.7345 ms | at least 1.5 ms | chain | extracted comparator | |
| supply current at 10 mV | 4.92 uA | 3.03 uA | 7.30 uA | at most 40 uA (typical) | chain | extracted comparator | |
| first DATA edge, EN tied to the rising supply | 1.632 ms | 1.632 ms | 1.632 ms | at least 1.5 ms (project row) | power_up | extracted comparator | 518 to 633 |
| comparator offset, mean plus three sigma over the runs that reached a decision | 1.114 mV (29 of 30) | 0.901 mV (29 of 30) | 1.279 mV (26 of 30) | within 4 mV | comparator_offset | extracted comparator | 21 to 84 (56 median) |
| shortest gap between non-overlapping phases | 8.53 ns | 11.61 ns | 6.87 ns | at least 2 ns (project row) | comparator_timing | extracted comparator | 15 to 18 |
| auto-zero time constant of the first inverter | 0.140 us | 0.206 us | 0.109 us | at most 2.5 us (project row) | comparator_timing | extracted comparator | |
| first switch's injection after its dummy, at the input | +50 uV | +166 uV | -96 uV | within 300 uV (project row) | comparator_timing | extracted comparator | |
| droop over phase 2, at the input | +6 uV | +1 uV | +49 uV | within 100 uV (project row) | comparator_timing | extracted comparator | |
| comparator core area | 21,815 um2 | | | reported only | drawn cell | layout | |
| reference settling to 5% after EN | 2.93 us | 3.40 us | 2.57 us | at most 100 us | reference_startup | schematic | about 13 |
| amplifier loop phase margin | 80.4 deg | 81.8 deg | 78.4 deg | at least 55 deg | amplifier_loop | schematic | about 4 |
| closed-loop gain at 125 kHz | 9.95 | 9.64 | 9.77 | 9 to 11 (project row) | amplifier_loop | schematic | |
| averager time constant, from the detector | 243 us | 285 us | 195 us | 175 to 325 us (project row) | averager_step | schematic | 4 |
| detector step at 5 mV / 10 mV | 9.22 / 34.1 mV | 11.74 / 41.4 mV | 7.61 / 29.0 mV | | detector_step | schematic (commit 8efc4bc) | 25 to 38 |
| detector carrier ripple at 5 mV | 0.29 mV | 0.20 mV | 0.44 mV | | detector_step | schematic (commit 8efc4bc) | |

The seconds are ngspice's "Total analysis time" of each run in that `.ci/run`, on a machine that
ran eight of them at once. The short benches that print none carry the seconds of single `signoff
sim` runs. detector_step has no row, so `signoff run` does not run it; its figures come from
`signoff sim` of commit 8efc4bc.

signoff judges the comparator's rows as schematic results and leaves them open, because the
comparator benches take their bias from the reference's schematic, which is not drawn; the runs
themselves simulate the extracted core (signoff/pending). Six of the 90 comparator_offset runs
stopped in ngspice with a timestep too small (design review L5), so signoff printed no statistic;
the offset row above is taken from the other 84 run folders.

### Schematic against the extracted core

| Figure | schematic (commit 8efc4bc) | extracted comparator (commit 1ed30dc) |
|---|---|---|
| comparator offset, mean over mismatch, typical / slow_cold / fast_hot | 0.574 / 0.539 / 0.697 mV | 0.948 / 0.843 / 1.090 mV |
| comparator offset, mean plus three sigma | 0.708 / 0.598 / 0.791 mV | 1.114 / 0.901 / 1.279 mV |
| TOFF's share at 0.1 V, typical | 0.516 mV | 0.666 mV |
| shortest phase gap, typical / slow_cold / fast_hot | 2.80 / 4.03 / 2.27 ns | 8.53 / 11.61 / 6.87 ns |
| chain at 5 mV typical: errors, rising / falling delay | 0, 105.4 / 77.8 us | 4, 105.4 / 77.8 us |
| chain at 10 mV typical: errors, rising / falling delay | 4, 80.8 / 77.8 us | 2, 93.1 / 77.8 us |
| chain at 10 mV slow_cold: errors, rising / falling delay | 4, 93.1 / 108.3 us | 4, 93.1 / 108.4 us |
| chain at 10 mV fast_hot: errors, rising / falling delay | 0, 80.7 / 77.8 us | 0, 80.8 / 77.8 us |
| chain at 3 mV typical: errors | 10 | 16, byte lost |
| chain run, analysis seconds | 834 to 986 | 1328 to 1590 |

The drawn lines carry about ten times the wire load that the schematic estimated (design review
L4), so the phase gaps widen and TOFF's share of the offset grows. The chain's delays move by at
most one CLK period, since DATA changes only on a CLK edge. Each error at 5 and 10 mV is a single
edge that lands 32 to 35 us from its place, just outside one CLK period (30.5 us): the packet's
first rise at 10 mV, and one rise and one fall of the data section at 5 mV (one fall at 10 mV
slow_cold). Both are the spread of the averaged threshold (design review D12), and which edges
cross the window changes with the comparator's offset by a few tenths of a millivolt. errors_5mv, errors_10mv and errors_100mv stand in signoff/pending.

`.ci/run` of commit 1ed30dc on a clean clone with an empty HOME, on an 8-core machine, passed
(exit 0) in 41.5 minutes of wall time and 286.9 CPU-minutes of user time, over the 240 that CI's
120 minutes allow on two cores. Both configurations ended in SIGNOFF OPEN, with every failing item
in signoff/pending, and both planted faults (the start-up branch and the layout's dummy gate) were
caught. The extracted comparator made each chain run about 1.6 times as costly as the schematic
(chain_cpu_budget in signoff/pending).

## Records outside CI

Each file in doc/records/ names the make target that wrote it (signoff sim). Every record was made
before the comparator was drawn, with all blocks from their schematics, and none has been run again
on the extracted core; the targets now simulate it. The chain bench's abstol went from 1e-12 to
1e-13 after these runs (doc/notes/chain-isolbox-timestep.md).

| Record | Result |
|---|---|
| phases_5mv.txt: 5 mV, typical, 16 CLK phases | 0 errors at 5 phases, 2 or 4 at 10, one run stopped at 98.2 us (it reaches its end with abstol 1e-13, 2 errors) |
| strong_100mv.txt: 100 mV, slow_cold and fast_hot, 4 CLK phases | 2, 2, 0 and 0 errors at each corner |
| stimuli_5mv.txt: 5 mV, typical, TOFF and CLK rate | TOFF 0 V 2 errors, 0.3 V 4, 0.6 V no DATA edge; CLK 3% fast 0; CLK 3% slow stopped (2 errors with abstol 1e-13) |
| crossings.txt: each block's shortest bench at slow_cold, slow_cold at 1.32 V, fast_hot at 1.08 V, sf, fs and both extremes with the opposite passives | every block ran and every row was met; comparator offset of the nominal die 0.52 to 0.67 mV, shortest phase gap 2.40 ns |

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
| `make phases` | the chain at 5 mV, typical, at 16 CLK phases, recorded in doc/records/phases_5mv.txt (outside CI) |
| `make strong` | the chain at 100 mV, slow_cold and fast_hot, at 4 CLK phases, recorded in doc/records/strong_100mv.txt (outside CI) |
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
| model/ | the threshold replay of chain runs (the chain model is not built yet) |
| signoff/ | the specification table, the configuration and the pending list |
| tests/ | pytest tests, planted faults (tests/faults/) and project-written inputs (tests/cases/) |
| doc/records/ | results of the make targets that run outside CI, each file naming its command |
| doc/ | datasheet, design review, notes on design failures |

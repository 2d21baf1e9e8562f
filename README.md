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
none from the chain model, which is not built yet. The blanking logic runs as XSPICE gates from its
synthesised netlist, with kit buffers at transistor level driving DATA and the comparator's
RESETB (doc/notes/chain-logic-convergence.md). Unless a row says otherwise, the figures come from
the `signoff run` of `.ci/run` on a clean clone of commit 8efc4bc with an empty HOME.

| Figure | typical | slow_cold | fast_hot | Limit | Bench | Seconds a run |
|---|---|---|---|---|---|---|
| bit errors at 5 mV, every edge judged | 0 | | | 0 (typical) | chain | 876 |
| bit errors at 10 mV, every edge judged | 4 | 4 | 0 | 0 | chain | 846 to 867 |
| bit errors at 100 mV, every edge judged | | 2 | 2 | 0 (project row) | chain | 923, 986 |
| bit errors at 3 mV (stretch) | 10 | | | 0 (typical) | chain | 834 |
| DATA delay at 10 mV, rising / falling | 80.8 / 77.8 us | 93.1 / 108.3 us | 80.7 / 77.8 us | | chain | |
| DATA delay at 5 mV, rising / falling | 105.4 / 77.8 us | | | | chain | |
| first DATA edge after EN at 10 mV (the first chip) | 1.735 ms | 1.735 ms | 1.735 ms | at least 1.5 ms | chain | |
| supply current at 10 mV | 4.81 uA | 2.98 uA | 7.19 uA | at most 40 uA (typical) | chain | |
| first DATA edge, EN tied to the rising supply | 1.632 ms | 1.632 ms | 1.632 ms | at least 1.5 ms (project row) | power_up | 336 to 380 |
| comparator offset, 30 mismatch samples, mean plus three sigma | 0.708 mV | 0.598 mV | 0.791 mV | within 4 mV | comparator_offset | 26 to 51 (36 median) |
| shortest gap between non-overlapping phases | 2.80 ns | 4.03 ns | 2.27 ns | at least 2 ns (project row) | comparator_timing | 10 to 13 |
| auto-zero time constant of the first inverter | 0.151 us | 0.194 us | 0.107 us | at most 2.5 us (project row) | comparator_timing | |
| first switch's injection after its dummy, at the input | -78 uV | +1 uV | -165 uV | within 300 uV (project row) | comparator_timing | |
| droop over phase 2, at the input | -6 uV | -7 uV | +51 uV | within 100 uV (project row) | comparator_timing | |
| reference settling to 5% after EN | 2.93 us | 3.40 us | 2.57 us | at most 100 us | reference_startup | about 13 |
| amplifier loop phase margin | 80.4 deg | 81.8 deg | 78.4 deg | at least 55 deg | amplifier_loop | about 4 |
| closed-loop gain at 125 kHz | 9.95 | 9.64 | 9.77 | 9 to 11 (project row) | amplifier_loop | |
| averager time constant, from the detector | 243 us | 285 us | 195 us | 175 to 325 us (project row) | averager_step | 2 to 3 |
| detector step at 5 mV / 10 mV | 9.22 / 34.1 mV | 11.74 / 41.4 mV | 7.61 / 29.0 mV | | detector_step | 25 to 38 |
| detector carrier ripple at 5 mV | 0.29 mV | 0.20 mV | 0.44 mV | | detector_step | |

The seconds are ngspice's "Total analysis time" of each run in that `.ci/run`, on a machine that
ran eight of them at once. The short benches that print none carry the seconds of single `signoff
sim` runs. detector_step has no row, so `signoff run` does not run it; its figures come from
`signoff sim` of the same tree, as do the comparator's crossings below.

errors_10mv at typical and slow_cold and errors_100mv are missed with every DATA edge judged.
The averaged threshold rests at idle over the first chip of a packet and moves with the pattern's
run lengths, so single edges land more than one CLK period from their place. A replay of the
chain's own vsig (model/threshold_replay.py) shows that no threshold averaged from the signal can
place the first rise of a packet within the window at most CLK phases (doc/notes/chain-edge-spread.md,
design review D12). A chain run costs 14 to 16 CPU-minutes against its budget of 6. Each of these
stands in signoff/pending with its attempts.

`.ci/run` of commit 8efc4bc on a clean clone with an empty HOME, on an 8-core machine, passed
(exit 0) in 26.7 minutes of wall time and 179.4 CPU-minutes of user time. Both configurations
ended in SIGNOFF OPEN, with every failing item in signoff/pending. The planted start-up fault was
caught. The run of commit bcd2a5f, before the post scripts shared their code, printed the same
figures in 26.9 minutes and 172.2 CPU-minutes.

## Records outside CI

Each file in doc/records/ names the make target that wrote it (schematic, signoff sim). The chain
bench's abstol went from 1e-12 to 1e-13 after these runs (doc/notes/chain-isolbox-timestep.md).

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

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
of `.ci/run` on a clean clone of commit CI_COMMIT with an empty HOME. The From column says whether a
figure comes from the extracted comparator (with every other block from its schematic) or from the
schematics alone.

CI_TABLE

The seconds are ngspice's "Total analysis time" of each run in that `.ci/run`, on a machine that
ran eight of them at once. detector_step has no row, so `signoff run` does not run it; its figures
come from `signoff sim` of commit d62f58c.

CI_SUMMARY

## Records outside CI

Each file in doc/records/ names the make target that wrote it (signoff sim).

| Record | Result |
|---|---|
RECORDS_TABLE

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

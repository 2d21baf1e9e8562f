import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import decode  # noqa: E402
import threshold_replay as replay  # noqa: E402

START = 1.7e-3
CHIPS = [1, 0] * 4 + [1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1]
TAU = 51e-6
STEP = 20e-3
REST = 0.4
STEP_S = 0.5e-6


def signal(stop=START + 3.4e-3):
    """A square-law ring-up and ring-down of the sent chips, 20 mV high, time constant 51 us."""
    time, envelope, vsig, amplitude = [], [], [], 0.0
    for index in range(int(stop / STEP_S) + 1):
        when = index * STEP_S
        chip = int((when - START) // decode.CHIP_S)
        on = 0 <= chip < len(CHIPS) and CHIPS[chip] == 1
        amplitude += (float(on) - amplitude) * (1 - math.exp(-STEP_S / TAU))
        time.append(when)
        envelope.append(float(on))
        vsig.append(REST + STEP * amplitude ** 2)
    return time, envelope, vsig


def write(folder, time, envelope, vsig, vthr):
    clock = [1.2 if (when * 32768) % 1 < 0.5 else 0.0 for when in time]
    lines = [" time v(en) v(envelope) v(data) i(vsupply) v(clk)"]
    lines += [f"{when:.9e} 1.2 {level:.3f} 0 0 {high:.3f}" for when, level, high in zip(time, envelope, clock)]
    (folder / "data.txt").write_text("\n".join(lines) + "\n")
    lines = [" time v(xdut.va) v(xdut.vsig) v(xdut.vthr) v(xdut.cmp) v(xdut.bgood)"]
    lines += [f"{when:.9e} 0 {low:.9e} {high:.9e} 0 0" for when, low, high in zip(time, vsig, vthr)]
    (folder / "nodes.txt").write_text("\n".join(lines) + "\n")


def sweep(time, vsig, threshold):
    start = START
    boundaries = decode.chip_boundaries(CHIPS, start)
    grid, sampled = replay.uniform(time, vsig, start - 200e-6, time[-1])
    _, level = replay.uniform(time, threshold, start - 200e-6, time[-1])
    return replay.sweep(grid, sampled, level, boundaries, start)


def test_fixed_threshold_at_half_passes_every_phase():
    time, _, vsig = signal()
    assert sweep(time, vsig, [REST + STEP / 2] * len(time)) == [0] * replay.PHASES


def test_threshold_at_rest_over_the_first_chip_fails():
    time, _, vsig = signal()
    threshold = [REST if START <= when < START + decode.CHIP_S else REST + STEP / 2 for when in time]
    counts = sweep(time, vsig, threshold)
    assert all(count > 0 for count in counts)


def test_threshold_above_the_signal_loses_every_edge():
    time, _, vsig = signal()
    counts = sweep(time, vsig, [REST + 2 * STEP] * len(time))
    assert all(count >= len(decode.chip_boundaries(CHIPS, START)) for count in counts)


def test_average_follows_its_time_constant():
    grid = [index * 1e-6 for index in range(2001)]
    step = [0.0 if when < 1e-3 else 1.0 for when in grid]
    average = replay.averaged(grid, step, 250e-6, 0.0)
    assert average[grid.index(1e-3) + 250] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert average[grid.index(1e-3) + 125] < 0.5


def test_main_reads_a_run_folder(tmp_path, capsys):
    time, envelope, vsig = signal()
    write(tmp_path, time, envelope, vsig, [REST + STEP / 2] * len(time))
    replay.main([tmp_path])
    assert "run's own vthr" in capsys.readouterr().out


def test_garbled_nodes_fail(tmp_path):
    time, envelope, vsig = signal()
    write(tmp_path, time, envelope, vsig, vsig)
    text = (tmp_path / "nodes.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "nodes.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(decode.DecodeError):
        replay.main([tmp_path])


def test_weighted_threshold_known_answer():
    assert replay.weighted(0.4, [0.4, 0.5, 0.6], 0.45) == pytest.approx([0.4, 0.445, 0.49])
    assert replay.weighted(0.4, [0.6], 0.0) == pytest.approx([0.4])


def test_judged_phase_of_a_clean_threshold():
    time, _, vsig = signal()
    boundaries = decode.chip_boundaries(CHIPS, START)
    grid, sampled = replay.uniform(time, vsig, START - 200e-6, time[-1])
    count, narrowest = replay.judged_phase(grid, sampled, [REST + STEP / 2] * len(grid), boundaries, START, 0, 0.0)
    assert count == 0
    # a single chip crosses half the step 62.6 us into its ring-up and 17.7 us into its ring-down
    width = decode.CHIP_S - TAU * math.log(1 / (1 - 0.5 ** 0.5)) + TAU * math.log(1 / 0.5 ** 0.5)
    assert abs(narrowest - width) < 1 / replay.CLK_HZ


def test_grid_fails_every_phase_with_a_huge_offset():
    time, _, vsig = signal()
    boundaries = decode.chip_boundaries(CHIPS, START)
    grid, sampled = replay.uniform(time, vsig, START - 200e-6, time[-1])
    table = replay.grid_table(grid, sampled, boundaries, START, 2 * STEP, [0.0], replay.BENCH_PHASE)
    assert set(table) == {(share, tau) for share in replay.SHARES for tau in replay.AVERAGES_US}
    assert set(table.values()) == {(replay.PHASES, False)}


def test_grid_takes_the_worst_rest_error():
    time, _, vsig = signal()
    boundaries = decode.chip_boundaries(CHIPS, START)
    grid, sampled = replay.uniform(time, vsig, START - 200e-6, time[-1])
    small = replay.grid_table(grid, sampled, boundaries, START, 0.5e-3, [0.0], replay.BENCH_PHASE)
    both = replay.grid_table(grid, sampled, boundaries, START, 0.5e-3, [-STEP, 0.0], replay.BENCH_PHASE)
    assert all(both[cell][0] >= small[cell][0] for cell in small)
    assert all(both[cell][0] == replay.PHASES for cell in both if cell[0] <= 0.5)

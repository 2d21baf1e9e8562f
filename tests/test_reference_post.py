import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import reference_post  # noqa: E402

VDD = 1.2
ENABLE = 10.05e-6
FINAL = 250e-9


def pwl(points):
    def value(when):
        for (earlier, before), (later, after) in zip(points, points[1:]):
            if earlier <= when <= later:
                return before + (after - before) * (when - earlier) / (later - earlier)
        return points[-1][1]
    return value, [when for when, _ in points]


def run(current, bias_good=None, stop=300e-6, step=0.1e-6):
    """Columns as the reference_startup bench writes them: EN rises at 10 us in 100 ns."""
    en, en_corners = pwl([(0, 0), (10e-6, 0), (10.1e-6, VDD), (stop, VDD)])
    bias_good = bias_good or pwl([(0, 0), (12e-6, 0), (12.1e-6, VDD), (stop, VDD)])
    corners = set(en_corners) | set(bias_good[1]) | (set(current[1]) if isinstance(current, tuple) else set())
    value = current[0] if isinstance(current, tuple) else current
    time = sorted({index * step for index in range(int(round(stop / step)) + 1)} | {when for when in corners if when <= stop})
    return time, [en(when) for when in time], [value(when) for when in time], [bias_good[0](when) for when in time]


def write(folder, columns, header=" time v(en) i(vmeter) v(bgood)"):
    lines = [header] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")
    return folder


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "reference_post.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}


def test_exponential_start_known_answer(tmp_path):
    # a single pole of 10 us enters the 5% band after ln(20) time constants
    def current(when):
        return 0.0 if when < ENABLE else FINAL * (1 - math.exp(-(when - ENABLE) / 10e-6))
    result = figures(run_post(write(tmp_path, run(current))))
    assert result["settle_us"] == pytest.approx(10 * math.log(20), abs=0.05)
    assert result["bgood_us"] == pytest.approx(12.05 - 10.05, abs=0.01)


def test_overshoot_then_undershoot_picks_the_later_crossing():
    # leaves the upper edge (262.5 nA) at 28.57 us, the lower (237.5 nA) last at 53.33 us
    current = pwl([(0, 0), (10e-6, 0), (20e-6, 300e-9), (40e-6, 212.5e-9), (60e-6, FINAL), (300e-6, FINAL)])
    time, en, values, _ = run(current)
    assert reference_post.settle_us(time, en, values) == pytest.approx(40 + 20 * 25 / 37.5 - 10.05, abs=1e-3)


def test_undershoot_then_overshoot_picks_the_later_crossing():
    current = pwl([(0, 0), (10e-6, 0), (20e-6, 212.5e-9), (40e-6, 300e-9), (60e-6, FINAL), (300e-6, FINAL)])
    time, en, values, _ = run(current)
    assert reference_post.settle_us(time, en, values) == pytest.approx(40 + 20 * 37.5 / 50 - 10.05, abs=1e-3)


def test_inside_the_band_from_enable_is_settled_at_enable():
    current = pwl([(0, 0), (9e-6, 0), (10e-6, 245e-9), (300e-6, FINAL)])
    time, en, values, _ = run(current)
    assert reference_post.settle_us(time, en, values) == 0


def test_outside_the_band_at_the_end_is_not_settled():
    current = pwl([(0, 0), (10e-6, 0), (20e-6, 200e-9), (290e-6, 200e-9), (300e-6, 300e-9)])
    time, en, values, _ = run(current)
    assert reference_post.settle_us(time, en, values) == pytest.approx(300 - 10.05, abs=1e-6)


def test_core_that_never_starts_reads_the_whole_run(tmp_path):
    # 20 nA of leakage, below the 50 nA floor, and a bias-good flag that never rises
    current = pwl([(0, 0), (10e-6, 0), (20e-6, 20e-9), (300e-6, 20e-9)])
    stuck = pwl([(0, 0), (300e-6, 0)])
    result = figures(run_post(write(tmp_path, run(current, stuck))))
    assert result == {"settle_us": pytest.approx(289.95, abs=1e-3), "bgood_us": pytest.approx(289.95, abs=1e-3)}


def test_run_too_short_for_the_final_current_fails(tmp_path):
    current = pwl([(0, 0), (10e-6, 0), (20e-6, FINAL), (295e-6, FINAL)])
    done = run_post(write(tmp_path, run(current, stop=295e-6)))
    assert done.returncode != 0
    assert "= " not in done.stdout


def test_missing_file_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "= " not in done.stdout


@pytest.mark.parametrize("text", [
    "",
    "not a waveform\n",
    " time v(en) i(vmeter) v(bgood)\n0 0 0 0\n1e-6 0 garbled 0\n",
    " time v(en) i(vmeter) v(bgood)\n0 0 0 0\n1e-6 0 0\n",
    " time v(en) v(bgood)\n0 0 0\n1e-6 0 0\n",
])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "startup.txt").write_text(text)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "= " not in done.stdout


def test_real_header_from_ngspice(tmp_path):
    # wrdata pads its vector names with spaces; the current column keeps its i() name
    current = pwl([(0, 0), (10e-6, 0), (30e-6, FINAL), (300e-6, FINAL)])
    result = figures(run_post(write(tmp_path, run(current), " time              v(en)             i(vmeter)         v(bgood)         ")))
    assert result["settle_us"] == pytest.approx(30 - 20 * 0.05 - 10.05, abs=1e-3)

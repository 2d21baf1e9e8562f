import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import offset_post  # noqa: E402


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "offset_post.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def log(tmp_path, *lines):
    (tmp_path / "run.log").write_text("\n".join(("Circuit: offset", "xcmp.offset_plate  1.2625e-08") + lines) + "\n")
    return tmp_path


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}


def test_known_answer_from_an_ngspice_log(tmp_path):
    # nominal typical run of the bench; pos is the worst
    (tmp_path / "run.log").write_text((ROOT / "tests" / "cases" / "offset_brackets.log").read_text())
    assert figures(run_post(tmp_path)) == {"offset_mv": 0.93, "bracket_uv": 20.0}


def test_log_without_brackets_fails(tmp_path):
    # a log of the earlier bench, whose searches printed no bracket
    (tmp_path / "run.log").write_text((ROOT / "tests" / "cases" / "offset_run.log").read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "bracket" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("lines, worst, widest", [
    (("offset_pos_mv = 8.0e-01", "offset_neg_mv = -3.0e-01", "bracket_pos_uv = 19.5", "bracket_neg_uv = 10"), 0.8, 19.5),
    (("offset_pos_mv = 3.0e-01", "offset_neg_mv = -8.0e-01", "bracket_pos_uv = 10", "bracket_neg_uv = 19.5"), -0.8, 19.5),
    (("offset_neg_mv = -8.0e-01", "offset_pos_mv = 3.0e-01", "bracket_neg_uv = 5", "bracket_pos_uv = 15"), -0.8, 15),
    (("offset_neg_mv = 3.0e-01", "offset_pos_mv = -8.0e-01", "bracket_pos_uv = 15", "bracket_neg_uv = 5"), -0.8, 15),
    (("offset_pos_mv = 1.5", "offset_neg_mv = 0.2", "offset_after_high_mv = 2.25",
      "bracket_pos_uv = 20", "bracket_neg_uv = 20", "bracket_after_high_uv = 20"), 2.25, 20),
    (("offset_pos_mv = -1.5", "offset_neg_mv = 1.25", "offset_after_low_mv = 0.5",
      "bracket_after_low_uv = 12.5", "bracket_pos_uv = 20", "bracket_neg_uv = 20"), -1.5, 20),
])
def test_largest_magnitude_keeps_its_sign(tmp_path, lines, worst, widest):
    found = figures(run_post(log(tmp_path, *lines)))
    assert found["offset_mv"] == pytest.approx(worst, rel=1e-6)
    assert found["bracket_uv"] == pytest.approx(widest, rel=1e-6)


def test_other_lines_are_ignored():
    offsets, brackets = offset_post.read_searches(
        ["offset_mv = 9", "bracket_uv = 40", "offset_pos_mv = 0.5", "offset_neg_mv = -0.25", "bracket_pos_uv = 20",
         "  offset_pos_mv   =  5.0e-01 ", "bracket_neg_uv = 2.0e+01", "print offset_neg_mv", "xcmp.offset_plate 1"])
    assert offsets == {"pos": 0.5, "neg": -0.25}
    assert brackets == {"pos": 20.0, "neg": 20.0}


@pytest.mark.parametrize("lines", [
    (),
    ("offset_pos_mv = 0.5", "bracket_pos_uv = 20"),
    ("offset_neg_mv = 0.5", "bracket_neg_uv = 20"),
    ("offset_pos_mv = 0.5", "offset_neg_mv = 0.5x", "bracket_pos_uv = 20", "bracket_neg_uv = 20"),
    ("offset_pos_mv = 0.5", "offset_neg_mv = -nan", "bracket_pos_uv = 20", "bracket_neg_uv = 20"),
    ("offset_pos_mv = inf", "offset_neg_mv = 0.5", "bracket_pos_uv = 20", "bracket_neg_uv = 20"),
    ("offset_pos_mv = 0.5", "offset_neg_mv = ", "bracket_pos_uv = 20", "bracket_neg_uv = 20"),
    ("offset_pos_mv = 0.5", "offset_neg_mv = 0.25", "offset_pos_mv = 0.75", "bracket_pos_uv = 20", "bracket_neg_uv = 20"),
    # a bracket missing, wider than the resolution, negative, garbled, given twice or in mV
    ("offset_pos_mv = 0.5", "offset_neg_mv = 0.25", "bracket_pos_uv = 20"),
    ("offset_pos_mv = 0.5", "offset_neg_mv = 0.25", "bracket_pos_uv = 20", "bracket_neg_uv = 156.25"),
    ("offset_pos_mv = 0.5", "offset_neg_mv = 0.25", "bracket_pos_uv = 40", "bracket_neg_uv = 20"),
    ("offset_pos_mv = 0.5", "offset_neg_mv = 0.25", "bracket_pos_uv = -20", "bracket_neg_uv = 20"),
    ("offset_pos_mv = 0.5", "offset_neg_mv = 0.25", "bracket_pos_uv = 2o", "bracket_neg_uv = 20"),
    ("offset_pos_mv = 0.5", "offset_neg_mv = 0.25", "bracket_pos_uv = 20", "bracket_neg_uv = 20",
     "bracket_pos_uv = 10"),
    ("offset_pos_mv = 0.5", "offset_neg_mv = 0.25", "bracket_pos_mv = 0.02", "bracket_neg_uv = 20"),
    ("offset_pos_mv = 0.5", "offset_neg_mv = 0.25", "bracket_pos_uv = 20", "bracket_neg_uv = 20",
     "bracket_after_low_uv = 20"),
])
def test_bad_logs_fail(tmp_path, lines):
    done = run_post(log(tmp_path, *lines))
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_log_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""

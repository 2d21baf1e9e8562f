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


def test_known_answer_from_an_ngspice_log(tmp_path):
    # three figures as ngspice prints them; the marginal case is the worst and negative
    (tmp_path / "run.log").write_text((ROOT / "tests" / "cases" / "offset_run.log").read_text())
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "offset_mv = -0.742188\n"


@pytest.mark.parametrize("lines, worst", [
    (("offset_pos_mv = 8.0e-01", "offset_neg_mv = -3.0e-01"), 0.8),
    (("offset_pos_mv = 3.0e-01", "offset_neg_mv = -8.0e-01"), -0.8),
    (("offset_neg_mv = -8.0e-01", "offset_pos_mv = 3.0e-01"), -0.8),
    (("offset_neg_mv = 3.0e-01", "offset_pos_mv = -8.0e-01"), -0.8),
    (("offset_pos_mv = 1.5", "offset_neg_mv = 0.2", "offset_after_marginal_mv = 2.25"), 2.25),
    (("offset_pos_mv = -1.5", "offset_neg_mv = 1.25", "offset_after_marginal_mv = 0.5"), -1.5),
])
def test_largest_magnitude_keeps_its_sign(tmp_path, lines, worst):
    done = run_post(log(tmp_path, *lines))
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("offset_mv = ")
    assert float(done.stdout.split(" = ")[1]) == pytest.approx(worst, rel=1e-6)


def test_other_lines_are_ignored():
    offsets = offset_post.read_offsets(["offset_mv = 9", "offset_pos_mv = 0.5", "offset_neg_mv = -0.25",
                                        "  offset_pos_mv   =  5.0e-01 ", "print offset_neg_mv", "xcmp.offset_plate 1"])
    assert offsets == {"pos": 0.5, "neg": -0.25}


@pytest.mark.parametrize("lines", [
    (),
    ("offset_pos_mv = 0.5",),
    ("offset_neg_mv = 0.5",),
    ("offset_pos_mv = 0.5", "offset_neg_mv = 0.5x"),
    ("offset_pos_mv = 0.5", "offset_neg_mv = -nan"),
    ("offset_pos_mv = inf", "offset_neg_mv = 0.5"),
    ("offset_pos_mv = 0.5", "offset_neg_mv = "),
    ("offset_pos_mv = 0.5", "offset_neg_mv = 0.25", "offset_pos_mv = 0.75"),
])
def test_bad_logs_fail(tmp_path, lines):
    done = run_post(log(tmp_path, *lines))
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_log_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""

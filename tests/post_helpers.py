import bisect
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class Pwl:
    def __init__(self, points):
        self.times = [when for when, _ in points]
        self.levels = [level for _, level in points]

    def __call__(self, when):
        if when <= self.times[0]:
            return self.levels[0]
        if when >= self.times[-1]:
            return self.levels[-1]
        index = bisect.bisect_right(self.times, when) - 1
        share = (when - self.times[index]) / (self.times[index + 1] - self.times[index])
        return self.levels[index] + share * (self.levels[index + 1] - self.levels[index])


def write_columns(path, header, rows):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    lines = [header] + [" ".join(f"{value: .10e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_post(script, folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}

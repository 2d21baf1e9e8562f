import bisect
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import timing_post  # noqa: E402

VDD = 1.2
PERIOD = 30.5176e-6
STOP = 142e-6
CLOCK_EDGE = 20e-9
SWITCH_EDGE = 0.5e-9
TRIP = 0.2874
THRESHOLD = 0.4
INPUTS = (30e-3, -30e-3, 0.6e-3, 0.6e-3, 5.6e-3)
NS = 1e-9

# edge centres of the phase signals after the CLK crossing, in ns, with the level they go to
FALL_EDGES = {"clk_buf": (0.8, 0), "fb1": (2.0, 0), "fb1_b": (2.3, VDD), "fb23": (5.0, 0), "sample": (9.0, 0),
              "sample_b": (9.3, VDD), "ph2": (14.0, VDD), "ph2_b": (14.5, 0)}
RISE_EDGES = {"clk_buf": (1.0, VDD), "ph2": (4.0, 0), "ph2_b": (4.3, VDD), "fb1": (11.0, VDD),
              "fb1_b": (11.3, 0), "fb23": (11.5, VDD), "sample": (12.0, VDD), "sample_b": (12.4, 0)}
PHASE_1_LEVELS = {"clk_buf": VDD, "fb1": VDD, "fb1_b": 0, "fb23": VDD, "sample": VDD, "sample_b": 0,
                  "ph2": 0, "ph2_b": VDD}

# a switch edge of 0.5 ns passes 10% and 90% 0.2 ns either side of its centre
TIMING = {"sample_ns": 2.0, "gap_fb23_ns": 5.0 - 2.2, "gap_sample_ns": 9.0 - 5.2, "gap_ph2_ns": 14.0 - 9.2,
          "gap_ph2_b_ns": 14.5 - 9.5, "gap_fb1_on_ns": 11.0 - 4.2, "gap_sample_on_ns": 12.0 - 4.2,
          "gap_sample_b_on_ns": 12.4 - 4.5, "gap_ns": 2.8, "hold_ns": 3.0, "flop_clock_ns": 1.0}

DRIFTS = {"pbias1": 1.0, "nbias1": -0.5, "pbias": 2.0, "nbias": -3.0}

FALLS = [PERIOD / 2 + index * PERIOD + CLOCK_EDGE / 2 for index in range(5)]
RISES = [(index + 1) * PERIOD + CLOCK_EDGE / 2 for index in range(4)]


def ramp(when, start, end):
    """0 before start, 1 after end, linear between."""
    return min(1.0, max(0.0, (when - start) / (end - start)))


class Line:
    """Linear edges between levels, each centred on its time."""

    def __init__(self, level, length=SWITCH_EDGE):
        self.level, self.length, self.edges = level, length, []

    def to(self, centre, level):
        self.edges = sorted(self.edges + [(centre, level)])

    def __call__(self, when):
        index = bisect.bisect_right(self.edges, (when + self.length / 2, math.inf)) - 1
        if index < 0:
            return self.level
        before = self.edges[index - 1][1] if index else self.level
        centre, level = self.edges[index]
        return before + (level - before) * ramp(when, centre - self.length / 2, centre + self.length / 2)

    def corners(self):
        return [centre + side * self.length / 2 for centre, _ in self.edges for side in (-1, 1)]


class Bench:
    """The five decisions of comparator_timing, with every part of the offset chosen."""

    def __init__(self, **choices):
        self.taus = (0.14e-6, 0.21e-6)
        self.bumps = (-2e-3, 1e-3)
        self.bump_tau = 1e-6
        self.gain = 0.88
        self.toff = 516e-6
        self.switches = -20e-6
        self.first_switch = 150e-6
        self.droop_rate = 3.5
        self.slave_rate = 100.0
        self.fall_edges = dict(FALL_EDGES)
        self.rise_edges = dict(RISE_EDGES)
        self.stop = STOP
        for name, value in choices.items():
            if not hasattr(self, name):
                raise AttributeError(name)
            setattr(self, name, value)

    def clock(self):
        line = Line(VDD, CLOCK_EDGE)
        for fall in FALLS:
            line.to(fall, 0)
        for rise in RISES:
            line.to(rise, VDD)
        return line

    def phases(self):
        lines = {name: Line(level) for name, level in PHASE_1_LEVELS.items()}
        for fall in FALLS:
            for name, (delay, level) in self.fall_edges.items():
                lines[name].to(fall + delay * NS, level)
        for rise in RISES:
            for name, (delay, level) in self.rise_edges.items():
                lines[name].to(rise + delay * NS, level)
        return lines

    def errors(self):
        """Offset referred to the input, for each decision."""
        return (0, 0, self.toff + self.switches, self.switches, self.toff + self.switches)

    def phase_2_start(self, decision):
        return FALLS[decision] + self.fall_edges["ph2"][0] * NS

    def phase_2(self, decision, when):
        early = self.phase_2_start(decision) + 1e-6
        rate = self.droop_rate if decision >= 2 else 0
        return TRIP + self.gain * (self.errors()[decision] - INPUTS[decision] + rate * (when - early))

    def phase_1(self, when):
        earlier = [index for index, rise in enumerate(RISES) if rise <= when]
        if not earlier:
            return TRIP
        decision = earlier[-1]
        since = when - RISES[decision]
        start = self.phase_2(decision, RISES[decision]) - TRIP
        tau = self.taus[decision] if decision < 2 else 0.2e-6

        # charge sharing first throws in1 past the end value, then the loop settles it
        value = TRIP + start * math.exp(-since / tau) - 3 * start * (math.exp(-since / 5e-9) - math.exp(-since / 1e-9))
        moved = since - 2e-6
        if decision < 2 and moved > 0:
            value += self.bumps[decision] * (math.exp(-moved / self.bump_tau) - math.exp(-moved / 50e-9))
        return value

    def in1(self, when):
        for decision, fall in enumerate(FALLS):
            sample = fall + self.fall_edges["fb1"][0] * NS
            phase_2 = self.phase_2_start(decision)
            end = RISES[decision] if decision < len(RISES) else math.inf
            if not sample <= when < end:
                continue
            held = self.phase_1(sample)
            held += self.gain * self.first_switch * ramp(when, sample, sample + 0.6 * NS)
            held += 40e-6 * ramp(when, fall + 9.0 * NS, fall + 9.5 * NS)
            share = ramp(when, phase_2 - 0.5 * NS, phase_2 + 0.5 * NS)
            return held + share * (self.phase_2(decision, max(when, phase_2 + 0.5 * NS)) - held)
        return self.phase_1(when)

    def vsig(self, when):
        source = self.sig_source(when)
        for rise in RISES:
            if when > rise:
                source += 1.5e-3 * (math.exp(-(when - rise) / 1e-6) - math.exp(-(when - rise) / 10e-9))
        return source

    def sig_source(self, when):
        level = THRESHOLD + INPUTS[0]
        for rise, after in zip(RISES, INPUTS[1:]):
            level += (THRESHOLD + after - level) * ramp(when, rise + 2e-6, rise + 2.1e-6)
        return level

    def times(self):
        points = {index * 100e-9 for index in range(int(self.stop / 100e-9) + 1)}
        for rise in RISES:
            points |= {rise + index * 0.5e-9 for index in range(100)}
            points |= {rise + index * 10e-9 for index in range(800)}
        for fall in FALLS:
            points |= {fall + index * 0.1e-9 for index in range(-250, 200)}
        for line in list(self.phases().values()) + [self.clock()]:
            points |= set(line.corners())
        return sorted(when for when in points if 0 <= when <= self.stop)

    def write(self, folder, drop=None):
        time = self.times()
        clock, phases = self.clock(), self.phases()
        phase_columns = {"v(clk)": clock, **{f"v(xcmp.{name})": line for name, line in phases.items()}}
        level_columns = {"v(sig_source)": self.sig_source, "v(vsig)": self.vsig, "v(vthr)": lambda when: THRESHOLD,
                         "v(xcmp.in1)": self.in1,
                         **{f"v(xcmp.{name})": (lambda when, slope=slope: 0.5 + slope * when)
                            for name, slope in DRIFTS.items()},
                         "flop_slave": lambda when: -1e-3 + self.slave_rate * when}
        for name, columns in (("phases.txt", phase_columns), ("levels.txt", level_columns)):
            names = [column for column in columns if column != drop]
            lines = [" time " + " ".join(names)]
            lines += [" ".join(f"{value:.12e}" for value in [when] + [columns[column](when) for column in names])
                      for when in time]
            (folder / name).write_text("\n".join(lines) + "\n")
        return folder

    def expected(self):
        measured_early = self.phase_2_start(2) + 1e-6
        measured_late = RISES[2] - 50e-9
        droop = self.droop_rate * (measured_late - measured_early)
        settles = [2e-6 + self.bump_tau * math.log(abs(bump) / 10e-6) for bump in self.bumps]
        return {"tau_after_high_us": self.taus[0] * 1e6, "tau_after_low_us": self.taus[1] * 1e6,
                "tau_us": max(self.taus) * 1e6, "settle_us": max(settles) * 1e6, "gain": self.gain,
                "toff_uv": self.toff * 1e6, "first_switch_uv": self.first_switch * 1e6,
                "switches_uv": self.switches * 1e6, "droop_uv": droop * 1e6,
                "parts_uv": (self.toff + self.switches + droop) * 1e6,
                **{f"{name}_drift_uv": slope * (measured_late - measured_early) * 1e6 for name, slope in DRIFTS.items()},
                "slave_droop_mv": self.slave_rate * (RISES[1] - FALLS[1] - 100e-9) * 1e3}


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "timing_post.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def figures(done):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines() if not line.startswith("error:"))}


def errors(done):
    return [line for line in done.stdout.splitlines() if line.startswith("error:")]


def test_known_answers(tmp_path):
    bench = Bench()
    done = run_post(bench.write(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    result = figures(done)
    expected = {**TIMING, **bench.expected()}
    assert set(result) == set(expected)
    for name, value in TIMING.items():
        assert result[name] == pytest.approx(value, abs=1e-3), name
    for name in ("tau_after_high_us", "tau_after_low_us", "tau_us"):
        assert result[name] == pytest.approx(expected[name], rel=0.01), name
    assert result["settle_us"] == pytest.approx(expected["settle_us"], abs=0.01)
    assert result["gain"] == pytest.approx(bench.gain, rel=1e-4)
    for name in ("toff_uv", "first_switch_uv", "switches_uv", "droop_uv", "parts_uv", "pbias1_drift_uv",
                 "nbias1_drift_uv", "pbias_drift_uv", "nbias_drift_uv"):
        assert result[name] == pytest.approx(expected[name], abs=0.5), name
    assert result["slave_droop_mv"] == pytest.approx(expected["slave_droop_mv"], rel=1e-3)


@pytest.mark.parametrize("fall_edges, rise_edges, shortest", [
    ({}, {}, 2.8),
    ({"fb23": (6.5, 0)}, {}, 9.0 - 6.7),
    ({"sample": (6.0, 0), "sample_b": (6.3, VDD)}, {}, 6.0 - 5.2),
    ({}, {"fb1": (6.0, VDD)}, 6.0 - 4.2),
    ({}, {"sample_b": (5.5, 0)}, 5.5 - 4.5),
])
def test_gap_is_the_shortest_on_either_edge(tmp_path, fall_edges, rise_edges, shortest):
    bench = Bench(fall_edges={**FALL_EDGES, **fall_edges}, rise_edges={**RISE_EDGES, **rise_edges})
    done = run_post(bench.write(tmp_path))
    assert done.returncode == 0, done.stdout
    assert figures(done)["gap_ns"] == pytest.approx(shortest, abs=1e-3)


@pytest.mark.parametrize("taus, bumps", [
    ((0.14e-6, 0.21e-6), (-2e-3, 1e-3)),
    ((0.21e-6, 0.14e-6), (-1e-3, 2e-3)),
    ((0.5e-6, 0.1e-6), (3e-3, -3e-3)),
])
def test_auto_zero_takes_the_slower_decision(tmp_path, taus, bumps):
    bench = Bench(taus=taus, bumps=bumps)
    result = figures(run_post(bench.write(tmp_path)))
    expected = bench.expected()
    assert result["tau_after_high_us"] == pytest.approx(taus[0] * 1e6, rel=0.01)
    assert result["tau_after_low_us"] == pytest.approx(taus[1] * 1e6, rel=0.01)
    assert result["tau_us"] == pytest.approx(max(taus) * 1e6, rel=0.01)
    assert result["settle_us"] == pytest.approx(expected["settle_us"], abs=0.01)


@pytest.mark.parametrize("choices", [
    {"first_switch": -250e-6, "switches": 30e-6, "toff": 0.0},
    {"droop_rate": -7.0, "toff": 1e-3},
])
def test_offset_parts_keep_their_signs(tmp_path, choices):
    bench = Bench(**choices)
    result = figures(run_post(bench.write(tmp_path)))
    expected = bench.expected()
    for name in ("toff_uv", "first_switch_uv", "switches_uv", "droop_uv", "parts_uv"):
        assert result[name] == pytest.approx(expected[name], abs=0.5), name


def test_tau_is_read_before_the_vsig_step(tmp_path):
    # in1 is still outside 10%/e of its step when the source moves VSIG, 2 us into phase 1
    done = run_post(Bench(taus=(0.14e-6, 0.8e-6)).write(tmp_path))
    assert done.returncode != 0
    assert [line.startswith("error: timing_post: tau_after_high_us") for line in errors(done)] == [True]
    assert "gap_ns" in figures(done) and "tau_us" not in figures(done)


def test_dummy_after_the_second_switch_fails(tmp_path):
    done = run_post(Bench(fall_edges={**FALL_EDGES, "fb1_b": (5.5, VDD)}).write(tmp_path))
    assert done.returncode != 0
    assert "dummy" in " ".join(errors(done))
    assert "first_switch_uv" not in figures(done)


def test_short_run_fails_the_parts(tmp_path):
    # the fifth decision's phase 2 starts at 137.3 us
    done = run_post(Bench(stop=130e-6).write(tmp_path))
    assert done.returncode != 0
    assert any(line.startswith("error: timing_post: gain,") for line in errors(done))
    assert "gap_ns" in figures(done) and "gain" not in figures(done)


def damage(path, how):
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "truncated":
        text = path.read_text()
        path.write_text(text[:len(text) // 2])
    else:
        lines = path.read_text().splitlines()
        words = lines[len(lines) // 2].split()
        words[4] = how
        lines[len(lines) // 2] = " ".join(words)
        path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("file, how", [
    ("phases.txt", "missing"),
    ("levels.txt", "missing"),
    ("phases.txt", "empty"),
    ("levels.txt", "truncated"),
    ("levels.txt", "nan"),
    ("phases.txt", "0.6x"),
])
def test_missing_or_garbled_files_fail(tmp_path, file, how):
    damage(Bench().write(tmp_path) / file, how)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert errors(done) and not figures(done)


@pytest.mark.parametrize("column", ["v(xcmp.in1)", "v(xcmp.fb23)", "v(sig_source)"])
def test_missing_column_fails(tmp_path, column):
    done = run_post(Bench().write(tmp_path, drop=column))
    assert done.returncode != 0
    assert column in " ".join(errors(done))


def test_settled_at_takes_the_last_crossing():
    time = [0, 1, 2, 3, 4, 5]
    distance = [5, 0.5, 3, 1.5, 0.5, 0]
    assert timing_post.settled_at(time, distance, 1, 0, 5) == pytest.approx(3.5)
    assert timing_post.settled_at(time, distance, 4, 0, 5) == pytest.approx(1 / 4.5)
    with pytest.raises(timing_post.DecodeError):
        timing_post.settled_at(time, distance, 1, 0, 3)

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import detector_post  # noqa: E402
import post_helpers  # noqa: E402
from post_helpers import Pwl, figures, write_columns  # noqa: E402
from decode import DecodeError  # noqa: E402

HEADER = (" time              v(vsig)           v(vthr)           v(vcm)            v(vdd)            v(envelope)      "
          "v(vrest)         ")
THRESHOLD = 0.5
ABOVE, BELOW = 0.51, 0.49

# crossings of vsig through vthr (us): rising from the preamble's carrier chips, falling from its off chips
ON_US = (2914.25, 3186.0, 3442.0, 3692.0)
OFF_US = (3075.5, 3316.0, 3565.0, 3814.0)


# single off chips at 30 mV (us), each falling from 0.46 V to 0.43 V over its own span
WEAK_OFF_US = (6125.0, 6375.0, 6625.0, 7375.0)
WEAK_SPANS_US = (60.0, 90.0, 120.0, 30.0)


def weak_chips(spans):
    points = [(4530, ABOVE), (4600, 0.40), (5990, 0.40), (6010, 0.46)]
    for start, span in zip(WEAK_OFF_US, spans):
        points += [(start, 0.46)]
        if span is not None:
            points += [(start + span, 0.43), (start + 200, 0.43), (start + 210, 0.46)]
    return points


def signal(chip11_fall=4320.0, chip11_rise=4440.0, spans=WEAK_SPANS_US):
    """vsig in us and volts: 5 mV and 10 mV steps, then crossings of vthr with one steep carrier peak."""
    points = [(0, 0.400), (1400, 0.400), (1401, 0.409), (1800, 0.409), (1801, 0.400),
              (2000, 0.400), (2001, 0.401), (2200, 0.401), (2201, 0.435), (2600, 0.435), (2601, 0.401),
              (2900, 0.401)]
    edges = sorted([(when, 1) for when in ON_US[:3]] + [(when, -1) for when in OFF_US[:3]])
    edges += [(ON_US[3], 1)]
    for when, direction in edges:
        points += [(when - 1, BELOW if direction > 0 else ABOVE), (when + 1, ABOVE if direction > 0 else BELOW)]

    # the peak falls at 7.5 mV/us for 56 us, the steepest fall of vsig
    points += [(3700, 0.93), (3756, 0.51)]
    for when, direction in ((OFF_US[3], -1), (4040.0, 1), (chip11_fall, -1), (chip11_rise, 1)):
        points += [(when - 1, BELOW if direction > 0 else ABOVE), (when + 1, ABOVE if direction > 0 else BELOW)]
    return Pwl(points + weak_chips(spans))


def ripple(when):
    # 0.3 mV peak at 125 kHz over five whole periods
    return 0.3e-3 * math.sin(2 * math.pi * 125e3 * when * 1e-6) if 1760 <= when <= 1800 else 0.0


# vthr peaks at 0.6 V in the chips and at 0.7 V well before them
THRESHOLD_PWL = Pwl([(0, THRESHOLD), (990, THRESHOLD), (1000, 0.7), (1010, THRESHOLD),
                     (3710, THRESHOLD), (3720, 0.6), (3730, THRESHOLD)])

# The envelope falls at 30 mV/us before the chips and again while va is clipped at vdd, neither of
# which counts. Its fall from 3100 us is 13 mV/us once vcm plus the envelope is below vdd.
ENVELOPE = Pwl([(0, 0), (2000, 0), (2010, 0.2), (2050, 0.2), (2050 + 20 / 3, 0),
                (2900, 0), (2950, 1.0), (3000, 1.0), (3010, 0.7), (3100, 0.7), (3140, 0.18)])
SUPPLY = Pwl([(0, 0), (10, 1.2)])
COMMON = 0.6

# Near the strong chips the rest level sits just under vthr, so that rest + k (vthr - rest) lies
# 2 and 2.4 mV below it; at the weak chips it lies 50 and 60 mV below.
REST = Pwl([(0, 0.496), (4550, 0.496), (4560, 0.4)])


def run(stop=7650, **shape):
    vsig = signal(**shape)
    corners = {when for when in vsig.times + THRESHOLD_PWL.times + ENVELOPE.times + REST.times if 0 <= when <= stop}
    times = sorted({float(when) for when in range(stop + 1)} | corners)
    rows = [(when * 1e-6, vsig(when) + ripple(when), THRESHOLD_PWL(when), COMMON, SUPPLY(when), ENVELOPE(when), REST(when))
            for when in times]
    return rows


def write(folder, rows, header=HEADER):
    write_columns(folder / "detector.txt", header, rows)
    return folder


def run_post(folder):
    return post_helpers.run_post("detector_post.py", folder)


def columns(rows):
    return dict(zip(detector_post.COLUMNS, (list(column) for column in zip(*rows))))


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return figures(run_post(write(tmp_path_factory.mktemp("known"), run())))


def test_steps_and_ripple(known):
    # the 10 mV step is taken from its own rest, 1 mV above the first
    assert known["step_5mv"] == pytest.approx(9.0, abs=1e-4)
    assert known["step_10mv"] == pytest.approx(34.0, abs=1e-4)
    assert known["ripple_5mv"] == pytest.approx(0.3, abs=1e-4)
    assert known["vsig_rest"] == pytest.approx(0.4, abs=1e-7)


def test_time_below_each_off_chip(known):
    assert known["strong_chip1_us"] == pytest.approx(3186.0 - 3075.5, abs=1e-3)
    assert known["strong_chip3_us"] == pytest.approx(3442.0 - 3316.0, abs=1e-3)
    assert known["strong_chip5_us"] == pytest.approx(3692.0 - 3565.0, abs=1e-3)
    assert known["strong_chip11_us"] == pytest.approx(4440.0 - 4320.0, abs=1e-3)
    assert known["strong_below_us"] == pytest.approx(110.5, abs=1e-3)


def test_shortest_chip_last(tmp_path):
    result = figures(run_post(write(tmp_path, run(chip11_fall=4360.0))))
    assert result["strong_chip11_us"] == pytest.approx(80.0, abs=1e-3)
    assert result["strong_below_us"] == pytest.approx(80.0, abs=1e-3)


def test_maxima_within_the_chips(known):
    assert known["strong_vsig_max"] == pytest.approx(0.93, abs=1e-6)
    assert known["strong_vthr_max"] == pytest.approx(0.6, abs=1e-6)


def test_preamble_crossings(known):
    assert [known[f"on{number}_us"] for number in range(1, 5)] == pytest.approx([14.25, 36.0, 42.0, 42.0], abs=1e-3)
    assert [known[f"off{number}_us"] for number in range(1, 5)] == pytest.approx([50.5, 41.0, 40.0, 39.0], abs=1e-3)
    assert known["first_on_early_us"] == pytest.approx(40.0 - 14.25, abs=1e-3)
    assert known["first_off_late_us"] == pytest.approx(50.5 - 40.0, abs=1e-3)


def test_steepest_falls(known):
    assert known["fall_mv_per_us"] == pytest.approx(7.5, abs=1e-3)
    assert known["envelope_mv_per_us"] == pytest.approx(13.0, abs=1e-3)


def test_falls_at_strong_chips(known):
    # vsig crosses 0.498 V and 0.4976 V at 0.2 and 0.24 us after each crossing of vthr
    assert [known[f"fall_100mv_k50_chip{number}_us"] for number in range(1, 5)] == pytest.approx(
        [50.7, 41.2, 40.2, 45.2], abs=1e-3)
    assert [known[f"fall_100mv_k40_chip{number}_us"] for number in range(1, 5)] == pytest.approx(
        [50.74, 41.24, 40.24, 45.24], abs=1e-3)
    assert known["fall_100mv_k50_us"] == pytest.approx(50.7, abs=1e-3)
    assert known["fall_100mv_k40_us"] == pytest.approx(50.74, abs=1e-3)
    assert known["missed_100mv_k50"] == 0


def test_falls_at_weak_chips(known):
    # the level falls 30 mV over each span; k = 0.5 is 10 mV down and k = 0.4 is 20 mV down
    assert [known[f"fall_30mv_k50_chip{number}_us"] for number in range(1, 5)] == pytest.approx(
        [20.0, 30.0, 40.0, 10.0], abs=1e-3)
    assert [known[f"fall_30mv_k40_chip{number}_us"] for number in range(1, 5)] == pytest.approx(
        [40.0, 60.0, 80.0, 20.0], abs=1e-3)
    assert known["fall_30mv_k50_us"] == pytest.approx(40.0, abs=1e-3)
    assert known["fall_30mv_k40_us"] == pytest.approx(80.0, abs=1e-3)
    assert known["missed_30mv_k40"] == 0


def test_slowest_fall_last(tmp_path):
    result = figures(run_post(write(tmp_path, run(chip11_fall=4360.0, spans=(60.0, 90.0, 30.0, 150.0)))))
    assert result["fall_100mv_k50_us"] == pytest.approx(85.2, abs=1e-3)
    assert result["fall_30mv_k40_us"] == pytest.approx(100.0, abs=1e-3)
    assert result["fall_30mv_k50_us"] == pytest.approx(50.0, abs=1e-3)


def test_missed_fall_is_counted(tmp_path):
    result = figures(run_post(write(tmp_path, run(spans=(60.0, None, 120.0, 30.0)))))
    assert result["missed_30mv_k50"] == 1
    assert result["missed_30mv_k40"] == 1
    assert "fall_30mv_k50_chip2_us" not in result
    assert result["fall_30mv_k40_us"] == pytest.approx(80.0, abs=1e-3)


def test_first_below_interpolates():
    time = [0.0, 1.0, 2.0, 3.0]
    difference = [2.0, 1.0, -1.0, -2.0]
    assert detector_post.first_below(time, difference, 0.0, 3.0) == pytest.approx(1.5)
    assert detector_post.first_below(time, difference, 2.5, 3.0) == pytest.approx(2.5)
    assert detector_post.first_below(time, [1.0, 1.0, 1.0, 1.0], 0.0, 3.0) is None


def test_time_below_interpolates_crossings():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    difference = [1.0, -1.0, -3.0, 1.0, 1.0]
    # below from 0.5 to 2.75, windows cut inside the samples
    assert detector_post.time_below(time, difference, 0.0, 4.0) == pytest.approx(2.25)
    assert detector_post.time_below(time, difference, 1.5, 2.5) == pytest.approx(1.0)
    assert detector_post.time_below(time, difference, 0.25, 1.0) == pytest.approx(0.5)


def test_average_and_peak_to_peak_cut_the_window():
    time, values = [0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 8.0]
    assert detector_post.average(time, values, 0.5, 1.5) == pytest.approx((0.5 * 1.5 + 0.5 * 2.0) / 1.0)
    assert detector_post.peak_to_peak(time, values, 0.5, 2.5) == pytest.approx(5.0 - 1.0)


def test_window_outside_the_run_fails():
    with pytest.raises(DecodeError):
        detector_post.average([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)


def test_missing_crossing_fails_its_own_group(tmp_path):
    rows = [row[:2] + (max(row[2], row[1] + 0.01) if row[0] > 3600e-6 else row[2],) + row[3:] for row in run()]
    done = run_post(write(tmp_path, rows))
    assert done.returncode != 0
    assert "error: detector_post: preamble crossings:" in done.stdout
    assert "on4_us" not in done.stdout
    assert "step_5mv = " in done.stdout


def test_run_too_short_fails(tmp_path):
    done = run_post(write(tmp_path, run(stop=7600)))
    assert done.returncode != 0
    assert done.stdout.startswith("error:")
    assert " = " not in done.stdout


def test_missing_file_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout.startswith("error:")
    assert " = " not in done.stdout


@pytest.mark.parametrize("text", [
    "",
    "not a waveform\n",
    HEADER + "\n0 0.4 0.5 0.6 1.2 0 0.4\n1e-6 0.4 garbled 0.6 1.2 0 0.4\n",
    HEADER + "\n0 0.4 0.5 0.6 1.2 0 0.4\n1e-6 0.4 0.5 0.6 1.2 0\n",
    " time v(vsig) v(vthr) v(vcm) v(vdd) v(envelope)\n0 0.4 0.5 0.6 1.2 0\n1e-6 0.4 0.5 0.6 1.2 0\n",
])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "detector.txt").write_text(text)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout.startswith("error:")
    assert " = " not in done.stdout

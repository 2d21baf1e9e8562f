import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import averager_post  # noqa: E402
import post_helpers  # noqa: E402
from post_helpers import Pwl, figures, write_columns  # noqa: E402

HEADER = " time              v(en)             v(vdd)            v(vsig)           v(vthr)           i(vdd_avg)       "
VDD = 1.2
ENABLE_US = 15.05
REST = 0.4
STEP = 0.011
TAU_UP_US, TAU_DOWN_US = 240.0, 180.0
PEAK = 1.0
HELD = 0.9


EN = Pwl([(0, 0), (15, 0), (15.1, VDD)])
SUPPLY = Pwl([(0, 0), (10, VDD)])
CURRENT = Pwl([(0, -50e-9), (2800, -50e-9), (2850, -20e-9), (3050, -20e-9), (3100, -50e-9)])
SIGNAL = Pwl([(0, 0), (100, REST), (3000, REST), (3001, REST + STEP), (5000, REST + STEP), (5001, REST),
              (7000, REST), (7050, PEAK), (8001, PEAK), (8031, REST)])


def exponential_step(when, start, tau, initial, final):
    """An exponential from start until three time constants, then a straight line to its final level."""
    corner = start + 3 * tau
    if when <= start:
        return initial
    if when <= corner:
        return final + (initial - final) * math.exp(-(when - start) / tau)
    knee = final + (initial - final) * math.exp(-3)
    return knee + (final - knee) * min(1.0, (when - corner) / 500)


def threshold(settling, offset=0.3e-3, step=True):
    rest = REST + offset
    approach = Pwl(settling + [(max(900, settling[-1][0] + 100), rest)])
    after = Pwl([(7000, rest), (8000, HELD), (8050, HELD), (9050, rest)])

    def value(when):
        if when <= 3000:
            return approach(when)
        if not step:
            return rest if when <= 7000 else after(when)
        if when <= 5000:
            return exponential_step(when, 3010, TAU_UP_US, rest, rest + STEP)
        if when <= 7000:
            return exponential_step(when, 5008, TAU_DOWN_US, rest + STEP, rest)
        return after(when)
    return value


PLAIN = [(0, 0), (100, 0.2)]


def run(vthr=None, stop=10000, vsig=SIGNAL):
    vthr = vthr or threshold(PLAIN)
    corners = {when for when in EN.times + SIGNAL.times + CURRENT.times + [7000, 8000, 8050, 9050] if when <= stop}
    times = sorted({5.0 * index for index in range(stop // 5 + 1)} | corners)
    return [(when * 1e-6, EN(when), SUPPLY(when), vsig(when), vthr(when), CURRENT(when)) for when in times]


def write(folder, rows, header=HEADER):
    write_columns(folder / "averager.txt", header, rows)
    return folder


def run_post(folder):
    return post_helpers.run_post("averager_post.py", folder)


def printed(done):
    return {line.split(" = ")[0] for line in done.stdout.split("\n") if " = " in line}


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return figures(run_post(write(tmp_path_factory.mktemp("known"), run())))


def test_rest_figures(known):
    assert known["offset_mv"] == pytest.approx(0.3, abs=1e-5)
    assert known["supply_na"] == pytest.approx(20.0, abs=1e-4)
    assert known["step_mv"] == pytest.approx(11.0, abs=1e-5)


def test_negative_offset_keeps_its_sign(tmp_path):
    # vthr then rests below vsig, so vsig never returns below it after the burst
    done = run_post(write(tmp_path, run(threshold(PLAIN, offset=-0.3e-3))))
    offset = [line for line in done.stdout.split("\n") if line.startswith("offset_mv = ")]
    assert float(offset[0].split(" = ")[1]) == pytest.approx(-0.3, abs=1e-5)


def test_settling_from_enable(known):
    # vthr rises from 0.2 V at 100 us to 0.4003 V at 900 us and enters the band at 0.395 V
    assert known["settle_us"] == pytest.approx(100 + 800 * 0.195 / 0.2003 - ENABLE_US, abs=1e-3)


@pytest.mark.parametrize("settling, entry_us", [
    # above the band and then below it: the entry through its lower edge, 0.395 V, counts
    (PLAIN + [(400, 0.42), (700, 0.39)], 700 + 200 * 0.005 / 0.0103),
    # below and then above: the entry through its upper edge, 0.405 V
    (PLAIN + [(400, 0.38), (700, 0.41)], 700 + 200 * 0.005 / 0.0097),
])
def test_settling_takes_the_last_entry(tmp_path, settling, entry_us):
    result = figures(run_post(write(tmp_path, run(threshold(settling)))))
    assert result["settle_us"] == pytest.approx(entry_us - ENABLE_US, abs=1e-3)


def test_time_constants_up_and_down(known):
    # each step starts some microseconds late, which the two-level method must not count
    assert known["tau_us"] == pytest.approx(TAU_UP_US, rel=1e-3)
    assert known["tau_down_us"] == pytest.approx(TAU_DOWN_US, rel=1e-3)


def test_burst_return_and_recovery(known):
    assert known["burst_mv"] == pytest.approx((PEAK - REST) * 1e3, abs=1e-4)
    # vsig falls from 1.0 V at 8001 us to 0.4 V at 8031 us and meets vthr, held at 0.9 V, after 5 us
    assert known["return_us"] == pytest.approx(5.0, abs=1e-3)
    # vthr falls from 0.9 V at 8050 us to 0.4003 V at 9050 us and is within 5 mV of 0.4 V from 0.405 V
    assert known["recover_us"] == pytest.approx(8050 + 1000 * 0.495 / 0.4997 - 8001, abs=1e-3)


def test_last_exit_picks_the_last_of_several():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 2.0, 0.5, 3.0, 0.0, 0.0]
    assert averager_post.last_exit(time, values, -1.0, 1.0, 0.0, 5.0) == pytest.approx(3.0 + 2.0 / 3.0)
    assert averager_post.last_exit(time, values, -1.0, 1.0, 0.0, 2.5) == pytest.approx(1.0 + 1.0 / 1.5)
    assert averager_post.last_exit(time, [0.5] * 6, -1.0, 1.0, 0.0, 5.0) is None


@pytest.mark.parametrize("direction", [1, -1])
def test_time_constant_takes_the_first_crossing_of_each_level(direction):
    # the half level is passed at 1.5 and again at 3.5, the late level near 5.6 and again near 8.6
    time = [float(index) for index in range(11)]
    shares = [0.0, 0.4, 0.6, 0.4, 0.6, 0.8, 0.9, 0.8, 0.8, 0.9, 1.0]
    values = [direction * share for share in shares]
    late_first = 5 + (averager_post.LATE_SHARE - 0.8) / 0.1
    tau = averager_post.time_constant(time, values, 0.0, 10.0, 0.0, float(direction)) * 1e-6
    assert tau == pytest.approx((late_first - 1.5) / math.log(0.5 / (1 - averager_post.LATE_SHARE)))


def test_step_that_vthr_never_follows_fails(tmp_path):
    done = run_post(write(tmp_path, run(threshold(PLAIN, step=False))))
    assert done.returncode != 0
    assert "error: averager_post: no tau_us:" in done.stdout
    assert "error: averager_post: no tau_down_us:" in done.stdout
    assert {"tau_us", "tau_down_us"}.isdisjoint(printed(done))
    assert "offset_mv" in printed(done)


def test_unsettled_at_the_step_fails(tmp_path):
    done = run_post(write(tmp_path, run(threshold(PLAIN + [(3000, 0.38)]))))
    assert done.returncode != 0
    assert "error: averager_post: no settle_us:" in done.stdout
    assert "settle_us" not in printed(done)


def test_vsig_above_vthr_at_the_end_fails(tmp_path):
    vsig = Pwl(list(zip(SIGNAL.times, SIGNAL.levels))[:-1] + [(8031, HELD + 0.05)])
    done = run_post(write(tmp_path, run(vsig=vsig)))
    assert done.returncode != 0
    assert "error: averager_post: no return_us:" in done.stdout
    assert "return_us" not in printed(done)
    assert "burst_mv" in printed(done)


def test_vthr_away_from_rest_at_the_end_fails(tmp_path):
    base = threshold(PLAIN)
    done = run_post(write(tmp_path, run(lambda when: base(when) + (0.006 if when > 9500 else 0.0))))
    assert done.returncode != 0
    assert "error: averager_post: no recover_us:" in done.stdout
    assert "recover_us" not in printed(done)
    assert "return_us" in printed(done)


def test_run_too_short_fails(tmp_path):
    done = run_post(write(tmp_path, run(stop=9000)))
    assert done.returncode != 0
    assert done.stdout.startswith("error:")
    assert not printed(done)


def test_missing_file_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout.startswith("error:")
    assert not printed(done)


@pytest.mark.parametrize("text", [
    "",
    "not a waveform\n",
    HEADER + "\n0 0 0 0 0 0\n5e-6 0 0 garbled 0 0\n",
    HEADER + "\n0 0 0 0 0 0\n5e-6 0 0 0 0\n",
    HEADER + "\n0 0 0 0 0 0\n5e-6 0 0 nan 0 0\n",
    " time v(en) v(vdd) v(vsig) v(vthr)\n0 0 0 0 0\n5e-6 0 0 0 0\n",
])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "averager.txt").write_text(text)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout.startswith("error:")
    assert not printed(done)

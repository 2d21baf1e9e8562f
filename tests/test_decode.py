import math
import os
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import decode  # noqa: E402

CHIP = decode.CHIP_S
PERIOD = 1 / 32768
CLOCK_AT = 20e-6
EN_AT = 50e-6
START = 1.75e-3
DATA_START = START + 8 * CHIP
STOP = START + 24 * CHIP + 350e-6
VDD = 1.2

# base latencies that give median lags of about 119 us rising and 68 us falling once
# the edges are moved onto the next CLK rising edge
RISE = 104e-6
FALL = 53e-6


def manchester(bits):
    return [chip for bit in bits for chip in ((1, 0) if bit else (0, 1))]


def byte_bits(value):
    return [(value >> (7 - index)) & 1 for index in range(8)]


CHIPS = manchester([1, 1, 1, 1] + byte_bits(0xB2))


def boundaries(chips=CHIPS, start=START):
    found, previous = [], 0
    for index, chip in enumerate(chips + [0]):
        if chip != previous:
            found.append((start + index * CHIP, 1 if chip else -1))
        previous = chip
    return found


def clock_edges():
    return [CLOCK_AT + index * PERIOD for index in range(int((STOP - CLOCK_AT) / PERIOD) + 1)]


def next_clock(when):
    return CLOCK_AT + math.ceil((when - CLOCK_AT) / PERIOD - 1e-9) * PERIOD


def clean_edges(rise=RISE, fall=FALL, late=0.0):
    """Each sent boundary reaches DATA at the first CLK rising edge after its latency."""
    return [(next_clock(when + late + (rise if direction > 0 else fall)), direction) for when, direction in boundaries()]


def level_after(edges, when):
    level = 0
    for time, direction in edges:
        if time <= when:
            level = 1 if direction > 0 else 0
    return level


def line(level):
    """A DATA line that takes level(clock edge) at every CLK rising edge, as the output flip-flop does."""
    edges, previous = [], 0
    for when in clock_edges():
        value = level(when)
        if value != previous:
            edges.append((when, 1 if value else -1))
            previous = value
    return edges


def step_signal(edges, ramp, high=VDD):
    """Corner points of a signal that starts low and moves linearly over ramp at each (time, direction)."""
    points, level = [(0.0, 0.0)], 0.0
    for when, direction in edges:
        points.append((when, level))
        level = high if direction > 0 else 0.0
        points.append((when + ramp, level))
    return points


def value_at(points, when):
    for (earlier, before), (later, after) in zip(points, points[1:]):
        if earlier <= when <= later:
            return before if later == earlier else before + (after - before) * (when - earlier) / (later - earlier)
    return points[-1][1]


def make_wave(data_edges, supply=None, stop=STOP):
    """A run as the chain bench writes it, sampled at every corner of every signal and on a 5 us grid."""
    supply = supply or [(0.0, -5e-6), (stop, -5e-6)]
    signals = {
        "en": step_signal([(EN_AT, 1)], 100e-9),
        "envelope": step_signal(boundaries(), 1e-6, high=1.0),
        "data": step_signal(data_edges, 2e-9),
        "clock": step_signal([edge for when in clock_edges() for edge in ((when, 1), (when + PERIOD / 2, -1))], 20e-9),
        "supply": supply,
    }
    corners = {when for points in signals.values() for when, _ in points}
    time = sorted(when for when in corners | {index * 5e-6 for index in range(int(stop / 5e-6) + 1)} if when <= stop)
    columns = {name: [value_at(points, when) for when in time] for name, points in signals.items()}
    return decode.Waveform(time, columns["en"], columns["data"], columns["envelope"], columns["supply"], columns["clock"])


def write_wave(path, wave, names=decode.CHAIN_COLUMNS):
    columns = {"time": wave.time, "v(en)": wave.en, "v(envelope)": wave.envelope, "v(data)": wave.data,
               "i(vsupply)": wave.supply_current, "v(clk)": wave.clock}
    lines = [" " + " ".join(names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def median_lags(edges, direction):
    """The lags that the stand-in gave the preamble's edges, read straight from its own construction."""
    pairs = zip(boundaries(), edges)
    return statistics.median(edge - when for (when, sense), (edge, _) in pairs if sense == direction and when < DATA_START)


def test_clean_line():
    edges = clean_edges()
    result = decode.decode(make_wave(edges))
    assert (result.errors, result.missing, result.extra, result.edges) == (0, 0, 0, 20)
    assert result.delay_rise_us == pytest.approx(median_lags(edges, 1) * 1e6, abs=1)
    assert result.delay_fall_us == pytest.approx(median_lags(edges, -1) * 1e6, abs=1)
    assert result.delay_rise_us == pytest.approx(119, abs=8)
    assert result.delay_fall_us == pytest.approx(68, abs=8)
    assert result.decoded_byte == result.sent_byte == 0xB2
    assert result.first_edge_ms == pytest.approx((edges[0][0] - EN_AT - 50e-9) * 1e3, abs=1e-4)


@pytest.mark.parametrize("rise, fall", [(104e-6, 53e-6), (53e-6, 104e-6), (30e-6, 30e-6), (130e-6, 30e-6), (10e-6, 140e-6)])
def test_rising_and_falling_delays_are_recovered_apart(rise, fall):
    edges = clean_edges(rise, fall)
    result = decode.decode(make_wave(edges))
    assert result.errors == 0
    assert result.delay_rise_us == pytest.approx(median_lags(edges, 1) * 1e6, abs=1)
    assert result.delay_fall_us == pytest.approx(median_lags(edges, -1) * 1e6, abs=1)
    assert rise * 1e6 <= result.delay_rise_us < (rise + PERIOD) * 1e6
    assert fall * 1e6 <= result.delay_fall_us < (fall + PERIOD) * 1e6


def test_clock_period_is_measured():
    assert decode.clock_period(make_wave(clean_edges())) == pytest.approx(PERIOD, abs=1e-9)


@pytest.mark.parametrize("offset, errors", [(0.9, 0), (-0.9, 0), (1.1, 2), (-1.1, 2)])
def test_edge_within_one_clock_period(offset, errors):
    # move the rise that ends the byte's first run of two off chips, with room on both sides
    clean = clean_edges()
    delay = decode.decode(make_wave(clean)).delay_rise_us * 1e-6
    index = [number for number, (when, _) in enumerate(boundaries()) if abs(when - (DATA_START + 3 * CHIP)) < 1e-9][0]
    edges = list(clean)
    edges[index] = (DATA_START + 3 * CHIP + delay + offset * PERIOD, 1)
    result = decode.decode(make_wave(edges))
    assert (result.errors, result.missing, result.extra) == (errors, errors // 2, errors // 2)


def test_right_only_around_the_old_sampling_instants_fails():
    # the old decoder read each data chip at its centre plus one delay, here the mean of the two
    clean = clean_edges()
    shift = 0.5 * (median_lags(clean, 1) + median_lags(clean, -1))
    instants = [START + (index + 0.5) * CHIP + shift for index in range(8, 24)]
    held = {next_clock(when) - PERIOD for when in instants}
    end = START + 24 * CHIP + 250e-6

    def level(when):
        right = level_after(clean, when)
        if DATA_START <= when < end and not any(abs(when - start) < 1e-9 for start in held):
            return 1 - right
        return right

    edges = line(level)
    wave = make_wave(edges)
    chips = [int(decode.level_at(wave.time, wave.data, when) > VDD / 2) for when in instants]
    assert decode.byte_of(decode.bits_of(chips)) == 0xB2
    assert len([edge for edge in edges if edge[0] >= DATA_START]) == 40
    result = decode.decode(wave)
    assert (result.errors, result.missing, result.extra) == (38, 5, 33)


def test_wrong_clock_in_every_chip_fails():
    clean = clean_edges(85e-6, 85e-6)
    pulses = {next_clock(START + index * CHIP + 85e-6) + PERIOD for index in range(24)}

    def level(when):
        right = level_after(clean, when)
        return 1 - right if any(abs(when - start) < 1e-9 for start in pulses) else right

    result = decode.decode(make_wave(line(level)))
    assert (result.errors, result.missing, result.extra) == (88, 20, 68)


def test_data_held_low_until_2_ms_fails():
    clean = clean_edges()
    result = decode.decode(make_wave(line(lambda when: level_after(clean, when) if when >= 2.0e-3 else 0)))
    assert (result.errors, result.missing, result.extra) == (2, 2, 0)


def test_release_edge_is_skipped():
    # CLK-aligned release pulse ahead of the pattern: its rise is the release, its fall a wrong edge
    release = next_clock(1.68e-3)
    edges = [(release, 1), (release + 2 * PERIOD, -1)] + clean_edges()
    result = decode.decode(make_wave(edges))
    assert result.first_edge_ms == pytest.approx((release - EN_AT - 50e-9) * 1e3, abs=1e-4)
    assert (result.errors, result.missing, result.extra, result.edges) == (1, 0, 1, 21)


def test_pulse_before_enable_is_not_a_release():
    edges = [(25e-6, 1), (30e-6, -1)] + clean_edges()
    result = decode.decode(make_wave(edges))
    assert (result.errors, result.missing, result.extra, result.edges) == (2, 0, 2, 22)
    assert result.first_edge_ms < 0


def test_extra_pulse_is_counted_exactly():
    clean = clean_edges()
    # a one-clock high pulse in the middle of the data byte's first off chip
    inside = next_clock(DATA_START + CHIP + FALL) + PERIOD
    edges = sorted(clean + [(inside, 1), (inside + PERIOD, -1)])
    result = decode.decode(make_wave(edges))
    assert (result.errors, result.missing, result.extra) == (2, 0, 2)


def test_missing_pulse_is_counted_exactly():
    # the seventh data chip is a lone on chip; drop both of its edges
    clean = clean_edges()
    lone = [index for index, (when, _) in enumerate(boundaries()) if abs(when - (DATA_START + 6 * CHIP)) < 1e-9][0]
    edges = clean[:lone] + clean[lone + 2:]
    result = decode.decode(make_wave(edges))
    assert (result.errors, result.missing, result.extra) == (2, 2, 0)
    assert result.decoded_byte != 0xB2


def test_inverted_line_fails():
    clean = clean_edges()
    release = next_clock(1.68e-3)
    result = decode.decode(make_wave(line(lambda when: 1 - level_after(clean, when) if when >= release else 0)))
    assert (result.errors, result.missing, result.extra) == (40, 20, 20)


def test_line_one_chip_late_fails():
    # every edge keeps its direction, so only the delays, about 240 and 190 us, give it away
    result = decode.decode(make_wave(clean_edges(late=CHIP)))
    assert result.delay_rise_us + result.delay_fall_us > 2 * CHIP * 1e6
    assert (result.errors, result.missing, result.extra) == (40, 20, 20)


def test_supply_current_sign_and_mean():
    # the pattern runs from 1.75 to 4.75 ms: 0.75 ms at 4 uA and 2.25 ms at 8 uA
    supply = [(0.0, -4e-6), (2.5e-3, -4e-6), (2.5e-3 + 1e-9, -8e-6), (STOP, -8e-6)]
    result = decode.decode(make_wave(clean_edges(), supply=supply))
    assert result.supply_ua == pytest.approx(7.0, abs=0.01)


def test_run_that_stops_early_fails():
    with pytest.raises(decode.DecodeError):
        decode.decode(make_wave(clean_edges(), stop=START + 24 * CHIP + 100e-6))


def test_no_pattern_fails():
    wave = make_wave(clean_edges())
    wave.envelope = [0.0] * len(wave.envelope)
    with pytest.raises(decode.DecodeError):
        decode.decode(wave)


def test_no_data_edges_counts_every_boundary():
    result = decode.decode(make_wave([]))
    assert (result.errors, result.missing, result.extra, result.edges) == (20, 20, 0, 0)
    assert math.isnan(result.first_edge_ms)
    assert math.isnan(result.delay_rise_us) and math.isnan(result.delay_fall_us)


def test_file_round_trip(tmp_path):
    path = tmp_path / "data.txt"
    write_wave(path, make_wave(clean_edges()))
    result = decode.decode(decode.read_waveform(path))
    assert result.errors == 0
    assert result.supply_ua == pytest.approx(5.0, abs=0.001)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        decode.read_waveform(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(en) v(envelope) v(data) i(vsupply) v(clk)\n0 0 0 0 0 0\n1e-6 0 zero 0 0 0\n")
    with pytest.raises(decode.DecodeError):
        decode.read_waveform(path)


def test_value_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(en) v(envelope) v(data) i(vsupply) v(clk)\n0 0 0 0 0 0\n1e-6 0 0 nan 0 0\n")
    with pytest.raises(decode.DecodeError):
        decode.read_waveform(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(en) v(envelope) v(data) i(vsupply) v(clk)\n0 0 0 0 0 0\n1e-6 0 0 0 0\n")
    with pytest.raises(decode.DecodeError):
        decode.read_waveform(path)


@pytest.mark.parametrize("dropped", ["v(clk)", "v(envelope)", "v(data)", "v(en)", "i(vsupply)"])
def test_missing_column_fails(tmp_path, dropped):
    path = tmp_path / "data.txt"
    write_wave(path, make_wave(clean_edges()), [name for name in decode.CHAIN_COLUMNS if name != dropped])
    with pytest.raises(decode.DecodeError):
        decode.decode(decode.read_waveform(path))


def run_post(script, folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


@pytest.mark.parametrize("script", ["chain_post.py", "power_up_post.py"])
def test_post_scripts_fail_on_a_garbled_run(tmp_path, script):
    (tmp_path / "data.txt").write_text("this is not a waveform\n")
    done = run_post(script, tmp_path)
    assert done.returncode != 0
    assert "= " not in done.stdout


@pytest.mark.parametrize("script", ["chain_post.py", "power_up_post.py"])
def test_post_scripts_fail_on_a_missing_run(tmp_path, script):
    done = run_post(script, tmp_path)
    assert done.returncode != 0
    assert "= " not in done.stdout


def test_chain_post_needs_the_clock(tmp_path):
    write_wave(tmp_path / "data.txt", make_wave(clean_edges()), decode.CHAIN_COLUMNS[:-1])
    done = run_post("chain_post.py", tmp_path)
    assert done.returncode != 0
    assert "= " not in done.stdout


def test_chain_post_prints_figures(tmp_path):
    edges = clean_edges()
    write_wave(tmp_path / "data.txt", make_wave(edges))
    done = run_post("chain_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert list(figures) == ["errors", "first_edge_ms", "supply_ua", "delay_rise_us", "delay_fall_us", "min_high_us",
                             "min_low_us", "edges", "missing", "extra", "decoded_byte", "sent_byte"]
    assert figures["errors"] == "0"
    assert float(figures["first_edge_ms"]) == pytest.approx((edges[0][0] - EN_AT) * 1e3, abs=2e-4)
    assert float(figures["delay_rise_us"]) > float(figures["delay_fall_us"]) + 40
    highs, lows = clean_widths(edges)
    assert float(figures["min_high_us"]) == pytest.approx(min(highs) * 1e6, abs=0.01)
    assert float(figures["min_low_us"]) == pytest.approx(min(lows) * 1e6, abs=0.01)
    assert int(figures["decoded_byte"]) == int(figures["sent_byte"]) == 0xB2


def test_power_up_post_needs_no_clock(tmp_path):
    # the power_up bench writes no CLK and no pattern; the first edge is all it reads
    edges = [(next_clock(1.7e-3), 1), (next_clock(1.8e-3), -1)]
    write_wave(tmp_path / "data.txt", make_wave(edges), ("time", "v(en)", "v(envelope)", "v(data)", "i(vsupply)"))
    done = run_post("power_up_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split(" = ")[1]) == pytest.approx((edges[0][0] - EN_AT) * 1e3, abs=2e-4)


def test_narrowest_pulses_known_answer():
    edges = [(1e-3, 1), (1.2e-3, -1), (1.25e-3, 1), (1.3e-3, -1), (1.5e-3, 1)]
    high, low = decode.narrowest_pulses(edges)
    assert high == pytest.approx(50e-6) and low == pytest.approx(50e-6)
    high, low = decode.narrowest_pulses([(0.0, 1), (80e-6, -1), (200e-6, 1), (230e-6, -1)])
    assert (high, low) == (pytest.approx(30e-6), pytest.approx(120e-6))


def test_narrowest_pulses_need_two_edges():
    assert decode.narrowest_pulses([]) == (0.0, 0.0)
    assert decode.narrowest_pulses([(1e-3, 1)]) == (0.0, 0.0)
    assert decode.narrowest_pulses([(1e-3, 1), (1.1e-3, -1)]) == (pytest.approx(100e-6), 0.0)


def clean_widths(edges):
    return ([later - when for (when, sense), (later, _) in zip(edges, edges[1:]) if sense > 0],
            [later - when for (when, sense), (later, _) in zip(edges, edges[1:]) if sense < 0])


def test_clean_line_pulse_widths():
    edges = clean_edges()
    highs, lows = clean_widths(edges)
    result = decode.decode(make_wave(edges))
    assert result.min_high_us == pytest.approx(min(highs) * 1e6, abs=0.01)
    assert result.min_low_us == pytest.approx(min(lows) * 1e6, abs=0.01)
    # a single chip with the rising delay 51 us longer than the falling one
    assert 125 - 51 - 31 < result.min_high_us < 125 - 51 + 31
    assert 125 < result.min_low_us < 125 + 51 + 31


@pytest.mark.parametrize("first", [True, False])
def test_narrow_pulses_in_both_orders(first):
    # shorten one single high chip to 40 us and, elsewhere, one single low chip to 50 us
    edges = list(clean_edges())
    highs = [index for index, ((when, sense), (later, _)) in enumerate(zip(edges, edges[1:]))
             if sense > 0 and later - when < 100e-6]
    lows = [index for index, ((when, sense), (later, _)) in enumerate(zip(edges, edges[1:]))
            if sense < 0 and later - when < 200e-6]
    high = highs[0] if first else highs[-1]
    low = lows[-1] if first else lows[0]
    assert abs(high - low) > 2
    edges[high + 1] = (edges[high][0] + 40e-6, -1)
    edges[low + 1] = (edges[low][0] + 50e-6, 1)
    high_us, low_us = (width * 1e6 for width in decode.narrowest_pulses(edges))
    assert (high_us, low_us) == (pytest.approx(40), pytest.approx(50))
    result = decode.decode(make_wave(edges))
    assert result.min_high_us == pytest.approx(40, abs=0.01)
    assert result.min_low_us == pytest.approx(50, abs=0.01)


def test_release_edge_bounds_no_pulse():
    release = next_clock(1.68e-3)
    clean = decode.decode(make_wave(clean_edges()))
    result = decode.decode(make_wave([(release, 1), (release + PERIOD, -1)] + clean_edges()))
    assert result.min_high_us == pytest.approx(clean.min_high_us, abs=0.01)
    assert result.min_high_us > 1.5 * PERIOD * 1e6

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import decode  # noqa: E402

CHIP = decode.CHIP_S
EN_AT = 50e-6
START = 1.25e-3
VDD = 1.2


def manchester(bits):
    return [chip for bit in bits for chip in ((1, 0) if bit else (0, 1))]


def byte_bits(value):
    return [(value >> (7 - index)) & 1 for index in range(8)]


def sent_level(chips, when):
    index = math.floor((when - START) / CHIP)
    return chips[index] if 0 <= index < len(chips) else 0


def make_wave(byte=0xB2, delay=60e-6, release=1.70e-3, invert=False, stop=4.35e-3, step=1e-6,
              supply=lambda when: -5e-6):
    """A run as the bench writes it: DATA is the envelope delayed, low until the release."""
    chips = manchester([1, 1, 1, 1] + byte_bits(byte))
    time, en, envelope, data, current = [], [], [], [], []
    steps = int(round(stop / step))
    for index in range(steps + 1):
        when = index * step
        time.append(when)
        en.append(VDD if when >= EN_AT else 0.0)
        envelope.append(1.0 if sent_level(chips, when) else 0.0)
        lagged = sent_level(chips, when - delay)
        level = (1 - lagged) if invert else lagged
        data.append(VDD * level if when >= release else 0.0)
        current.append(supply(when))
    return decode.Waveform(time, en, envelope, data, current)


def write_wave(path, wave):
    lines = [" time v(en) v(envelope) v(data) i(vsupply)"]
    for row in zip(wave.time, wave.en, wave.envelope, wave.data, wave.supply_current):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_known_answer():
    result = decode.decode(make_wave(delay=60e-6))
    assert result.errors == 0
    assert result.byte == 0xB2 == result.sent_byte
    assert result.delay_us == pytest.approx(60, abs=1.5)


def test_long_delay_is_recovered_not_halved_or_doubled():
    result = decode.decode(make_wave(delay=100e-6))
    assert result.errors == 0
    assert result.delay_us == pytest.approx(100, abs=1.5)


def test_other_byte():
    result = decode.decode(make_wave(byte=0x4D, delay=40e-6))
    assert result.errors == 0
    assert result.byte == 0x4D


def test_inverted_data_fails():
    # inverted edges match the boundaries a chip away, so six of the eight bits come out wrong
    result = decode.decode(make_wave(invert=True))
    assert result.errors >= 6
    assert result.byte != 0xB2


def test_release_edge_is_skipped():
    # released mid-chip while the carrier is on: the first edge lags its boundary by 87 us, the chips by 60 us
    release = START + 2 * CHIP * 2 + 147e-6
    result = decode.decode(make_wave(delay=60e-6, release=release))
    assert result.first_edge_ms == pytest.approx((release - EN_AT) * 1e3, abs=2e-3)
    assert result.delay_us == pytest.approx(60, abs=1.5)
    assert result.errors == 0


def test_first_edge_time():
    # released while DATA would be high, so the release is the first edge
    result = decode.decode(make_wave(release=1.58e-3))
    assert result.first_edge_ms == pytest.approx(1.53, abs=2e-3)


def test_first_edge_waits_for_a_chip():
    # released while DATA would be low, so the first edge is the next rising chip, 1.75 ms plus the delay
    result = decode.decode(make_wave(release=1.70e-3, delay=60e-6))
    assert result.first_edge_ms == pytest.approx(1.76, abs=2e-3)


def test_no_data_edges_counts_every_bit():
    wave = make_wave()
    wave.data = [0.0] * len(wave.data)
    result = decode.decode(wave)
    assert result.errors == 8
    assert math.isnan(result.first_edge_ms)
    assert math.isnan(decode.first_edge_ms(wave))


def test_release_after_the_preamble_counts_every_bit():
    result = decode.decode(make_wave(delay=60e-6, release=3.2e-3))
    assert result.errors == 8


def test_supply_current_sign_and_mean():
    wave = make_wave(supply=lambda when: -4e-6 if when < 2.5e-3 else -8e-6)
    result = decode.decode(wave)
    # data bits run from 2.25 to 4.25 ms: 0.25 ms at 4 uA, 1.75 ms at 8 uA
    assert result.supply_ua == pytest.approx(7.5, abs=0.05)


def test_file_round_trip(tmp_path):
    path = tmp_path / "data.txt"
    write_wave(path, make_wave(step=2e-6))
    result = decode.decode(decode.read_waveform(path))
    assert result.errors == 0
    assert result.supply_ua == pytest.approx(5.0, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        decode.read_waveform(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(en) v(envelope) v(data)\n0 0 0 0\n1e-6 0 zero 0\n")
    with pytest.raises(decode.DecodeError):
        decode.read_waveform(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(en) v(data)\n0 0 0\n1e-6 0 0\n")
    with pytest.raises(decode.DecodeError):
        decode.read_waveform(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(en) v(envelope) v(data)\n0 0 0 0\n1e-6 0 0\n")
    with pytest.raises(decode.DecodeError):
        decode.read_waveform(path)


def test_no_pattern_fails():
    wave = make_wave()
    wave.envelope = [0.0] * len(wave.envelope)
    with pytest.raises(decode.DecodeError):
        decode.decode(wave)


@pytest.mark.parametrize("script", ["chain_post.py", "power_up_post.py"])
def test_post_scripts_fail_on_a_garbled_run(tmp_path, script):
    (tmp_path / "data.txt").write_text("this is not a waveform\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "= " not in done.stdout


def test_chain_post_prints_figures(tmp_path):
    write_wave(tmp_path / "data.txt", make_wave(step=2e-6))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "chain_post.py")], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert figures["errors"] == "0"
    assert float(figures["first_edge_ms"]) == pytest.approx(1.76, abs=3e-3)
    assert int(figures["decoded_byte"]) == 0xB2

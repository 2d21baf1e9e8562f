"""Manchester decoder for the DATA line of a chain or power-up run.

A data waveform file holds columns time, en, envelope and data (ngspice wrdata
with a single scale and vector names). The transmitted chips are read off the
envelope, so the decoder needs no copy of the bench's pattern.
"""

import math
from dataclasses import dataclass

CHIP_S = 125e-6
PREAMBLE_BITS = 4
DATA_BITS = 8


@dataclass
class Waveform:
    time: list
    en: list
    envelope: list
    data: list
    supply_current: list = None


@dataclass
class Result:
    errors: int
    first_edge_ms: float
    delay_us: float
    byte: int
    sent_byte: int
    supply_ua: float


class DecodeError(Exception):
    pass


def read_waveform(path):
    """Read a wrdata file with a header line of vector names."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise DecodeError(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    columns = {}
    for wanted, aliases in {"time": ("time",), "en": ("v(en)", "en"), "envelope": ("v(envelope)", "envelope"),
                            "data": ("v(data)", "data"), "supply": ("i(vsupply)", "vsupply#branch")}.items():
        found = [names.index(alias) for alias in aliases if alias in names]
        if found:
            columns[wanted] = found[0]
        elif wanted != "supply":
            raise DecodeError(f"{path} has no column {wanted} (columns: {' '.join(names)})")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise DecodeError(f"{path}:{number}: not a row of numbers") from None
        if len(words) != len(names):
            raise DecodeError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
    if len(rows) < 2:
        raise DecodeError(f"{path} holds no waveform")
    table = list(zip(*rows))
    time = list(table[columns["time"]])
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise DecodeError(f"{path}: time runs backwards")
    supply = list(table[columns["supply"]]) if "supply" in columns else None
    return Waveform(time, list(table[columns["en"]]), list(table[columns["envelope"]]), list(table[columns["data"]]), supply)


def crossings(time, values, level):
    """[(time, +1 rising or -1 falling)] where values cross level, interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]), 1 if after >= 0 else -1))
    return found


def level_at(time, values, when):
    """The value at a time, by linear interpolation."""
    if not time[0] <= when <= time[-1]:
        raise DecodeError(f"{when * 1e3:.4f} ms is outside the run ({time[0] * 1e3:.4f} to {time[-1] * 1e3:.4f} ms)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (when - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def enable_time(wave):
    rising = [when for when, direction in crossings(wave.time, wave.en, 0.5 * max(wave.en)) if direction > 0]
    if not rising:
        raise DecodeError("EN never rises")
    return rising[0]


def pattern_start(wave):
    """The first rising edge of the envelope: the first chip of the preamble."""
    rising = [when for when, direction in crossings(wave.time, wave.envelope, 0.5 * max(wave.envelope)) if direction > 0]
    if not rising:
        raise DecodeError("the envelope never rises, so no pattern was sent")
    return rising[0]


def sent_chips(wave, start, count):
    """The chips that were sent, read at the centre of each chip of the envelope."""
    high = 0.5 * max(wave.envelope)
    return [int(level_at(wave.time, wave.envelope, start + (index + 0.5) * CHIP_S) > high) for index in range(count)]


def bits_of(chips):
    """Manchester bits (1 as high then low); None where the two chips agree."""
    return [{(1, 0): 1, (0, 1): 0}.get(pair) for pair in zip(chips[0::2], chips[1::2])]


def chip_boundaries(chips, start):
    """[(time, direction)] at every chip boundary where the sent level changes."""
    edges, previous = [], 0
    for index, chip in enumerate(chips):
        if chip != previous:
            edges.append((start + index * CHIP_S, 1 if chip else -1))
        previous = chip
    return edges


def recover_delay(data_edges, boundaries, window_end):
    """Mean lag of the DATA edges after the first (the release) behind their own sent boundary.

    Each edge is matched to the latest sent boundary of its own direction that comes
    before it; only edges up to window_end (the end of the preamble) are used.
    """
    lags = []
    for when, direction in data_edges[1:]:
        if when > window_end:
            break
        earlier = [boundary for boundary, sense in boundaries if sense == direction and boundary <= when]
        if earlier:
            lags.append(when - earlier[-1])
    if not lags:
        return None
    return sum(lags) / len(lags)


def mean_current(time, current, start, end):
    """Mean of a current over [start, end] by the trapezoid rule."""
    points = [(when, value) for when, value in zip(time, current) if start <= when <= end]
    if len(points) < 2:
        raise DecodeError("too few points to average the supply current")
    area = sum(0.5 * (value + previous) * (when - earlier) for (earlier, previous), (when, value) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def decode(wave):
    en = enable_time(wave)
    high = 0.5 * max(max(wave.en), 1e-3)
    data_edges = crossings(wave.time, wave.data, high)
    start = pattern_start(wave)
    chips = sent_chips(wave, start, 2 * (PREAMBLE_BITS + DATA_BITS))
    sent = bits_of(chips)
    if None in sent or sent[:PREAMBLE_BITS] != [1] * PREAMBLE_BITS:
        raise DecodeError(f"the envelope is not a preamble of ones and a Manchester byte: chips {chips}")
    data_start = start + 2 * PREAMBLE_BITS * CHIP_S
    data_end = data_start + 2 * DATA_BITS * CHIP_S
    delay = recover_delay(data_edges, chip_boundaries(chips, start), data_start)

    received = [None] * DATA_BITS
    if delay is not None:
        for bit in range(DATA_BITS):
            centres = [data_start + (2 * bit + half + 0.5) * CHIP_S + delay for half in (0, 1)]
            if centres[-1] > wave.time[-1]:
                break
            pair = tuple(int(level_at(wave.time, wave.data, centre) > high) for centre in centres)
            received[bit] = {(1, 0): 1, (0, 1): 0}.get(pair)

    wanted = sent[PREAMBLE_BITS:]
    errors = sum(got != want for got, want in zip(received, wanted))
    byte = sum((bit or 0) << (DATA_BITS - 1 - index) for index, bit in enumerate(received))
    sent_byte = sum(bit << (DATA_BITS - 1 - index) for index, bit in enumerate(wanted))
    first = (data_edges[0][0] - en) * 1e3 if data_edges else math.nan
    supply = math.nan
    if wave.supply_current is not None:
        # the source's branch current flows into its plus node, so the supply delivers its negative
        supply = -mean_current(wave.time, wave.supply_current, data_start, min(data_end, wave.time[-1])) * 1e6
    return Result(errors, first, math.nan if delay is None else delay * 1e6, byte, sent_byte, supply)


def first_edge_ms(wave):
    """Time from EN rising to the first DATA edge, in ms; nan if DATA never moves."""
    edges = crossings(wave.time, wave.data, 0.5 * max(max(wave.en), 1e-3))
    return (edges[0][0] - enable_time(wave)) * 1e3 if edges else math.nan

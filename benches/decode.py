import math
import os
import statistics
from dataclasses import dataclass
from pathlib import Path

CHIP_S = 125e-6
PREAMBLE_BITS = 4
DATA_BITS = 8
MAX_LAG_S = 250e-6

CHAIN_COLUMNS = ("time", "v(en)", "v(envelope)", "v(data)", "i(vsupply)", "v(clk)")
POWER_UP_COLUMNS = ("time", "v(en)", "v(data)")


@dataclass
class Waveform:
    time: list
    en: list
    data: list
    envelope: list = None
    supply_current: list = None
    clock: list = None


@dataclass
class Result:
    errors: int
    missing: int
    extra: int
    edges: int
    first_edge_ms: float
    supply_ua: float
    delay_rise_us: float
    delay_fall_us: float
    min_high_us: float
    min_low_us: float
    decoded_byte: int
    sent_byte: int


class DecodeError(Exception):
    pass


def read_columns(path, names):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise DecodeError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    for name in names:
        if header.count(name) != 1:
            raise DecodeError(f"{path} has {header.count(name)} columns {name} (columns: {' '.join(header)})")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise DecodeError(f"{path}:{number}: {len(words)} values for {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DecodeError(f"{path}:{number}: not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise DecodeError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise DecodeError(f"{path} holds no waveform")

    table = dict(zip(header, (list(column) for column in zip(*rows))))
    time = table[header[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise DecodeError(f"{path}: time runs backwards")
    return {name: table[name] for name in names}


def read_waveform(path, names=CHAIN_COLUMNS):
    if names[0] != "time":
        raise ValueError("the first column must be time")
    columns = read_columns(path, names)
    return Waveform(columns["time"], columns["v(en)"], columns["v(data)"], columns.get("v(envelope)"),
                    columns.get("i(vsupply)"), columns.get("v(clk)"))


def crossings(time, values, level):
    """[(time, +1 rising or -1 falling)] where values cross level, interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]), 1 if after >= 0 else -1))
    return found


def rising(time, values, level):
    return [when for when, direction in crossings(time, values, level) if direction > 0]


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


def logic_threshold(wave):
    """Half the supply, taken from the high level of EN."""
    return 0.5 * max(max(wave.en), 1e-3)


def enable_time(wave):
    edges = rising(wave.time, wave.en, logic_threshold(wave))
    if not edges:
        raise DecodeError("EN never rises")
    return edges[0]


def clock_period(wave):
    if wave.clock is None:
        raise DecodeError("the run has no CLK column")
    edges = rising(wave.time, wave.clock, 0.5 * max(wave.clock))
    if len(edges) < 2:
        raise DecodeError("CLK has fewer than two rising edges")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def sent_chips(wave):
    """The start of the pattern and its chips, read off the envelope at each chip centre."""
    if wave.envelope is None:
        raise DecodeError("the run has no envelope column")
    high = 0.5 * max(wave.envelope)
    edges = rising(wave.time, wave.envelope, high) if high > 0 else []
    if not edges:
        raise DecodeError("the envelope never rises, so no pattern was sent")
    start = edges[0]
    count = 2 * (PREAMBLE_BITS + DATA_BITS)
    chips = [int(level_at(wave.time, wave.envelope, start + (index + 0.5) * CHIP_S) > high) for index in range(count)]
    bits = bits_of(chips)
    if None in bits or bits[:PREAMBLE_BITS] != [1] * PREAMBLE_BITS:
        raise DecodeError(f"the envelope is not a preamble of ones and a Manchester byte: chips {chips}")
    return start, chips


def bits_of(chips):
    """Manchester bits (1 as high then low); None where the two chips agree."""
    return [{(1, 0): 1, (0, 1): 0}.get(pair) for pair in zip(chips[0::2], chips[1::2])]


def byte_of(bits):
    return sum((bit or 0) << (len(bits) - 1 - index) for index, bit in enumerate(bits))


def chip_boundaries(chips, start):
    """[(time, direction)] at every change of the sent level, the fall after the last chip included."""
    boundaries, previous = [], 0
    for index, chip in enumerate(chips + [0]):
        if chip != previous:
            boundaries.append((start + index * CHIP_S, 1 if chip else -1))
        previous = chip
    return boundaries


def recover_delays(edges, boundaries, preamble_end):
    """Median lag of each direction's DATA edges behind the latest sent boundary of that direction.

    Only edges whose boundary lies in the preamble count, so a long delay still finds every preamble chip.
    """
    delays = {}
    for direction in (1, -1):
        starts = [when for when, sense in boundaries if sense == direction]
        lags = []
        for when, sense in edges:
            earlier = [boundary for boundary in starts if boundary <= when]
            if sense == direction and earlier and earlier[-1] < preamble_end and when - earlier[-1] <= MAX_LAG_S:
                lags.append(when - earlier[-1])
        delays[direction] = statistics.median(lags) if lags else None
    return delays


def match_edges(edges, boundaries, delays, tolerance):
    """Pair edges with the boundaries they answer, nearest first; returns (missing, extra)."""
    expected = [(when + delays[direction], direction) for when, direction in boundaries if delays[direction] is not None]
    pairs = sorted((abs(edge - target), edge_index, target_index)
                   for edge_index, (edge, sense) in enumerate(edges)
                   for target_index, (target, direction) in enumerate(expected)
                   if sense == direction and abs(edge - target) <= tolerance)
    used_edges, used_targets = set(), set()
    for _, edge_index, target_index in pairs:
        if edge_index not in used_edges and target_index not in used_targets:
            used_edges.add(edge_index)
            used_targets.add(target_index)
    return len(boundaries) - len(used_targets), len(edges) - len(used_edges)


def narrowest_pulses(edges):
    """(narrowest high, narrowest low) between consecutive edges of opposite sense; 0 where there is none."""
    widths = {1: [], -1: []}
    for (when, sense), (later, after) in zip(edges, edges[1:]):
        if after == -sense:
            widths[sense].append(later - when)
    return tuple(min(widths[sense]) if widths[sense] else 0.0 for sense in (1, -1))


def mean_current(time, current, start, end):
    """Mean of a current over [start, end] by the trapezoid rule."""
    points = [(when, value) for when, value in zip(time, current) if start <= when <= end]
    if len(points) < 2:
        raise DecodeError("too few points to average the supply current")
    area = sum(0.5 * (value + previous) * (when - earlier) for (earlier, previous), (when, value) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def decode(wave):
    if wave.supply_current is None:
        raise DecodeError("the run has no supply current column")
    period = clock_period(wave)
    enable = enable_time(wave)
    start, chips = sent_chips(wave)
    boundaries = chip_boundaries(chips, start)
    end = start + len(chips) * CHIP_S
    if wave.time[-1] < boundaries[-1][0] + MAX_LAG_S + period:
        raise DecodeError(f"the run ends at {wave.time[-1] * 1e3:.4f} ms, before the last chip can reach DATA")

    # the first edge after EN and ahead of the pattern is the blanking's release, not a chip
    edges = crossings(wave.time, wave.data, logic_threshold(wave))
    first_boundary = boundaries[0][0]
    release = next((edge for edge in edges if edge[0] > enable), None)
    if release is not None and release[0] >= first_boundary:
        release = None
    early = [edge for edge in edges if edge[0] < first_boundary and edge is not release]
    judged = [edge for edge in edges if edge[0] >= first_boundary]

    delays = recover_delays(judged, boundaries, start + 2 * PREAMBLE_BITS * CHIP_S)
    known = [delay for delay in delays.values() if delay is not None]

    # a line whose two delays average a chip or more has slipped against the pattern (a whole
    # line one chip late recovers as a longer delay), so none of its edges is matched
    usable = delays
    if len(known) == 2 and sum(known) / 2 >= CHIP_S:
        usable = {1: None, -1: None}
    missing, extra = match_edges(judged, boundaries, usable, period)
    extra += len(early)

    # pulses after the release, so the blanking's own edge bounds none of them
    after_release = [edge for edge in edges if edge[0] > enable and edge is not release]
    if release is not None:
        after_release = [edge for edge in after_release if edge[0] > release[0]]
    min_high, min_low = narrowest_pulses(after_release)

    shift = sum(known) / len(known) if known else 0.0
    threshold = logic_threshold(wave)
    received = [int(level_at(wave.time, wave.data, start + (index + 0.5) * CHIP_S + shift) > threshold)
                for index in range(len(chips))]

    # the source's branch current flows into its plus node, so the supply delivers its negative
    supply = -mean_current(wave.time, wave.supply_current, start, end) * 1e6

    return Result(
        errors=missing + extra,
        missing=missing,
        extra=extra,
        edges=len(edges) - (release is not None),
        first_edge_ms=(edges[0][0] - enable) * 1e3 if edges else math.nan,
        supply_ua=supply,
        delay_rise_us=math.nan if delays[1] is None else delays[1] * 1e6,
        delay_fall_us=math.nan if delays[-1] is None else delays[-1] * 1e6,
        min_high_us=min_high * 1e6,
        min_low_us=min_low * 1e6,
        decoded_byte=byte_of(bits_of(received)[PREAMBLE_BITS:]),
        sent_byte=byte_of(bits_of(chips)[PREAMBLE_BITS:]),
    )


def first_edge_ms(wave):
    """Time from EN rising to the first DATA edge, in ms; nan if DATA never moves."""
    edges = crossings(wave.time, wave.data, logic_threshold(wave))
    return (edges[0][0] - enable_time(wave)) * 1e3 if edges else math.nan


def run_folder():
    """The run folder that signoff names for a post script, else the current one."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def gather(groups):
    """(figures, errors) from [(label, measure)]; a group that can't be measured gives an error in place of its figures."""
    figures, errors = {}, []
    for label, measure in groups:
        try:
            figures.update(measure())
        except DecodeError as error:
            errors.append(f"{label}: {error}")
    return figures, errors


def report(script, figures, errors, digits=7):
    """Prints name = value lines, then the errors; the exit status is 1 if there was any."""
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")
    for error in errors:
        print(f"error: {script}: {error}")
    return 1 if errors else 0

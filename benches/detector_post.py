import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from decode import DecodeError, crossings, gather, level_at, read_columns, report, run_folder  # noqa: E402

COLUMNS = ("time", "v(vsig)", "v(vthr)", "v(vcm)", "v(vdd)", "v(envelope)", "v(vrest)")
RUN_END_S = 7650e-6

REST_5MV = (1300e-6, 1400e-6)
HIGH_5MV = (1700e-6, 1800e-6)
RIPPLE_5MV = (1760e-6, 1800e-6)
REST_10MV = (2100e-6, 2200e-6)
HIGH_10MV = (2500e-6, 2600e-6)

# vsig stays below vthr past the end of an off chip until the carrier has rung up again, so each
# single off chip is judged together with the carrier chip after it
CHIPS_S = 2900e-6
OFF_CHIPS = {1: (3025e-6, 3275e-6), 3: (3275e-6, 3525e-6), 5: (3525e-6, 3775e-6), 11: (4275e-6, 4525e-6)}
PREAMBLE_ON_S = (2900e-6, 3150e-6, 3400e-6, 3650e-6)
PREAMBLE_OFF_S = (3025e-6, 3275e-6, 3525e-6, 3775e-6)

# the comparator decides against rest + k (vthr - rest); each single off chip is timed from the
# carrier's stop until vsig first falls below that level, within the off chip and the carrier chip after it
SINGLE_OFF_S = {"100mv": (3025e-6, 3275e-6, 3525e-6, 4275e-6), "30mv": (6125e-6, 6375e-6, 6625e-6, 7375e-6)}
WEIGHTS = {"k40": 0.4, "k50": 0.5, "k70": 0.7}
FALL_WINDOW_S = 250e-6

# fall rates are taken on the bench's own 0.25 us grid, over one carrier period
GRID_S = 0.25e-6
CARRIER_S = 8e-6


def window(time, values, start, end):
    """(times, values) over [start, end], interpolated at both ends."""
    if start < time[0] or end > time[-1] or end <= start:
        raise DecodeError(f"the window {start * 1e6:.2f} to {end * 1e6:.2f} us is not inside the run "
                          f"({time[0] * 1e6:.2f} to {time[-1] * 1e6:.2f} us)")
    inside = [index for index, when in enumerate(time) if start < when < end]
    times = [start] + [time[index] for index in inside] + [end]
    levels = [level_at(time, values, start)] + [values[index] for index in inside] + [level_at(time, values, end)]
    return times, levels


def average(time, values, start, end):
    times, levels = window(time, values, start, end)
    area = sum(0.5 * (before + after) * (later - earlier)
               for earlier, later, before, after in zip(times, times[1:], levels, levels[1:]))
    return area / (end - start)


def peak_to_peak(time, values, start, end):
    _, levels = window(time, values, start, end)
    return max(levels) - min(levels)


def highest(time, values, start, end):
    return max(window(time, values, start, end)[1])


def time_below(time, difference, start, end):
    """Time within [start, end] that the difference spends below zero, crossings interpolated."""
    times, levels = window(time, difference, start, end)
    total = 0.0
    for earlier, later, before, after in zip(times, times[1:], levels, levels[1:]):
        if before < 0 and after < 0:
            total += later - earlier
        elif (before < 0) != (after < 0):
            share = before / (before - after)
            total += (share if before < 0 else 1 - share) * (later - earlier)
    return total


def first_crossing(edges, start, direction):
    """The first of the (time, direction) edges at or after start in the given direction."""
    for when, sense in edges:
        if when >= start and sense == direction:
            return when
    edge = "rises through" if direction > 0 else "falls through"
    raise DecodeError(f"vsig never {edge} vthr after {start * 1e6:.0f} us")


def first_below(time, difference, start, end):
    """The first time within [start, end] at which the difference falls below zero, or None."""
    times, levels = window(time, difference, start, end)
    if levels[0] < 0:
        return start
    for earlier, later, before, after in zip(times, times[1:], levels, levels[1:]):
        if after < 0:
            return earlier + before / (before - after) * (later - earlier)
    return None


def weighted_falls(columns):
    time, vsig, vthr, vrest = columns["time"], columns["v(vsig)"], columns["v(vthr)"], columns["v(vrest)"]
    figures = {}
    for weight_name, weight in WEIGHTS.items():
        difference = [signal - rest - weight * (threshold - rest) for signal, threshold, rest in zip(vsig, vthr, vrest)]
        for amplitude, starts in SINGLE_OFF_S.items():
            falls = []
            for number, start in enumerate(starts, start=1):
                when = first_below(time, difference, start, start + FALL_WINDOW_S)
                if when is not None:
                    falls.append((when - start) * 1e6)
                    figures[f"fall_{amplitude}_{weight_name}_chip{number}_us"] = falls[-1]
            figures[f"missed_{amplitude}_{weight_name}"] = len(starts) - len(falls)
            if falls:
                figures[f"fall_{amplitude}_{weight_name}_us"] = max(falls)
    return figures


def resample(time, values, grid):
    """Linear interpolation onto a rising grid inside the run, in one pass."""
    result, index = [], 0
    for when in grid:
        while index < len(time) - 2 and time[index + 1] < when:
            index += 1
        span = time[index + 1] - time[index]
        share = 0.0 if span == 0 else (when - time[index]) / span
        result.append(values[index] + share * (values[index + 1] - values[index]))
    return result


def steepest_fall(time, values):
    """The largest fall over one carrier period that ends in the chips, in mV/us."""
    lag = round(CARRIER_S / GRID_S)
    first = int((CHIPS_S - CARRIER_S) / GRID_S + 1e-6) + 1
    last = int(time[-1] / GRID_S + 1e-6)
    if last - first < lag:
        raise DecodeError("the run ends before one carrier period of chips")
    grid = [index * GRID_S for index in range(first, last + 1)]
    levels = resample(time, values, grid)
    fall = max(earlier - later for earlier, later in zip(levels, levels[lag:]))
    return fall * 1e3 / (CARRIER_S * 1e6)


def steps(columns):
    time, vsig = columns["time"], columns["v(vsig)"]
    rest = average(time, vsig, *REST_5MV)
    return {
        "step_5mv": (average(time, vsig, *HIGH_5MV) - rest) * 1e3,
        "step_10mv": (average(time, vsig, *HIGH_10MV) - average(time, vsig, *REST_10MV)) * 1e3,
        "ripple_5mv": peak_to_peak(time, vsig, *RIPPLE_5MV) * 1e3 / 2,
        "vsig_rest": rest,
    }


def strong_chips(columns):
    time, vsig, vthr = columns["time"], columns["v(vsig)"], columns["v(vthr)"]
    difference = [signal - threshold for signal, threshold in zip(vsig, vthr)]
    below = {chip: time_below(time, difference, *span) * 1e6 for chip, span in OFF_CHIPS.items()}
    figures = {f"strong_chip{chip}_us": value for chip, value in below.items()}
    figures["strong_below_us"] = min(below.values())
    figures["strong_vsig_max"] = highest(time, vsig, CHIPS_S, RUN_END_S)
    figures["strong_vthr_max"] = highest(time, vthr, CHIPS_S, RUN_END_S)
    return figures


def preamble(columns):
    difference = [signal - threshold for signal, threshold in zip(columns["v(vsig)"], columns["v(vthr)"])]
    edges = crossings(columns["time"], difference, 0.0)
    rises = [(first_crossing(edges, start, 1) - start) * 1e6 for start in PREAMBLE_ON_S]
    falls = [(first_crossing(edges, start, -1) - start) * 1e6 for start in PREAMBLE_OFF_S]
    figures = {f"on{number}_us": value for number, value in enumerate(rises, start=1)}
    figures |= {f"off{number}_us": value for number, value in enumerate(falls, start=1)}
    figures["first_on_early_us"] = sum(rises[1:]) / len(rises[1:]) - rises[0]
    figures["first_off_late_us"] = falls[0] - sum(falls[1:]) / len(falls[1:])
    return figures


def fall_rates(columns):
    peak = [min(supply, common + envelope)
            for supply, common, envelope in zip(columns["v(vdd)"], columns["v(vcm)"], columns["v(envelope)"])]
    return {
        "fall_mv_per_us": steepest_fall(columns["time"], columns["v(vsig)"]),
        "envelope_mv_per_us": steepest_fall(columns["time"], peak),
    }


GROUPS = {
    "steps and ripple": steps,
    "time below vthr": strong_chips,
    "preamble crossings": preamble,
    "fall rates": fall_rates,
    "falls below rest + k (vthr - rest)": weighted_falls,
}


def measure(columns):
    """(figures, errors); a group that can't be measured gives an error in place of its figures."""
    end = columns["time"][-1]
    if end < RUN_END_S * (1 - 1e-9):
        return {}, [f"the run ends at {end * 1e6:.2f} us, before {RUN_END_S * 1e6:.0f} us"]
    return gather((title, lambda group=group: group(columns)) for title, group in GROUPS.items())


def main():
    try:
        figures, errors = measure(read_columns(run_folder() / "detector.txt", COLUMNS))
    except (DecodeError, OSError, UnicodeDecodeError) as error:
        figures, errors = {}, [str(error)]
    return report("detector_post", figures, errors)


if __name__ == "__main__":
    sys.exit(main())

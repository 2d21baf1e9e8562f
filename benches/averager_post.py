import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from decode import DecodeError, crossings, gather, level_at, read_columns, report, rising, run_folder  # noqa: E402

COLUMNS = ("time", "v(en)", "v(vdd)", "v(vsig)", "v(vthr)", "i(vdd_avg)")
RUN_END_S = 10e-3

# va is stepped up by 20 mV at 3 ms and back at 5 ms, then bursts from 7 ms to 8.001 ms
REST = (2.9e-3, 3e-3)
STEP_UP_S = 3e-3
HIGH = (4.9e-3, 5e-3)
STEP_DOWN_S = 5e-3
LOW = (6.9e-3, 7e-3)
BURST = (7e-3, 8e-3)
BURST_END_S = 8.001e-3
BAND = 5e-3

# The time constant is taken between the 50% and 86.47% points of a step. On an exponential
# they lie ln(0.5/0.1353) time constants apart whatever the detector's delay.
LATE_SHARE = 0.8647


def average(time, values, start, end):
    """Mean over [start, end] by the trapezoid rule, interpolated at both ends."""
    if start < time[0] or end > time[-1] or end <= start:
        raise DecodeError(f"the window {start * 1e3:.3f} to {end * 1e3:.3f} ms is not inside the run")
    inside = [index for index, when in enumerate(time) if start < when < end]
    times = [start] + [time[index] for index in inside] + [end]
    levels = [level_at(time, values, start)] + [values[index] for index in inside] + [level_at(time, values, end)]
    area = sum(0.5 * (before + after) * (later - earlier)
               for earlier, later, before, after in zip(times, times[1:], levels, levels[1:]))
    return area / (end - start)


def highest(time, values, start, end):
    if start < time[0] or end > time[-1]:
        raise DecodeError(f"the window {start * 1e3:.3f} to {end * 1e3:.3f} ms is not inside the run")
    inside = [value for when, value in zip(time, values) if start < when < end]
    return max(inside + [level_at(time, values, start), level_at(time, values, end)])


def enable_time(time, en, supply):
    edges = rising(time, en, 0.5 * max(supply))
    if not edges:
        raise DecodeError("en never rises")
    return edges[0]


def last_exit(time, values, low, high, start, end):
    """When values last enter [low, high] within [start, end], interpolated; None if never outside."""
    indices = [index for index, when in enumerate(time) if start <= when <= end]
    outside = [index for index in indices if not low <= values[index] <= high]
    if not outside:
        return None
    last = outside[-1]
    if last == indices[-1]:
        raise DecodeError(f"still outside at {time[last] * 1e3:.3f} ms")
    edge = low if values[last] < low else high
    share = (values[last] - edge) / (values[last] - values[last + 1])
    return time[last] + share * (time[last + 1] - time[last])


def time_constant(time, vthr, start, end, initial, final):
    """From the 50% and the late crossing of a step in vthr from initial to final within [start, end]."""
    direction = 1 if final > initial else -1
    half = initial + 0.5 * (final - initial)
    late = initial + LATE_SHARE * (final - initial)
    times = []
    for level in (half, late):
        found = [when for when, sense in crossings(time, vthr, level) if start <= when <= end and sense == direction]
        if not found:
            raise DecodeError(f"vthr never reaches {level:.5f} V between {start * 1e3:g} and {end * 1e3:g} ms")
        times.append(found[0])
    return (times[1] - times[0]) / math.log(0.5 / (1 - LATE_SHARE)) * 1e6


def rest(columns):
    time, vsig, vthr = columns["time"], columns["v(vsig)"], columns["v(vthr)"]
    return {
        "offset_mv": (average(time, vthr, *REST) - average(time, vsig, *REST)) * 1e3,
        # the source's branch current flows into its plus node, so the supply delivers its negative
        "supply_na": -average(time, columns["i(vdd_avg)"], *REST) * 1e9,
    }


def settling(columns):
    time = columns["time"]
    enable = enable_time(time, columns["v(en)"], columns["v(vdd)"])
    difference = [threshold - signal for signal, threshold in zip(columns["v(vsig)"], columns["v(vthr)"])]
    try:
        settled = last_exit(time, difference, -BAND, BAND, 0.0, STEP_UP_S)
    except DecodeError:
        raise DecodeError(f"vthr not within 5 mV of vsig by {STEP_UP_S * 1e3:g} ms") from None
    return {"settle_us": 0.0 if settled is None else (max(settled, enable) - enable) * 1e6}


def step(columns):
    time, vsig = columns["time"], columns["v(vsig)"]
    return {"step_mv": (average(time, vsig, *HIGH) - average(time, vsig, *REST)) * 1e3}


def tau_up(columns):
    time, vthr = columns["time"], columns["v(vthr)"]
    initial, final = average(time, vthr, *REST), average(time, vthr, *HIGH)
    if final <= initial:
        raise DecodeError("vthr did not follow the step up")
    return {"tau_us": time_constant(time, vthr, STEP_UP_S, STEP_DOWN_S, initial, final)}


def tau_down(columns):
    time, vthr = columns["time"], columns["v(vthr)"]
    initial, final = average(time, vthr, *HIGH), average(time, vthr, *LOW)
    if final >= initial:
        raise DecodeError("vthr did not follow the step down")
    return {"tau_down_us": time_constant(time, vthr, STEP_DOWN_S, LOW[1], initial, final)}


def burst(columns):
    time, vsig = columns["time"], columns["v(vsig)"]
    return {"burst_mv": (highest(time, vsig, *BURST) - average(time, vsig, *LOW)) * 1e3}


def release(columns):
    time = columns["time"]
    difference = [signal - threshold for signal, threshold in zip(columns["v(vsig)"], columns["v(vthr)"])]
    try:
        below = last_exit(time, difference, -math.inf, 0.0, BURST[1], time[-1])
    except DecodeError:
        raise DecodeError("vsig still above vthr at the end of the run") from None
    if below is None:
        raise DecodeError("vsig not above vthr at the end of the burst")
    return {"return_us": (below - BURST_END_S) * 1e6}


def recovery(columns):
    # rest is vsig's level before the burst, not vthr's own, so the averager's offset (0.1 to
    # 0.75 mV) sits inside the 5 mV band
    time, vthr = columns["time"], columns["v(vthr)"]
    before = average(time, columns["v(vsig)"], *LOW)
    try:
        back = last_exit(time, vthr, before - BAND, before + BAND, BURST[1], time[-1])
    except DecodeError:
        raise DecodeError("vthr not back within 5 mV of rest at the end of the run") from None
    if back is None:
        raise DecodeError("vthr not more than 5 mV from rest at the end of the burst")
    return {"recover_us": (back - BURST_END_S) * 1e6}


GROUPS = {
    ("offset_mv", "supply_na"): rest,
    ("settle_us",): settling,
    ("step_mv",): step,
    ("tau_us",): tau_up,
    ("tau_down_us",): tau_down,
    ("burst_mv",): burst,
    ("return_us",): release,
    ("recover_us",): recovery,
}


def measure(columns):
    """(figures, errors); a group that can't be measured gives an error in place of its figures."""
    end = columns["time"][-1]
    if end < RUN_END_S * (1 - 1e-9):
        return {}, [f"the run ends at {end * 1e3:.3f} ms, before {RUN_END_S * 1e3:g} ms"]
    return gather((f"no {', '.join(names)}", lambda group=group: group(columns)) for names, group in GROUPS.items())


def main():
    try:
        figures, errors = measure(read_columns(run_folder() / "averager.txt", COLUMNS))
    except (DecodeError, OSError, UnicodeDecodeError) as error:
        figures, errors = {}, [str(error)]
    return report("averager_post", figures, errors)


if __name__ == "__main__":
    sys.exit(main())

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from decode import DecodeError, crossings, gather, level_at, read_columns, report, run_folder  # noqa: E402

PHASE_COLUMNS = ("time", "v(clk)", "v(xcmp.clk_buf)", "v(xcmp.fb1)", "v(xcmp.fb1_b)", "v(xcmp.fb23)",
                 "v(xcmp.sample)", "v(xcmp.sample_b)", "v(xcmp.ph2)", "v(xcmp.ph2_b)")
LEVEL_COLUMNS = ("time", "v(sig_source)", "v(vsig)", "v(vthr)", "v(xcmp.in1)", "v(xcmp.pbias1)", "v(xcmp.nbias1)",
                 "v(xcmp.pbias)", "v(xcmp.nbias)", "flop_slave")

# decisions of the bench, in order
AFTER_HIGH, AFTER_LOW, MEASURED, WITHOUT_TOFF, HIGHER = range(5)

LEAD_S = 20e-9
GUARD_S = 50e-9
EARLY_S = 1e-6
SETTLED_V = 10e-6
VSIG_MOVED_V = 0.1e-3
MIN_STEP_V = 1e-3
TAU_FROM = 0.1

TIMING = ("sample_ns", "gap_fb23_ns", "gap_sample_ns", "gap_ph2_ns", "gap_ph2_b_ns", "gap_fb1_on_ns",
          "gap_sample_on_ns", "gap_sample_b_on_ns", "gap_ns", "hold_ns", "flop_clock_ns")
AUTO_ZERO = ("tau_after_high_us", "tau_after_low_us", "tau_us", "settle_us")
PARTS = ("gain", "toff_uv", "first_switch_uv", "switches_uv", "droop_uv", "parts_uv")
BIAS = ("pbias1_drift_uv", "nbias1_drift_uv", "pbias_drift_uv", "nbias_drift_uv")
SLAVE = ("slave_droop_mv",)


class Clock:
    def __init__(self, phases):
        time, clock = phases["time"], phases["v(clk)"]
        self.vdd = max(clock)
        if self.vdd <= 0:
            raise DecodeError("CLK never rises above 0 V")
        edges = crossings(time, clock, self.vdd / 2)
        self.falls = [when for when, sense in edges if sense < 0]
        self.rises = [when for when, sense in edges if sense > 0]

    def fall(self, decision):
        if decision >= len(self.falls):
            raise DecodeError(f"CLK falls {len(self.falls)} times, so decision {decision + 1} is not in the run")
        return self.falls[decision]

    def rise(self, decision):
        """The CLK rise that ends a decision."""
        later = [when for when in self.rises if when > self.fall(decision)]
        if not later:
            raise DecodeError(f"the run ends before CLK rises after decision {decision + 1}")
        return later[0]


def edge(columns, name, level, sense, after):
    """First crossing of level in the direction sense (+1 rising, -1 falling) after a time."""
    for when, direction in crossings(columns["time"], columns[name], level):
        if when > after and direction == sense:
            return when
    word = "rise" if sense > 0 else "fall"
    raise DecodeError(f"{name} does not {word} through {level:.3f} V after {after * 1e6:.4f} us")


def at(columns, name, when):
    return level_at(columns["time"], columns[name], when)


def timing(phases, clock):
    low, half, high = clock.vdd / 10, clock.vdd / 2, 9 * clock.vdd / 10
    figures = {}

    # phase 1 to phase 2
    fall = clock.fall(MEASURED)
    start = fall - LEAD_S
    fb1_10 = edge(phases, "v(xcmp.fb1)", low, -1, start)
    fb23_10 = edge(phases, "v(xcmp.fb23)", low, -1, start)
    sample_10 = edge(phases, "v(xcmp.sample)", low, -1, start)
    sample_b_90 = edge(phases, "v(xcmp.sample_b)", high, 1, start)
    figures["sample_ns"] = edge(phases, "v(xcmp.fb1)", half, -1, start) - fall
    figures["gap_fb23_ns"] = edge(phases, "v(xcmp.fb23)", half, -1, start) - fb1_10
    figures["gap_sample_ns"] = edge(phases, "v(xcmp.sample)", half, -1, start) - fb23_10
    figures["gap_ph2_ns"] = edge(phases, "v(xcmp.ph2)", half, 1, start) - sample_10
    figures["gap_ph2_b_ns"] = edge(phases, "v(xcmp.ph2_b)", half, -1, start) - sample_b_90

    # phase 2 to phase 1
    rise = clock.rise(MEASURED)
    start = rise - LEAD_S
    clk_buf = edge(phases, "v(xcmp.clk_buf)", half, 1, start)
    ph2_10 = edge(phases, "v(xcmp.ph2)", low, -1, start)
    ph2_b_90 = edge(phases, "v(xcmp.ph2_b)", high, 1, start)
    figures["gap_fb1_on_ns"] = edge(phases, "v(xcmp.fb1)", half, 1, start) - ph2_10
    figures["gap_sample_on_ns"] = edge(phases, "v(xcmp.sample)", half, 1, start) - ph2_10
    figures["gap_sample_b_on_ns"] = edge(phases, "v(xcmp.sample_b)", half, -1, start) - ph2_b_90
    figures["gap_ns"] = min(figures[name] for name in figures if name.startswith("gap_"))
    figures["hold_ns"] = edge(phases, "v(xcmp.ph2)", half, -1, start) - clk_buf
    figures["flop_clock_ns"] = clk_buf - rise
    return {name: value * 1e9 for name, value in figures.items()}


def settled_at(time, distance, level, start, end):
    """The time after which distance stays below level, within [start, end]."""
    inside = [index for index, when in enumerate(time) if start <= when <= end]
    if not inside:
        raise DecodeError(f"no time point between {start * 1e6:.4f} and {end * 1e6:.4f} us")
    beyond = [index for index in inside if distance[index] >= level]
    if not beyond:
        return start
    last = beyond[-1]
    if last == inside[-1]:
        raise DecodeError(f"in1 is still {distance[last] * 1e3:.4f} mV from its phase 1 end value at "
                          f"{time[last] * 1e6:.4f} us, against {level * 1e3:.4f} mV")
    share = (distance[last] - level) / (distance[last] - distance[last + 1])
    return time[last] + share * (time[last + 1] - time[last])


def auto_zero(levels, clock, decision):
    """Time constant and 10 uV settling time of in1 in the phase 1 after a decision, in seconds."""
    time, in1 = levels["time"], levels["v(xcmp.in1)"]
    rise = clock.rise(decision)
    end = clock.fall(decision + 1) - GUARD_S
    final = at(levels, "v(xcmp.in1)", end)
    step = abs(at(levels, "v(xcmp.in1)", rise) - final)
    if step < MIN_STEP_V:
        raise DecodeError(f"in1 starts phase 1 only {step * 1e3:.4f} mV from its end value")
    distance = [abs(value - final) for value in in1]

    # read the time constant before the source steps VSIG for the next decision, because in1
    # follows that step too. The source is watched since VSIG itself moves at the rise, when the
    # plate shares its charge.
    source = at(levels, "v(sig_source)", rise)
    moved = [when for when, value in zip(time, levels["v(sig_source)"])
             if rise < when < end and abs(value - source) > VSIG_MOVED_V]
    quiet = moved[0] if moved else end

    # tau: from in1's last crossing of 10% of its step toward the phase 1 end value to its last
    # crossing of 10%/e, one time constant apart on an exponential. Both levels lie past the charge
    # sharing of the first nanoseconds and above the slower tail of the bias lines.
    first = settled_at(time, distance, TAU_FROM * step, rise, quiet)
    second = settled_at(time, distance, TAU_FROM * step / math.e, rise, quiet)
    return second - first, settled_at(time, distance, SETTLED_V, rise, end) - rise


def auto_zero_figures(levels, clock):
    tau_high, settle_high = auto_zero(levels, clock, AFTER_HIGH)
    tau_low, settle_low = auto_zero(levels, clock, AFTER_LOW)
    return {"tau_after_high_us": tau_high * 1e6, "tau_after_low_us": tau_low * 1e6,
            "tau_us": max(tau_high, tau_low) * 1e6, "settle_us": max(settle_high, settle_low) * 1e6}


def phase2_start(phases, clock, decision):
    return edge(phases, "v(xcmp.ph2)", clock.vdd / 2, 1, clock.fall(decision) - LEAD_S)


def decision_levels(phases, levels, clock, decision):
    """Input (VSIG minus VTHR as sampled), in1 at the end of phase 1 and 1 us into phase 2."""
    fall = clock.fall(decision)
    early = phase2_start(phases, clock, decision) + EARLY_S
    return (at(levels, "v(vsig)", fall) - at(levels, "v(vthr)", fall),
            at(levels, "v(xcmp.in1)", fall - GUARD_S), at(levels, "v(xcmp.in1)", early))


def parts(phases, levels, clock):
    measured = decision_levels(phases, levels, clock, MEASURED)
    without_toff = decision_levels(phases, levels, clock, WITHOUT_TOFF)
    higher = decision_levels(phases, levels, clock, HIGHER)

    # in1 per volt of input, from the two decisions with TOFF
    difference = higher[0] - measured[0]
    if abs(difference) < MIN_STEP_V:
        raise DecodeError(f"the inputs of decisions {MEASURED + 1} and {HIGHER + 1} differ by only "
                          f"{difference * 1e3:.4f} mV")
    gain = ((higher[1] - higher[2]) - (measured[1] - measured[2])) / difference
    if gain <= 0:
        raise DecodeError(f"in1 moves {gain:.4f} V per volt of input")

    def referred(decision):
        sampled, end, early = decision
        return (early - end) / gain + sampled

    # first feedback switch with its dummy: in1 from before the CLK edge until fb23 leaves its
    # rail, because on a scale of nanoseconds the loop does not hold in1 while fb1 moves
    start = clock.fall(MEASURED) - LEAD_S
    high = 9 * clock.vdd / 10
    second = edge(phases, "v(xcmp.fb23)", high, -1, start)
    if edge(phases, "v(xcmp.fb1_b)", high, 1, start) > second:
        raise DecodeError("the dummy's gate is not up before fb23 falls")
    first_switch = (at(levels, "v(xcmp.in1)", second) - at(levels, "v(xcmp.in1)", start)) / gain

    early = phase2_start(phases, clock, MEASURED) + EARLY_S
    late = clock.rise(MEASURED) - GUARD_S
    droop = (at(levels, "v(xcmp.in1)", late) - at(levels, "v(xcmp.in1)", early)) / gain
    toff = referred(measured) - referred(without_toff)
    switches = referred(without_toff)
    return {"gain": gain, "toff_uv": toff * 1e6, "first_switch_uv": first_switch * 1e6,
            "switches_uv": switches * 1e6, "droop_uv": droop * 1e6,
            "parts_uv": (toff + switches + droop) * 1e6}


def bias_drift(phases, levels, clock):
    early = phase2_start(phases, clock, MEASURED) + EARLY_S
    late = clock.rise(MEASURED) - GUARD_S
    return {f"{line}_drift_uv": (at(levels, f"v(xcmp.{line})", late) - at(levels, f"v(xcmp.{line})", early)) * 1e6
            for line in ("pbias1", "nbias1", "pbias", "nbias")}


def slave_droop(levels, clock):
    """The slave over CLK low of the second decision, holding the first's high at CMP."""
    start = clock.fall(AFTER_LOW) + GUARD_S
    end = clock.rise(AFTER_LOW) - GUARD_S
    slave = "flop_slave"
    return {"slave_droop_mv": (at(levels, slave, end) - at(levels, slave, start)) * 1e3}


def measure(folder):
    """Figures and error lines from the files that the deck wrote in folder."""
    figures, errors = {}, []
    try:
        phases = read_columns(folder / "phases.txt", PHASE_COLUMNS)
        levels = read_columns(folder / "levels.txt", LEVEL_COLUMNS)
        clock = Clock(phases)
    except (DecodeError, OSError, UnicodeDecodeError) as error:
        names = TIMING + AUTO_ZERO + PARTS + BIAS + SLAVE
        return figures, [f"{', '.join(names)}: {error}"]

    groups = ((TIMING, lambda: timing(phases, clock)),
              (AUTO_ZERO, lambda: auto_zero_figures(levels, clock)),
              (PARTS, lambda: parts(phases, levels, clock)),
              (BIAS, lambda: bias_drift(phases, levels, clock)),
              (SLAVE, lambda: slave_droop(levels, clock)))
    more, failed = gather((", ".join(names), step) for names, step in groups)
    figures.update(more)
    return figures, errors + failed


def main():
    figures, errors = measure(run_folder())
    return report("timing_post", figures, errors, digits=6)


if __name__ == "__main__":
    sys.exit(main())

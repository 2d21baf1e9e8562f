"""Replays a chain run's vsig against other slicing thresholds, at 16 CLK phases.

usage: python3 model/threshold_replay.py RUN_FOLDER [RUN_FOLDER ...]
       python3 model/threshold_replay.py --grid [--offset MV] [--rest-error MV] RUN_FOLDER [...]

RUN_FOLDER holds the chain bench's data.txt and nodes.txt. vsig does not depend on the
threshold (the averager loads it only through a gate), so each threshold is applied to the
run's own vsig, sampled on the CLK falling edges of each phase and passed to DATA on the next
rising edge, and judged by the chain's own decoder.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decode  # noqa: E402

CLK_HZ = 32768
FIRST_CLK_S = 20e-6
PHASES = 16
STEP_S = 0.25e-6
OFFSET_V = 0.55e-3
NODE_COLUMNS = ("time", "v(xdut.vsig)", "v(xdut.vthr)")
SHARES = (0.4, 0.5, 0.6, 0.7, 0.8)
AVERAGES_US = (125, 150, 175, 200, 225, 250, 275, 300, 325)
MIN_PULSE_S = 62.5e-6

# the bench's own CLK starts at FIRST_CLK_S, which is phase 0 here
BENCH_PHASE = 0


def uniform(time, values, start, stop, step=STEP_S):
    count = int((stop - start) / step)
    grid = [start + index * step for index in range(count + 1)]
    return grid, [decode.level_at(time, values, when) for when in grid]


def averaged(grid, vsig, tau, settled_until):
    """First-order average of vsig with time constant tau, starting settled at rest."""
    out, level = [], None
    share = 1 - math.exp(-(grid[1] - grid[0]) / tau)
    for when, value in zip(grid, vsig):
        level = value if level is None or when < settled_until else level + share * (value - level)
        out.append(level)
    return out


def data_edges(grid, vsig, vthr, delay, offset=OFFSET_V):
    """DATA edges of an ideal sampler: decided on each CLK fall, passed on the next rise."""
    period = 1 / CLK_HZ
    fall = FIRST_CLK_S + delay + period / 2
    while fall < grid[0]:
        fall += period
    edges, previous = [], None
    while fall + period / 2 < grid[-1]:
        index = int(round((fall - grid[0]) / (grid[1] - grid[0])))
        decision = vsig[index] > vthr[index] + offset
        if previous is not None and decision != previous:
            edges.append((fall + period / 2, 1 if decision else -1))
        previous = decision
        fall += period
    return edges


def errors(edges, boundaries, start):
    judged = [edge for edge in edges if edge[0] >= boundaries[0][0]]
    delays = decode.recover_delays(judged, boundaries, start + 2 * decode.PREAMBLE_BITS * decode.CHIP_S)
    if None in delays.values():
        return len(boundaries) + len(judged)
    missing, extra = decode.match_edges(judged, boundaries, delays, 1 / CLK_HZ)
    return missing + extra


def sweep(grid, vsig, vthr, boundaries, start, offset=OFFSET_V):
    period = 1 / CLK_HZ
    return [errors(data_edges(grid, vsig, vthr, phase * period / PHASES, offset), boundaries, start)
            for phase in range(PHASES)]


def judged_phase(grid, vsig, vthr, boundaries, start, phase, offset):
    """(errors, narrowest pulse) at one CLK phase, pulses taken from the first sent boundary on."""
    edges = data_edges(grid, vsig, vthr, phase / CLK_HZ / PHASES, offset)
    narrowest = min(decode.narrowest_pulses([edge for edge in edges if edge[0] >= boundaries[0][0]]))
    return errors(edges, boundaries, start), narrowest


def weighted(rest, average, share):
    """The comparator's threshold: rest + k (average - rest)."""
    return [rest + share * (value - rest) for value in average]


def grid_table(grid, vsig, boundaries, start, offset, rest_errors, bench_phase=None):
    """{(k, tau_us): (failing phases of the worst rest error, bench phase passes)} over SHARES and AVERAGES_US.

    A phase fails with any error or a DATA pulse narrower than half a chip.
    """
    rest = decode.level_at(grid, vsig, start - 10e-6)
    table = {}
    for tau_us in AVERAGES_US:
        average = averaged(grid, vsig, tau_us * 1e-6, start - 100e-6)
        for share in SHARES:
            worst, bench_ok = 0, True
            for rest_error in rest_errors:
                threshold = weighted(rest + rest_error, average, share)
                failing = 0
                for phase in range(PHASES):
                    count, narrowest = judged_phase(grid, vsig, threshold, boundaries, start, phase, offset)
                    bad = count > 0 or narrowest < MIN_PULSE_S
                    failing += bad
                    if bad and phase == bench_phase:
                        bench_ok = False
                worst = max(worst, failing)
            table[(share, tau_us)] = (worst, bench_ok)
    return table


def thresholds(grid, vsig, vthr_run, start):
    """Named thresholds: the run's own, first-order averages, ideal and proportional ones."""
    rest = decode.level_at(grid, vsig, start - 10e-6)
    window = [value for when, value in zip(grid, vsig) if start + 1e-3 <= when <= start + 3e-3]
    middle = sum(window) / len(window)
    first_chip = [start <= when < start + decode.CHIP_S for when in grid]

    found = {"run's own vthr": vthr_run}
    for tau_us in (150, 200, 243, 325, 400):
        found[f"average, tau {tau_us} us"] = averaged(grid, vsig, tau_us * 1e-6, start - 100e-6)
    found["fixed at the mean"] = [middle] * len(grid)
    found["fixed at the mean, at rest over the first chip"] = [rest if flag else middle for flag in first_chip]
    for tau_us, share in ((150, 0.45), (175, 0.45), (243, 0.45)):
        average = averaged(grid, vsig, tau_us * 1e-6, start - 100e-6)
        found[f"rest + {share} x (average - rest), tau {tau_us} us"] = [rest + share * (value - rest) for value in average]

    # the rest level taken from a second, slow average that starts settled at rest
    for fast_us, slow_ms, share in ((175, 3, 0.4), (175, 3, 0.5), (243, 3, 0.4), (243, 10, 0.4)):
        fast = averaged(grid, vsig, fast_us * 1e-6, start - 100e-6)
        slow = averaged(grid, vsig, slow_ms * 1e-3, start - 100e-6)
        found[f"{share} x fast {fast_us} us + {1 - share:.1f} x slow {slow_ms} ms"] = [
            share * high + (1 - share) * low for high, low in zip(fast, slow)]
    return found


def load(folder):
    folder = Path(folder)
    wave = decode.read_waveform(folder / "data.txt")
    nodes = decode.read_columns(folder / "nodes.txt", NODE_COLUMNS)
    start, chips = decode.sent_chips(wave)
    boundaries = decode.chip_boundaries(chips, start)
    grid, vsig = uniform(nodes["time"], nodes["v(xdut.vsig)"], start - 200e-6, nodes["time"][-1])
    _, vthr = uniform(nodes["time"], nodes["v(xdut.vthr)"], start - 200e-6, nodes["time"][-1])
    return start, boundaries, grid, vsig, vthr


def main(folders):
    for folder in folders:
        start, boundaries, grid, vsig, vthr = load(folder)
        print(f"{Path(folder).name}")
        for name, threshold in thresholds(grid, vsig, vthr, start).items():
            counts = sweep(grid, vsig, threshold, boundaries, start)
            print(f"  {name:52s} failing phases {sum(count > 0 for count in counts):2d} of {PHASES}, errors {counts}")


def main_grid(folders, offset, rest_error):
    rest_errors = sorted({-rest_error, 0.0, rest_error})
    for folder in folders:
        start, boundaries, grid, vsig, _ = load(folder)
        table = grid_table(grid, vsig, boundaries, start, offset, rest_errors, BENCH_PHASE)
        print(f"{Path(folder).name}: failing phases of {PHASES} (* the bench's own phase fails), offset "
              f"{offset * 1e3:.2f} mV, rest error within {rest_error * 1e3:.2f} mV")
        print("  k     " + "".join(f"{tau:>6d}" for tau in AVERAGES_US) + "  (average, us)")
        for share in SHARES:
            cells = [table[(share, tau)] for tau in AVERAGES_US]
            print(f"  {share:4.2f}  " + "".join(f"{count:>5d}{' ' if ok else '*'}" for count, ok in cells))


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if not arguments:
        sys.exit(__doc__)
    if arguments[0] == "--grid":
        arguments, offset, rest_error = arguments[1:], 0.71e-3, 0.75e-3
        while arguments and arguments[0] in ("--offset", "--rest-error"):
            value = float(arguments[1]) * 1e-3
            if arguments[0] == "--offset":
                offset = value
            else:
                rest_error = value
            arguments = arguments[2:]
        if not arguments:
            sys.exit(__doc__)
        main_grid(arguments, offset, rest_error)
    else:
        main(arguments)

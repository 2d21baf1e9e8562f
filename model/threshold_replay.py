"""Replays a chain run's vsig against other slicing thresholds, at 16 CLK phases.

usage: python3 model/threshold_replay.py RUN_FOLDER [RUN_FOLDER ...]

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


def sweep(grid, vsig, vthr, boundaries, start):
    period = 1 / CLK_HZ
    return [errors(data_edges(grid, vsig, vthr, phase * period / PHASES), boundaries, start) for phase in range(PHASES)]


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


def main(folders):
    for folder in folders:
        folder = Path(folder)
        wave = decode.read_waveform(folder / "data.txt")
        nodes = decode.read_columns(folder / "nodes.txt", NODE_COLUMNS)
        start, chips = decode.sent_chips(wave)
        boundaries = decode.chip_boundaries(chips, start)
        grid, vsig = uniform(nodes["time"], nodes["v(xdut.vsig)"], start - 200e-6, nodes["time"][-1])
        _, vthr = uniform(nodes["time"], nodes["v(xdut.vthr)"], start - 200e-6, nodes["time"][-1])
        print(f"{folder.name}")
        for name, threshold in thresholds(grid, vsig, vthr, start).items():
            counts = sweep(grid, vsig, threshold, boundaries, start)
            print(f"  {name:52s} failing phases {sum(count > 0 for count in counts):2d} of {PHASES}, errors {counts}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1:])

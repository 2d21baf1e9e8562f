import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from decode import DecodeError, mean_current, read_columns, rising  # noqa: E402

BAND = 0.05
FINAL_FROM_S = 290e-6
FINAL_TO_S = 300e-6
STARTED_A = 50e-9


def enable_time(time, en):
    edges = rising(time, en, 0.5 * max(en)) if max(en) > 0 else []
    if not edges:
        raise DecodeError("EN never rises")
    return edges[0]


def settle_us(time, en, current):
    enable = enable_time(time, en)
    if time[-1] < FINAL_TO_S:
        raise DecodeError(f"the run ends at {time[-1] * 1e6:.1f} us, before the final current is taken")
    final = mean_current(time, current, FINAL_FROM_S, FINAL_TO_S)

    # a core that never started is reported as unsettled for the whole run, so its row fails as a miss
    if final < STARTED_A:
        return (time[-1] - enable) * 1e6

    low, high = (1 - BAND) * final, (1 + BAND) * final
    outside = [index for index, value in enumerate(current) if not low <= value <= high]
    if not outside:
        settled = enable
    elif outside[-1] == len(time) - 1:
        settled = time[-1]
    else:
        last = outside[-1]
        edge = low if current[last] < low else high
        share = (current[last] - edge) / (current[last] - current[last + 1])
        settled = time[last] + share * (time[last + 1] - time[last])
    return (max(settled, enable) - enable) * 1e6


def bias_good_us(time, en, bias_good):
    enable = enable_time(time, en)
    later = [when for when in rising(time, bias_good, 0.5 * max(en)) if when > enable]
    return ((later[0] if later else time[-1]) - enable) * 1e6


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", "."), "startup.txt")
    try:
        columns = read_columns(path, ("time", "v(en)", "i(vmeter)", "v(bgood)"))
        time, en = columns["time"], columns["v(en)"]
        settle = settle_us(time, en, columns["i(vmeter)"])
        bias_good = bias_good_us(time, en, columns["v(bgood)"])
    except (DecodeError, OSError) as error:
        print(f"reference_post: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settle:.3f}")
    print(f"bgood_us = {bias_good:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"\s*(offset|bracket)_([A-Za-z0-9_]+)_(mv|uv)\s*=\s*(.*?)\s*")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
UNITS = {"offset": "mv", "bracket": "uv"}
REQUIRED = ("pos", "neg")

# every search must end with its two tested inputs this close
RESOLUTION_UV = 20.0


class OffsetError(Exception):
    pass


def read_searches(lines):
    """Offsets in mV and final brackets in uV, each by search name."""
    found = {"offset": {}, "bracket": {}}
    for number, line in enumerate(lines, start=1):
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        kind, name, unit, text = match.groups()
        label = f"{kind}_{name}_{unit}"
        if unit != UNITS[kind]:
            raise OffsetError(f"line {number}: {label} has the wrong unit")
        if not NUMBER.fullmatch(text):
            raise OffsetError(f"line {number}: {label} is not a number: {text!r}")
        value = float(text)
        values = found[kind]
        if values.get(name, value) != value:
            raise OffsetError(f"line {number}: {label} given twice, {values[name]} and {value}")
        values[name] = value
    offsets, brackets = found["offset"], found["bracket"]

    missing = [name for name in REQUIRED if name not in offsets]
    if missing:
        raise OffsetError("no " + " or ".join(f"offset_{name}_mv" for name in missing))
    unmatched = sorted(set(offsets) ^ set(brackets))
    if unmatched:
        raise OffsetError("offset and bracket do not pair for " + ", ".join(unmatched))
    for name, width in brackets.items():
        if width < 0:
            raise OffsetError(f"bracket_{name}_uv is negative: {width}")
        if width > RESOLUTION_UV * (1 + 1e-6):
            raise OffsetError(f"bracket_{name}_uv is {width:g}, wider than {RESOLUTION_UV:g} uV")
    return offsets, brackets


def worst(offsets):
    """The offset of largest magnitude, with its sign; the first of a tie."""
    return max(offsets.values(), key=abs)


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            offsets, brackets = read_searches(handle.read().splitlines())
    except (OffsetError, OSError, UnicodeDecodeError) as error:
        print(f"offset_post: {path}: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {worst(offsets):.6g}")
    print(f"bracket_uv = {max(brackets.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

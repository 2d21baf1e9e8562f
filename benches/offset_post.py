import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"\s*offset_([A-Za-z0-9_]+)_mv\s*=\s*(.*?)\s*")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
REQUIRED = ("pos", "neg")


class OffsetError(Exception):
    pass


def read_offsets(lines):
    offsets = {}
    for number, line in enumerate(lines, start=1):
        found = FIGURE.fullmatch(line)
        if not found:
            continue
        name, text = found.groups()
        if not NUMBER.fullmatch(text):
            raise OffsetError(f"line {number}: offset_{name}_mv is not a number: {text!r}")
        value = float(text)
        if offsets.get(name, value) != value:
            raise OffsetError(f"line {number}: offset_{name}_mv given twice, {offsets[name]} and {value}")
        offsets[name] = value
    missing = [name for name in REQUIRED if name not in offsets]
    if missing:
        raise OffsetError("no " + " or ".join(f"offset_{name}_mv" for name in missing))
    return offsets


def worst(offsets):
    """The offset of largest magnitude, with its sign; the first of a tie."""
    return max(offsets.values(), key=abs)


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            offsets = read_offsets(handle.read().splitlines())
    except (OffsetError, OSError, UnicodeDecodeError) as error:
        print(f"offset_post: {path}: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {worst(offsets):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from decode import POWER_UP_COLUMNS, DecodeError, first_edge_ms, read_waveform  # noqa: E402


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", "."), "data.txt")
    try:
        print(f"first_edge_ms = {first_edge_ms(read_waveform(path, POWER_UP_COLUMNS)):.4f}")
    except (DecodeError, OSError) as error:
        print(f"power_up_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

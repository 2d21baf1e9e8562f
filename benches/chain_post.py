import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from decode import DecodeError, decode, read_waveform  # noqa: E402


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", "."), "data.txt")
    try:
        result = decode(read_waveform(path))
    except (DecodeError, OSError) as error:
        print(f"chain_post: {error}", file=sys.stderr)
        return 1
    print(f"errors = {result.errors}")
    print(f"first_edge_ms = {result.first_edge_ms:.4f}")
    print(f"supply_ua = {result.supply_ua:.3f}")
    print(f"delay_rise_us = {result.delay_rise_us:.2f}")
    print(f"delay_fall_us = {result.delay_fall_us:.2f}")
    print(f"min_high_us = {result.min_high_us:.2f}")
    print(f"min_low_us = {result.min_low_us:.2f}")
    print(f"edges = {result.edges}")
    print(f"missing = {result.missing}")
    print(f"extra = {result.extra}")
    print(f"decoded_byte = {result.decoded_byte}")
    print(f"sent_byte = {result.sent_byte}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

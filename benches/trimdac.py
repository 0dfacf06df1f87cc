"""Offset at every trim code, mid-supply input, on operating points with the doubler outputs held."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linebuf import harness, trimdac  # noqa: E402


def main():
    levels = harness.held_levels("operating points")
    steps = [harness.code_alters(code) for code in range(32)]
    points = harness.operating_points(levels, steps, {"offset": "v(out) - v(inp)"}, "codes")
    offsets = [point["offset"] for point in points]
    print(f"step_mv = {trimdac.step_mv(offsets):.4f}")
    print(f"range_mv = {trimdac.range_mv(offsets):.4f}")
    print(f"offset_code0_mv = {offsets[0] * 1e3:.4f}")
    print(f"offset_code16_mv = {offsets[16] * 1e3:.4f}")
    print(f"offset_code31_mv = {offsets[31] * 1e3:.4f}")


if __name__ == "__main__":
    main()

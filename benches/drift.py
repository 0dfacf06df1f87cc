"""Trimmed offset drift from -40 C to 85 C with planted pair offsets of either sign, the 27 C code held."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linebuf import harness, trim  # noqa: E402

PAIR_OFFSETS_MV = (2, -2, 4, -4)
DRIFT_TEMPS = (-40, 85)


def label(offset_mv):
    return f"{'p' if offset_mv > 0 else 'm'}{abs(offset_mv)}"


def main():
    levels = harness.held_levels("search and drift")
    original = harness.cells()
    worst = 0.0
    for offset_mv in PAIR_OFFSETS_MV:
        name = label(offset_mv)
        shifted = harness.with_pair_offset(original, offset_mv * 1e-3)
        result = trim.search(lambda code: harness.offset(levels, code, f"{name}_code{code}", netlist_text=shifted))

        cold, hot = (harness.offset(levels, result.code, f"{name}_code{result.code}_{temp}c", temp, shifted)
                     for temp in DRIFT_TEMPS)
        drift = (hot - cold) / (DRIFT_TEMPS[1] - DRIFT_TEMPS[0]) * 1e6
        print(f"trim_code_{name} = {result.code}")
        print(f"offset_corrected_{name}_mv = {(result.offsets[16] - result.offset) * 1e3:.4f}")
        print(f"offset_trimmed_{name}_mv = {result.offset * 1e3:.4f}")
        print(f"drift_{name}_uv_per_c = {drift:.4f}")
        worst = max(worst, abs(drift))
    print(f"drift_uv_per_c = {worst:.4f}")


if __name__ == "__main__":
    main()

"""Production trim of one mismatch sample: the search on operating points, the trimmed offset from a whole-circuit transient."""

import sys

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
from linebuf import harness, trim  # noqa: E402

# A higher code puts more unit currents on fold_a, which moves the offset this way.
DIRECTION = +1
DRIFT_TEMPS = (-40, 85)


def offset_at(levels, code, temp=None):
    return harness.offset(levels, code, f"offset_code{code}" + ("" if temp is None else f"_{temp}c"), temp)


def main():
    levels = harness.held_levels("search")
    result = trim.search(lambda code: offset_at(levels, code), DIRECTION)

    # The search's first decision is at the untrimmed code, so its operating point gives the untrimmed offset.
    untrimmed = abs(result.offsets[16]) * 1e3
    print(f"offset_untrimmed_mv = {untrimmed:.4f}")
    print(f"trim_code = {result.code}")
    print(f"search_offset_mv = {result.offset * 1e3:.4f}")

    # The averaged offset agreed with a reltol of 1e-5 to the printed 0.1 uV on two samples at tt.
    trimmed = harness.pump_transient(result.code, reltol="1e-4")
    print(f"offset_trimmed_mv = {abs(trimmed['offset']) * 1e3:.4f}")

    # Drift with the 27 C code held; vx and vg stay at the 27 C levels, so the pump's own drift is left out.
    cold, hot = (offset_at(trimmed, result.code, temp) for temp in DRIFT_TEMPS)
    print(f"offset_m40_mv = {cold * 1e3:.4f}")
    print(f"offset_85_mv = {hot * 1e3:.4f}")
    print(f"drift_uv_per_c = {abs(hot - cold) / (DRIFT_TEMPS[1] - DRIFT_TEMPS[0]) * 1e6:.4f}")


if __name__ == "__main__":
    main()

"""Deviation of a trimmed part with a 4-sigma pair offset of either sign, on operating points with the doubler outputs held.

The trim current is fixed while gm1 follows the tail current across the input range, so a large trimmed
offset can bow the transfer even where the nominal part is straight.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linebuf import harness, linearity, spectrum, trim  # noqa: E402

# Four times the 1 mV sigma that the untrimmed offset is held to. At slow, 8 mV (four times 2 mV) ran
# out of trim range and bowed by 117 uV, and 5 mV bowed by 79.7 uV.
PAIR_OFFSET_V = 4e-3
SWEEP_POINTS = 31


def deviation(levels, code, name, netlist_text=None):
    step = (harness.vdd() - 0.3) / (SWEEP_POINTS - 1)
    analysis = f"""
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
dc vinput 0.15 {harness.vdd() - 0.15 + step / 2:.6f} {step:.6f}
wrdata {name}.dat v(out) v(inp)
quit
.endc
"""
    harness.run(name, harness.held_body(levels, code, analysis, netlist_text=netlist_text))
    inputs, waves = spectrum.read_wrdata(harness.folder() / f"{name}.dat", ["out", "inp"])
    return linearity.deviation_uv(waves["inp"], waves["out"])


def main():
    levels = harness.held_levels("operating points")
    print(f"deviation_nominal_uv = {deviation(levels, 16, 'nominal'):.3f}")

    original = harness.cells()
    print(f"pair_offset_mv = {PAIR_OFFSET_V * 1e3:.1f}")
    worst = 0.0
    for sign, name in ((+1, "positive"), (-1, "negative")):
        shifted = harness.with_pair_offset(original, sign * PAIR_OFFSET_V)
        result = trim.search(lambda code: harness.offset(levels, code, f"{name}_search{code}", netlist_text=shifted))
        bow = deviation(levels, result.code, f"{name}_trimmed", shifted)
        print(f"trim_code_{name} = {result.code}")
        print(f"trimmed_offset_{name}_mv = {result.offset * 1e3:.4f}")
        print(f"deviation_{name}_uv = {bow:.3f}")
        worst = max(worst, bow)
    print(f"deviation_uv = {worst:.3f}")


if __name__ == "__main__":
    main()

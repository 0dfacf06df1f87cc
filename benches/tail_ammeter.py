"""The tail bench's finger sum against an ammeter in the tail, on the schematic."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linebuf import harness, tail  # noqa: E402


def with_ammeter(netlist_text):
    """Move the tail fingers' drains onto their own net and join it to the tail through a 0 V source."""

    def meter(match):
        fingers = re.subn(r"(?im)^(xtail\d+\s+)tail(\s+ptail\s+vddx\s+vddx\s)", r"\1tail_meter\2", match[2])
        if fingers[1] == 0:
            raise ValueError("no tail finger with its drain on tail")
        return match[1] + fingers[0] + "vammeter tail_meter tail dc 0\n"

    text, count = re.subn(r"(?ims)^(\.subckt\s+linebuf_input\b[^\n]*\n)(.*?)(?=^\.ends)", meter, netlist_text)
    if count == 0:
        raise ValueError("the netlist has no linebuf_input")
    return text


def main():
    original = harness.cells()
    expected = tail.count_expected((harness.ROOT / "cells/linebuf_input.spice").read_text())
    vectors = tail.tail_vectors(original + "\n" + (harness.ROOT / "cells/linebuf.spice").read_text(), "xdut", expected)

    levels = harness.held_levels("operating points")
    inputs = (harness.vdd() / 2, harness.vdd() - 0.15)
    steps = [[f"alter vinput dc = {level:.6f}"] for level in inputs]
    prints = {f"finger{index}": vector for index, vector in enumerate(vectors)}
    prints["ammeter"] = "i(v.xdut.xcore.xinput.vammeter)"
    points = harness.operating_points(levels, steps, prints, "ammeter", with_ammeter(original))
    for name, point in zip(("mid", "high"), points):
        fingers = tail.total([point[key] for key in prints if key.startswith("finger")])
        print(f"fingers_{name}_ua = {fingers * 1e6:.4f}")
        print(f"ammeter_{name}_ua = {abs(point['ammeter']) * 1e6:.4f}")
        print(f"difference_{name}_ppm = {(fingers / abs(point['ammeter']) - 1) * 1e6:.3f}")


if __name__ == "__main__":
    main()

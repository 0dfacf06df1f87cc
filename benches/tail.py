"""Tail current at input vdd - 0.15 V against mid-supply, from the tail fingers' own drain currents."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linebuf import harness, tail  # noqa: E402


def main():
    top_text = (harness.ROOT / "cells/linebuf.spice").read_text()
    expected = tail.count_expected((harness.ROOT / "cells/linebuf_input.spice").read_text())
    vectors = tail.tail_vectors(harness.cells() + "\n" + top_text, "xdut", expected)
    # tail_vectors raises unless the devices found hold exactly the schematic's fingers
    print(f"tail_fingers = {expected}")
    print(f"tail_devices = {len(vectors)}")

    levels = harness.held_levels("operating points")
    inputs = (harness.vdd() / 2, harness.vdd() - 0.15)
    steps = [[f"alter vinput dc = {level:.6f}"] for level in inputs]
    prints = {f"finger{index}": vector for index, vector in enumerate(vectors)}
    points = harness.operating_points(levels, steps, prints, "tail")
    middle, high = (tail.total(list(point.values())) for point in points)
    print(f"tail_mid_ua = {middle * 1e6:.4f}")
    print(f"tail_high_ua = {high * 1e6:.4f}")
    print(f"change_pct = {abs(high / middle - 1) * 100:.4f}")


if __name__ == "__main__":
    main()

"""Tail current at input vdd - 0.15 V against mid-supply, from the tail fingers' own drain currents."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linebuf import harness, tail  # noqa: E402

STEP_US = 40
STOP_US = 50


def main():
    netlist_text = harness.cells()
    top_text = (harness.ROOT / "cells/linebuf.spice").read_text()
    expected = tail.count_expected((harness.ROOT / "cells/linebuf_input.spice").read_text())
    vectors = tail.tail_vectors(netlist_text + "\n" + top_text, "xdut", expected)
    print(f"tail_fingers = {len(vectors)}")

    saves = " ".join(vectors)
    meas = []
    for index, vector in enumerate(vectors):
        meas.append(f".meas tran mid_{index} avg {vector} from={STEP_US - 5}u to={STEP_US - 1}u")
        meas.append(f".meas tran high_{index} avg {vector} from={STOP_US - 4}u to={STOP_US}u")
    meas_lines = "\n".join(meas)
    body = f"""
.include "{os.environ['SIGNOFF_NETLIST']}"
.include "{harness.ROOT}/cells/linebuf.spice"
.include "{harness.ROOT}/benches/environment.spice"
xdut vdd 0 inp out out clk ibias vdd 0 0 0 0 vddx linebuf
vinput input_source 0 pwl(0 0 2u {{vdd/2}} {STEP_US}u {{vdd/2}} {STEP_US + 1}u {{vdd-0.15}})
rinput input_source inp 600
.tran 10n {STOP_US}u 0 2n
.save v(out) v(inp) {saves}
{meas_lines}
"""
    text = harness.run("tail", body)
    middle = tail.total([harness.value(text, f"mid_{index}") for index in range(len(vectors))])
    high = tail.total([harness.value(text, f"high_{index}") for index in range(len(vectors))])
    print(f"tail_mid_ua = {middle * 1e6:.4f}")
    print(f"tail_high_ua = {high * 1e6:.4f}")
    print(f"change_pct = {abs(high / middle - 1) * 100:.4f}")


if __name__ == "__main__":
    main()

"""Power-up of the whole buffer with a late clock, a stopped clock, a late bias or a trimmed code, with device stress."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linebuf import harness, stress  # noqa: E402

FIGURES = ("idle_supply_a", "idle_vddx", "idle_vx", "idle_vg", "idle_vr", "idle_ripple", "idle_out", "idle_inp",
           "peak_vddx", "peak_vx", "peak_vg", "peak_out", "least_out", "vddx_settled_at_us", "out_settled_at_us")


def main():
    text, devices = harness.whole_circuit("benches/powerup.spice", "powerup")
    for name in FIGURES:
        print(f"{name} = {harness.value(text, name):.6g}")
    stress.print_figures(devices, text)


if __name__ == "__main__":
    main()

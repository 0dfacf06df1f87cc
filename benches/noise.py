"""Input noise of the follower over 20 Hz to 20 kHz with the doubler outputs held at a pump transient's levels."""

import sys

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
from linebuf import harness  # noqa: E402

ANALYSIS = """
.noise v(out) vinput dec 20 20 20k
.control
run
setplot noise2
print inoise_total onoise_total
quit
.endc
"""


def main():
    levels = harness.held_levels(".noise, an estimate that leaves out the pump's own noise and ripple,")
    text = harness.run("noise", harness.held_body(levels, 16, ANALYSIS, input_line="vinput input_source 0 dc {vdd/2} ac 1"), klu=False)
    total = harness.value(text, "inoise_total")
    if not total > 0:
        raise ValueError(f"input noise {total} is not positive; a device may give negative thermal noise")
    print(f"input_uvrms = {total * 1e6:.4f}")
    print(f"output_uvrms = {harness.value(text, 'onoise_total') * 1e6:.4f}")


if __name__ == "__main__":
    main()

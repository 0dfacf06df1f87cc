"""Differential output noise of the headphone driver over 20 Hz to 20 kHz, with the doubler outputs held at a pump transient's levels."""

import sys

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
from linebuf import harness, hp  # noqa: E402

ANALYSIS = """
.noise v(outp, outn) vinput_p dec 20 20 20k
.control
run
setplot noise2
print onoise_total
quit
.endc
"""


def main():
    levels = harness.held_levels(".noise, an estimate that leaves out the pump's own noise and ripple,", product=harness.HEADPHONE)
    body = harness.held_body(levels, 16, ANALYSIS, input_line=hp.inputs(ac=1), product=harness.HEADPHONE)
    text = harness.run("noise", body, klu=False)
    total = harness.value(text, "onoise_total")
    if not total > 0:
        raise ValueError(f"output noise {total} is not positive; a device may give negative thermal noise")
    print(f"output_uvrms = {total * 1e6:.4f}")


if __name__ == "__main__":
    main()

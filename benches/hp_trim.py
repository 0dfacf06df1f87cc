"""Production trim of one headphone-driver mismatch sample: the search on held operating points, the trimmed offset from a pump-running transient, and the supply rejection."""

import math
import sys

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
from linebuf import harness, trim  # noqa: E402

PRODUCT = harness.HEADPHONE
# A higher code puts more unit currents on fold_a, which lowers outp against outn.
DIRECTION = -1
PSRR_HZ = 1e3

# The supply carries a unit AC line, and the held doubler outputs twice that.
PSRR = f"""
.control
alter @vsupply[acmag] = 1
ac lin 1 {PSRR_HZ:.0f} {PSRR_HZ:.0f}
let gain = mag(v(outp) - v(outn))
print gain
quit
.endc"""


def main():
    levels = harness.held_levels("search", product=PRODUCT)
    result = trim.search(lambda code: harness.offset(levels, code, f"offset_code{code}", product=PRODUCT), DIRECTION)

    # The search's first decision is at the untrimmed code, so its operating point gives the untrimmed offset.
    print(f"offset_untrimmed_mv = {abs(result.offsets[16]) * 1e3:.4f}")
    print(f"trim_code = {result.code}")
    print(f"search_offset_mv = {result.offset * 1e3:.4f}")

    trimmed = harness.pump_transient(result.code, reltol="1e-4", product=PRODUCT)
    print(f"offset_trimmed_mv = {abs(trimmed['offset']) * 1e3:.4f}")

    text = harness.run("psrr", harness.held_body(levels, result.code, PSRR, product=PRODUCT, doubled=True))
    gain = harness.value(text, "gain")
    if not gain > 0:
        raise ValueError(f"supply-to-output gain {gain} is not positive")
    print(f"psrr_db = {-20 * math.log10(gain):.2f}")


if __name__ == "__main__":
    main()

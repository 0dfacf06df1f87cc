"""Loop gain of the follower with the doubler outputs held at a pump transient's levels."""

import sys

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
from linebuf import harness  # noqa: E402

# The loop is broken at inn: a large inductor closes it at DC, a large capacitor injects the test signal.
ANALYSIS = """
lbreak out inn 1e6
cinject inn probe 1
vprobe probe 0 dc 0 ac 1
.ac dec 40 10 1g
.control
run
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugb_hz when loop_db=0 fall=1
meas ac phase_at_ugb find loop_phase at=ugb_hz
meas ac dc_gain_db find loop_db at=10
print ugb_hz phase_at_ugb dc_gain_db
quit
.endc
"""


def main():
    levels = harness.held_levels("AC analysis, the switching doublers left out,")
    text = harness.run("loop", harness.held_body(levels, 16, ANALYSIS, loop="inn"))
    ugb = harness.value(text, "ugb_hz")
    print(f"ugb_mhz = {ugb / 1e6:.3f}")
    print(f"phase_margin_deg = {180 + harness.value(text, 'phase_at_ugb'):.2f}")
    print(f"dc_loop_gain_db = {harness.value(text, 'dc_gain_db'):.2f}")


if __name__ == "__main__":
    main()

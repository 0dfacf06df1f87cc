"""Loop gain of the follower at three input levels, with the doubler outputs held at a pump transient's levels."""

import sys

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
from linebuf import harness, loop  # noqa: E402

def levels():
    top = harness.vdd()
    return {"low": 0.15, "mid": top / 2, "high": top - 0.15}


# Each run starts from no plot, so an analysis that fails leaves no stale vector for the next line to read.
def analysis(inputs):
    lines = [".control", "set wr_vecnames"]
    for name, volts in inputs.items():
        lines += [
            "destroy all",
            f"alter vinput dc = {volts:.6f}",
            "op",
            "let level = v(out)",
            f'echo "output_v_{name} = $&level"',
            "destroy all",
            "ac dec 40 1 1g",
            "let loop = -v(out) / v(inn)",
            f"wrdata loop_{name}.txt loop",
        ]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def main():
    held = harness.held_levels("AC analysis, the switching doublers left out,")
    inputs = levels()
    for name in inputs:
        (harness.folder() / f"loop_{name}.txt").unlink(missing_ok=True)
    text = harness.run("loop", harness.held_body(held, 16, analysis(inputs), broken_loop=True))
    for name, volts in inputs.items():
        output = harness.value(text, f"output_v_{name}")
        if abs(output - volts) > 0.01:
            raise ValueError(f"output sits at {output:.4f} V for a {volts:.4f} V input: not the follower's operating point")

    by_level = {name: loop.figures(*loop.read_sweep(harness.folder() / f"loop_{name}.txt")) for name in inputs}
    for name, values in by_level.items():
        print(f"input_v_{name} = {inputs[name]:.4f}")
        print(f"phase_margin_deg_{name} = {values['phase_margin_deg']:.2f}")
        print(f"ugb_mhz_{name} = {values['ugb_hz'] / 1e6:.3f}")
        print(f"gain_margin_db_{name} = {values['gain_margin_db']:.2f}")
        print(f"loop_gain_1khz_db_{name} = {values['audio_gain_db']:.2f}")
        print(f"dc_loop_gain_db_{name} = {values['dc_gain_db']:.2f}")

    worst = loop.worst(by_level)
    print(f"phase_margin_deg = {worst['phase_margin_deg'][0]:.2f}")
    print(f"ugb_mhz = {worst['ugb_hz'][0] / 1e6:.3f}")
    print(f"gain_margin_db = {worst['gain_margin_db'][0]:.2f}")
    print(f"dc_loop_gain_db = {worst['dc_gain_db'][0]:.2f}")


if __name__ == "__main__":
    main()

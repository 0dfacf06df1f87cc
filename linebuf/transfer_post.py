"""Deviation of the follower's transfer from a best-fit line, from the transfer bench's log."""

import os
import re
from pathlib import Path

import numpy as np

from linebuf import linearity


def levels(log_text):
    inputs = {int(k): float(v) for k, v in re.findall(r"(?m)^in_(\d+)\s*=\s*(\S+)", log_text)}
    outputs = {int(k): float(v) for k, v in re.findall(r"(?m)^out_(\d+)\s*=\s*(\S+)", log_text)}
    if not inputs or sorted(inputs) != sorted(outputs) or sorted(inputs) != list(range(len(inputs))):
        raise ValueError("the transfer log lacks some levels of the staircase")
    order = sorted(inputs)
    inputs, outputs = np.array([inputs[k] for k in order]), np.array([outputs[k] for k in order])
    return inputs, outputs - inputs


def main():
    inputs, errors = levels((Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text())
    print(f"deviation_uv = {linearity.deviation_uv(inputs, inputs + errors):.3f}")
    slope = np.polyfit(inputs, errors, 1)[0]
    print(f"gain_error_ppm = {slope * 1e6:.2f}")
    print(f"error_low_mv = {errors[0] * 1e3:.4f}")
    print(f"error_mid_mv = {errors[len(errors) // 2] * 1e3:.4f}")
    print(f"error_high_mv = {errors[-1] * 1e3:.4f}")


if __name__ == "__main__":
    main()

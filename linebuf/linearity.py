"""Static linearity of the follower's transfer."""

import numpy as np


def deviation_uv(inputs, outputs):
    """Largest distance of the output from its least-squares line, in uV."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise ValueError(f"inputs {inputs.shape} and outputs {outputs.shape} differ in shape")
    if inputs.size < 3:
        raise ValueError(f"{inputs.size} points are too few for a line and a deviation")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ValueError("transfer holds a non-finite point")
    if np.ptp(inputs) == 0:
        raise ValueError("inputs do not sweep")

    # Centred fit, to keep the 1e-5 bow clear of rounding
    centred = inputs - inputs.mean()
    slope = np.dot(centred, outputs - outputs.mean()) / np.dot(centred, centred)
    line = outputs.mean() + slope * centred
    return float(np.max(np.abs(outputs - line)) * 1e6)

"""Step and range of the trim DAC from the offset at every code."""

import numpy as np

CODES = 32
UNTRIMMED = 16


def table(offsets):
    """Offsets in volts at codes 0 to 31, from a sequence or a {code: offset} mapping."""
    if hasattr(offsets, "keys"):
        missing = [code for code in range(CODES) if code not in offsets]
        extra = [code for code in offsets if code not in range(CODES)]
        if missing or extra:
            raise ValueError(f"codes missing {missing}, unknown {extra}")
        offsets = [offsets[code] for code in range(CODES)]
    values = np.asarray(offsets, dtype=float)
    if values.shape != (CODES,):
        raise ValueError(f"need {CODES} offsets, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"non-finite offset at codes {np.flatnonzero(~np.isfinite(values)).tolist()}")
    return values


def step_mv(offsets):
    return float(np.max(np.abs(np.diff(table(offsets)))) * 1e3)


def range_mv(offsets):
    values = table(offsets)
    return float(min(abs(values[0] - values[UNTRIMMED]), abs(values[-1] - values[UNTRIMMED])) * 1e3)

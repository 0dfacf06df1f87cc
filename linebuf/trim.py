"""Production offset trim: a binary search of the 5-bit code on the sign of the offset."""

import math
import numbers
from dataclasses import dataclass, field

CODES = 32
BITS = 5
ABSURD_VOLTS = 1.0


class TrimError(RuntimeError):
    pass


@dataclass
class TrimResult:
    code: int
    offset: float
    offsets: dict = field(default_factory=dict)


def checked(measure, code):
    try:
        value = measure(code)
    except Exception as error:
        raise TrimError(f"offset measurement at code {code} failed: {error}") from error
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"offset measurement at code {code} returned {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value) or abs(value) > ABSURD_VOLTS:
        raise TrimError(f"offset measurement at code {code} returned {value} V")
    return value


def search(measure, direction=+1):
    """Return the code whose measured offset is nearest zero.

    direction is +1 when a higher code makes the offset more positive and -1
    when it makes it more negative. The default of +1 is checked against the
    first two measurements, which lie 8 codes apart, and a search that finds
    the offset moving the wrong way raises instead of walking to an end code.
    """
    if direction not in (+1, -1):
        raise ValueError(f"direction must be +1 or -1, not {direction!r}")
    offsets = {}

    def offset(code):
        if code not in offsets:
            offsets[code] = checked(measure, code)
        return offsets[code]

    # Successive approximation from the MSB
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        too_high = direction * offset(trial) > 0
        if not too_high:
            code = trial
        if len(offsets) == 2:
            check_direction(offsets, direction)

    # Keep the better of the two codes that bracket zero
    if code < CODES - 1:
        neighbour = code + 1
        if abs(offset(neighbour)) < abs(offset(code)):
            code = neighbour
    return TrimResult(code=code, offset=offset(code), offsets=offsets)


def check_direction(offsets, direction):
    (first, first_offset), (second, second_offset) = offsets.items()
    slope = (second_offset - first_offset) / (second - first)
    if direction * slope <= 0:
        raise TrimError(
            f"offset went from {first_offset:.6g} V at code {first} to "
            f"{second_offset:.6g} V at code {second}, against direction {direction:+d}")

import math

import numpy as np
import pytest

from linebuf.trim import TrimError, search

STEP = 0.567e-3


def linear_dac(zero_code, step=STEP):
    return lambda code: (code - zero_code) * step


def stepped_dac(steps, zero_code, sign=+1):
    """Offsets from 31 adjacent steps, with zero at a fractional code."""
    levels = np.concatenate([[0.0], np.cumsum(steps)])
    whole = int(zero_code)
    zero = levels[whole] + (zero_code - whole) * (levels[whole + 1] - levels[whole])
    return lambda code: sign * (levels[code] - zero)


def best_code(offset):
    return min(range(32), key=lambda code: abs(offset(code)))


def test_zero_past_a_code_ends_within_half_step():
    # Zero lies 0.45 mV past code 19, where a plain search stops.
    offset = linear_dac(19 + 0.45e-3 / STEP)
    result = search(offset)
    assert result.code == 20
    assert abs(result.offset) <= STEP / 2
    assert abs(offset(19)) > STEP / 2


@pytest.mark.parametrize("zero_code", [0.2, 3.7, 15.45, 15.55, 16.0, 22.9, 30.8])
def test_linear_dac_both_signs(zero_code):
    for direction in (+1, -1):
        offset = lambda code, d=direction: d * linear_dac(zero_code)(code)
        result = search(offset, direction=direction)
        assert result.code == round(zero_code)
        assert abs(result.offset) <= STEP / 2
        assert len(result.offsets) <= 6


def test_end_codes_outside_range():
    assert search(linear_dac(-3)).code == 0
    assert search(linear_dac(40)).code == 31


def carry_steps():
    steps = np.full(31, STEP)
    steps[15] = 2.2 * STEP
    return steps


@pytest.mark.parametrize("steps", [
    np.linspace(0.3e-3, 0.8e-3, 31),
    np.linspace(0.8e-3, 0.3e-3, 31),
    carry_steps(),
    carry_steps()[::-1],
], ids=["increasing", "decreasing", "carry", "carry reversed"])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("zero_code", [4.6, 15.3, 15.7, 16.2, 27.4])
def test_unequal_steps_find_best_code(steps, sign, zero_code):
    offset = stepped_dac(steps, zero_code, sign)
    result = search(offset, direction=sign)
    assert result.code == best_code(offset)
    assert result.offset == offset(result.code)


def test_wrong_direction_raises():
    with pytest.raises(TrimError, match="against direction"):
        search(linear_dac(20.3), direction=-1)


def test_dead_dac_raises():
    with pytest.raises(TrimError, match="against direction"):
        search(lambda code: 1e-3)


def failing(code):
    raise OSError("tester timeout")


@pytest.mark.parametrize("measure", [
    failing,
    lambda code: None,
    lambda code: math.nan,
    lambda code: math.inf,
    lambda code: "0.1 mV",
    lambda code: True,
    lambda code: 1.5,
    lambda code: -3.0 if code == 24 else (code - 20) * STEP,
], ids=["raises", "none", "nan", "inf", "text", "bool", "absurd", "absurd later"])
def test_bad_measurement_raises(measure):
    with pytest.raises(TrimError, match="code"):
        search(measure)


def test_failure_keeps_cause():
    with pytest.raises(TrimError) as caught:
        search(failing)
    assert isinstance(caught.value.__cause__, OSError)


def test_bad_direction_argument():
    with pytest.raises(ValueError):
        search(linear_dac(16), direction=0)

import numpy as np
import pytest

from linebuf.trimdac import range_mv, step_mv


def offsets_from_steps(steps, untrimmed=0.4e-3):
    levels = np.concatenate([[0.0], np.cumsum(steps)])
    return levels - levels[16] + untrimmed


def test_equal_steps():
    offsets = offsets_from_steps(np.full(31, 0.567e-3))
    assert step_mv(offsets) == pytest.approx(0.567)
    assert range_mv(offsets) == pytest.approx(15 * 0.567)


@pytest.mark.parametrize("order", [1, -1], ids=["increasing", "decreasing"])
def test_unequal_steps_both_orders(order):
    steps = np.linspace(0.5e-3, 0.6e-3, 31)[::order]
    offsets = offsets_from_steps(steps)
    assert step_mv(offsets) == pytest.approx(0.6)
    lower = steps[:16].sum() * 1e3
    upper = steps[16:].sum() * 1e3
    assert range_mv(offsets) == pytest.approx(min(lower, upper))
    assert range_mv(-offsets) == pytest.approx(min(lower, upper))


@pytest.mark.parametrize("sign", [1, -1])
def test_largest_step_is_a_falling_one(sign):
    steps = np.full(31, 0.55e-3)
    steps[15] = -0.7e-3
    offsets = sign * offsets_from_steps(steps)
    assert step_mv(offsets) == pytest.approx(0.7)


def test_mapping_in_any_order():
    offsets = offsets_from_steps(np.full(31, 0.5e-3))
    mapping = {code: offsets[code] for code in reversed(range(32))}
    assert step_mv(mapping) == pytest.approx(0.5)


@pytest.mark.parametrize("offsets", [
    list(np.zeros(31)),
    {code: 0.0 for code in range(31)},
    {code: 0.0 for code in range(33)},
    [0.0] * 16 + [float("nan")] + [0.0] * 15,
    [0.0] * 31 + [None],
    "0" * 32,
], ids=["31 codes", "code 31 missing", "code 32", "nan", "none", "text"])
def test_bad_table_raises(offsets):
    with pytest.raises((ValueError, TypeError)):
        step_mv(offsets)
    with pytest.raises((ValueError, TypeError)):
        range_mv(offsets)

import numpy as np
import pytest

from linebuf.linearity import deviation_uv


def test_quadratic_bow():
    # For y = c x^2 on N even points over [-h, h] the fit is the constant
    # mean(x^2) = h^2 (N + 1) / (3 (N - 1)), so the end points deviate most.
    h, points, curvature = 0.75, 61, 150e-6
    inputs = np.linspace(-h, h, points)
    mean_square = h * h * (points + 1) / (3 * (points - 1))
    expected = curvature * (h * h - mean_square) * 1e6
    outputs = 0.9 + 0.999 * inputs + curvature * inputs ** 2
    assert deviation_uv(inputs + 0.9, outputs) == pytest.approx(expected, rel=1e-6)
    assert deviation_uv(inputs + 0.9, 2 * 0.9 - outputs) == pytest.approx(expected, rel=1e-6)


def test_straight_line_with_offset_and_gain_error():
    inputs = np.linspace(0.15, 1.65, 31)
    assert deviation_uv(inputs, 0.9993 * inputs + 1.7e-3) < 1e-6


def test_single_outlier():
    inputs = np.linspace(0.15, 1.65, 11)
    outputs = inputs.copy()
    outputs[5] += 110e-6
    # A centre outlier lifts the line by 110/11 uV and leaves its slope alone.
    assert deviation_uv(inputs, outputs) == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("inputs, outputs", [
    ([0.1, 0.2, 0.3], [0.1, 0.2]),
    ([0.1, 0.2], [0.1, 0.2]),
    ([], []),
    ([0.1, 0.2, 0.3], [0.1, float("nan"), 0.3]),
    ([0.5, 0.5, 0.5], [0.1, 0.2, 0.3]),
], ids=["lengths", "two points", "empty", "nan", "no sweep"])
def test_bad_transfer_raises(inputs, outputs):
    with pytest.raises(ValueError):
        deviation_uv(inputs, outputs)

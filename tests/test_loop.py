import math
from pathlib import Path

import numpy as np
import pytest

from linebuf.loop import figures, gain_margin_db, read_sweep, unity_gain, worst

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(0, 9, 9 * 40 + 1)


def poles(dc_gain, *hertz, frequency=FREQUENCY):
    gain = np.full(frequency.shape, dc_gain, dtype=complex)
    for pole in hertz:
        gain /= 1 + 1j * frequency / pole
    return gain


def magnitude(dc_gain, hertz, frequency):
    return dc_gain / math.prod(math.hypot(1, frequency / pole) for pole in hertz)


def phase(hertz, frequency):
    return -sum(math.degrees(math.atan(frequency / pole)) for pole in hertz)


def solve(function, low, high):
    # bisection in log frequency of a function that falls through zero
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return math.sqrt(low * high)


def test_three_equal_poles():
    # |T| = 1 at p sqrt(A^(2/3) - 1), the phase is -180 deg at p sqrt(3) where |T| = A/8
    result = figures(FREQUENCY, poles(4, 1e5, 1e5, 1e5))
    ugb = 1e5 * math.sqrt(4 ** (2 / 3) - 1)
    assert result["ugb_hz"] == pytest.approx(ugb, rel=2e-3)
    assert result["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(ugb / 1e5)), abs=0.1)
    assert result["gain_margin_db"] == pytest.approx(20 * math.log10(8 / 4), abs=0.02)
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(4), abs=1e-3)
    assert result["audio_gain_db"] == pytest.approx(20 * math.log10(magnitude(4, [1e5] * 3, 1e3)), abs=1e-3)


def test_follower_like_loop():
    # 90 dB, a dominant pole at 200 Hz, output and folding poles at 12 and 40 MHz: UGB near 5.7 MHz
    hertz = [200, 12e6, 40e6]
    dc_gain = 10 ** (90 / 20)
    ugb = solve(lambda f: magnitude(dc_gain, hertz, f) - 1, 1e5, 1e9)
    turn = solve(lambda f: phase(hertz, f) + 180, 1e5, 1e9)
    result = figures(FREQUENCY, poles(dc_gain, *hertz))
    assert result["ugb_hz"] == pytest.approx(ugb, rel=2e-3)
    assert result["phase_margin_deg"] == pytest.approx(180 + phase(hertz, ugb), abs=0.1)
    assert result["gain_margin_db"] == pytest.approx(-20 * math.log10(magnitude(dc_gain, hertz, turn)), abs=0.05)
    assert result["audio_gain_db"] == pytest.approx(20 * math.log10(magnitude(dc_gain, hertz, 1e3)), abs=0.01)
    assert result["dc_gain_db"] == pytest.approx(90, abs=0.01)


def test_doubled_gain_moves_every_figure():
    single = figures(FREQUENCY, poles(4, 1e5, 1e5, 1e5))
    double = figures(FREQUENCY, poles(8, 1e5, 1e5, 1e5))
    assert double["gain_margin_db"] == pytest.approx(single["gain_margin_db"] - 6.02, abs=0.02)
    assert double["gain_margin_db"] == pytest.approx(0, abs=0.02)
    assert double["ugb_hz"] > 1.3 * single["ugb_hz"]
    assert double["phase_margin_deg"] < single["phase_margin_deg"] - 20


def test_unstable_loop_has_negative_margins():
    result = figures(FREQUENCY, poles(16, 1e5, 1e5, 1e5))
    assert result["phase_margin_deg"] < 0
    assert result["gain_margin_db"] == pytest.approx(-20 * math.log10(2), abs=0.02)


def test_swapped_sign_raises():
    with pytest.raises(ValueError, match="sign"):
        figures(FREQUENCY, -poles(4, 1e5, 1e5, 1e5))


@pytest.mark.parametrize("dc_gain", [0.5, 1e9], ids=["below", "above"])
def test_no_unity_crossing_raises(dc_gain):
    with pytest.raises(ValueError, match="0 dB"):
        unity_gain(FREQUENCY, poles(dc_gain, 1e3))


def test_gain_back_above_unity_raises():
    gain = poles(1e4, 100, 1e7, 1e7)
    resonance = 1 + 1e6 * np.exp(-np.log(FREQUENCY / 3e8) ** 2 / 1e-2)
    with pytest.raises(ValueError, match="rises back"):
        unity_gain(FREQUENCY, gain * resonance)


def test_phase_short_of_180_raises():
    with pytest.raises(ValueError, match="-180"):
        gain_margin_db(FREQUENCY, poles(1e4, 100, 1e7))


def test_audio_frequency_outside_sweep_raises():
    frequency = np.logspace(4, 9, 201)
    with pytest.raises(ValueError, match="outside"):
        figures(frequency, poles(100, 1e5, 1e5, 1e5, frequency=frequency))


def test_read_sweep():
    frequency, gain = read_sweep(CASES / "loop_named.txt")
    assert frequency.size == 17
    assert frequency[0] == 1 and frequency[-1] == pytest.approx(1e8)
    assert gain[0] == pytest.approx(99.99999994 - 2.999999999e-3j)
    assert np.allclose(gain, poles(100, 1e5, 1e5, 1e5, frequency=frequency), rtol=1e-9)


@pytest.mark.parametrize("name", [
    "loop_absent.txt", "loop_empty.txt", "loop_short.txt", "loop_unsorted.txt", "loop_nan.txt",
    "loop_garbled.txt", "loop_ragged.txt",
])
def test_bad_file_raises(name):
    with pytest.raises((ValueError, OSError)):
        read_sweep(CASES / name)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[:300], poles(4, 1e5, 1e5, 1e5)),
    (FREQUENCY[::-1], poles(4, 1e5, 1e5, 1e5)),
    (FREQUENCY, np.where(FREQUENCY > 1e7, np.inf, poles(4, 1e5, 1e5, 1e5))),
], ids=["lengths", "backwards", "infinite"])
def test_bad_sweep_raises(frequency, gain):
    with pytest.raises(ValueError):
        figures(frequency, gain)


@pytest.mark.parametrize("order", [["low", "high"], ["high", "low"]])
def test_worst_over_levels(order):
    values = {
        "low": {"phase_margin_deg": 62.0, "ugb_hz": 5.1e6, "gain_margin_db": 12.0},
        "high": {"phase_margin_deg": 58.0, "ugb_hz": 6.0e6, "gain_margin_db": 9.5},
    }
    result = worst({level: values[level] for level in order})
    assert result["phase_margin_deg"] == (58.0, "high")
    assert result["ugb_hz"] == (5.1e6, "low")
    assert result["gain_margin_db"] == (9.5, "high")


def test_worst_refuses_uneven_levels():
    with pytest.raises(ValueError):
        worst({"low": {"ugb_hz": 5e6}, "high": {"ugb_hz": 6e6, "gain_margin_db": 10.0}})
    with pytest.raises(ValueError):
        worst({})
    with pytest.raises(ValueError):
        worst({"low": {"ugb_hz": math.nan}, "high": {"ugb_hz": 6e6}})

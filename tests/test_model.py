import math

import numpy as np
import pytest

from linebuf import model, spectrum

CENTRE = 0.9
AMPLITUDE = 0.6


def quadratic_cubic(a2, a3, points=65, low=0.15, high=1.65):
    inputs = np.linspace(low, high, points)
    x = inputs - CENTRE
    return inputs, inputs + a2 * x ** 2 + a3 * x ** 3


def db(value):
    return 20 * math.log10(abs(value))


# With v = c + A cos t, a2 x^2 gives a2 A^2 / 2 at 2f, and a3 x^3 gives a3 A^3 / 4 at 3f and 3 a3 A^3 / 4 at f.
def expected(a2, a3, amplitude=AMPLITUDE):
    fundamental = amplitude + 3 * a3 * amplitude ** 3 / 4
    return a2 * amplitude ** 2 / 2 / fundamental, a3 * amplitude ** 3 / 4 / fundamental


def test_known_second_and_third():
    a2, a3 = 2e-4, -5e-5
    harmonics = model.static_harmonics(*quadratic_cubic(a2, a3), CENTRE, AMPLITUDE)
    hd2, hd3 = expected(a2, a3)
    assert db(harmonics[2] / harmonics[1]) == pytest.approx(db(hd2), abs=0.1)
    assert db(harmonics[3] / harmonics[1]) == pytest.approx(db(hd3), abs=0.1)
    assert abs(harmonics[4] / harmonics[1]) < 1e-9
    assert model.thd_db(harmonics) == pytest.approx(10 * math.log10(hd2 ** 2 + hd3 ** 2), abs=0.1)


def test_signs_follow_the_terms():
    harmonics = model.static_harmonics(*quadratic_cubic(2e-4, -5e-5), CENTRE, AMPLITUDE)
    assert harmonics[2] > 0 and harmonics[3] < 0
    harmonics = model.static_harmonics(*quadratic_cubic(-2e-4, 5e-5), CENTRE, AMPLITUDE)
    assert harmonics[2] < 0 and harmonics[3] > 0


def test_amplitude_is_the_peak():
    # HD2 grows as A and HD3 as A^2: reading 0.6 V as a peak-to-peak figure moves both far past 0.1 dB
    a2, a3 = 2e-4, -5e-5
    inputs, outputs = quadratic_cubic(a2, a3)
    half = model.static_harmonics(inputs, outputs, CENTRE, AMPLITUDE / 2)
    hd2, hd3 = expected(a2, a3)
    assert abs(db(half[2] / half[1]) - db(hd2)) > 5
    assert abs(db(half[3] / half[1]) - db(hd3)) > 11


def test_centre_matters():
    # a pure cubic about 0.9 V read about 0.8 V gains a second harmonic
    inputs, outputs = quadratic_cubic(0, 1e-3)
    assert abs(model.static_harmonics(inputs, outputs, CENTRE)[2]) < 1e-12
    assert abs(model.static_harmonics(inputs, outputs, 0.8)[2]) > 1e-5


@pytest.mark.parametrize("case", ["short", "unsorted", "falling", "nan", "ragged", "narrow"])
def test_bad_sweeps_fail(case):
    inputs, outputs = quadratic_cubic(2e-4, 0)
    if case == "short":
        inputs, outputs = quadratic_cubic(2e-4, 0, points=32)
    elif case == "unsorted":
        inputs[[10, 11]] = inputs[[11, 10]]
    elif case == "falling":
        inputs, outputs = inputs[::-1], outputs[::-1]
    elif case == "nan":
        outputs[20] = np.nan
    elif case == "ragged":
        outputs = outputs[:-1]
    elif case == "narrow":
        inputs, outputs = quadratic_cubic(2e-4, 0, low=0.4)
    with pytest.raises(ValueError):
        model.static_harmonics(inputs, outputs, CENTRE, AMPLITUDE)


def tone(harmonics, frequency=1e3, periods=3, samples=4000, phase=0.3):
    times = np.linspace(0, periods / frequency, periods * samples + 1)
    angle = 2 * np.pi * frequency * times + phase
    inputs = CENTRE + AMPLITUDE * np.cos(angle)
    outputs = CENTRE + sum(value * np.cos(order * angle) for order, value in enumerate(harmonics) if order)
    return times, inputs, outputs


def test_tone_harmonics_are_phased_to_the_input():
    times, inputs, outputs = tone([0, 0.6, 1e-4, -2e-5])
    harmonics = model.tone_harmonics(times, inputs, outputs, periods=2, orders=5)
    assert harmonics[1] == pytest.approx(0.6, rel=1e-4)
    assert harmonics[2] == pytest.approx(1e-4, rel=2e-3)
    assert harmonics[3] == pytest.approx(-2e-5, rel=2e-3)


def test_tone_harmonic_with_a_swapped_sign_differs():
    times, inputs, outputs = tone([0, 0.6, 1e-4])
    swapped = model.tone_harmonics(times, inputs, 2 * CENTRE - outputs, periods=2, orders=3)
    assert swapped[2] == pytest.approx(-1e-4, rel=2e-3)


def test_share_is_recovered():
    static = np.array([0, 0.6, 1e-5, -4e-6])
    ratio = np.array([1, 1, 3 - 2j, 5 - 4j])
    for share in (0.0, 0.4, 1.0):
        measured = model.modelled_harmonics(static, ratio, share)
        assert model.scaled_share(static, measured, ratio) == pytest.approx(share, abs=1e-9)


def test_share_is_held_between_zero_and_one():
    static = np.array([0, 0.6, 1e-5, -4e-6])
    ratio = np.array([1, 1, 3, 5])
    assert model.scaled_share(static, model.modelled_harmonics(static, ratio, 2.5), ratio) == 1.0
    assert model.scaled_share(static, model.modelled_harmonics(static, ratio, -0.5), ratio) == 0.0


def test_loop_ratio_of_one_pole():
    frequency = np.logspace(0, 5, 101)
    gain = 1e5 / (1 + 1j * frequency / 100)
    ratio = model.loop_ratio(frequency, gain, np.array([2e3, 3e3]))
    assert abs(ratio[0]) == pytest.approx(abs((1 + gain[0]) / (1 + 1e5 / (1 + 20j))), rel=0.02)
    assert abs(ratio[1]) > abs(ratio[0])
    assert model.loop_ratio(frequency, gain, np.array([0.0]))[0] == pytest.approx(1)


def test_white_noise_over_the_band():
    frequency = np.logspace(math.log10(20), math.log10(20e3), 61)
    vrms = model.band_noise_vrms(frequency, np.full(frequency.shape, 30e-9))
    assert vrms == pytest.approx(30e-9 * math.sqrt(20e3 - 20), rel=1e-9)
    assert model.snr_db(vrms) == pytest.approx(20 * math.log10(0.6 / math.sqrt(2) / vrms), abs=1e-9)


def test_noise_band_is_cut_out_of_a_wider_spectrum():
    frequency = np.logspace(0, 6, 241)
    density = np.where((frequency > 40e3) | (frequency < 10), 1e-3, 30e-9)
    assert model.band_noise_vrms(frequency, density) == pytest.approx(30e-9 * math.sqrt(20e3 - 20), rel=0.01)


@pytest.mark.parametrize("case", ["short", "narrow", "negative", "nan", "falling"])
def test_bad_noise_spectra_fail(case):
    frequency = np.logspace(math.log10(20), math.log10(20e3), 61)
    density = np.full(frequency.shape, 30e-9)
    if case == "short":
        frequency, density = frequency[:5], density[:5]
    elif case == "narrow":
        frequency = frequency * 2
    elif case == "negative":
        density[3] = -1e-9
    elif case == "nan":
        density[3] = np.nan
    elif case == "falling":
        frequency = frequency[::-1]
    with pytest.raises(ValueError):
        model.band_noise_vrms(frequency, density)


def test_spur_is_the_largest_line_in_both_orders():
    ripple = {10e6: 1e-3, 20e6: 2e-3}
    low = {10e6: 0.01, 20e6: 0.002}
    high = {10e6: 0.001, 20e6: 0.02}
    assert spectrum.largest_dbv(model.spur_lines(ripple, low)) == (pytest.approx(20 * math.log10(1e-5 / math.sqrt(2))), 10e6)
    assert spectrum.largest_dbv(model.spur_lines(ripple, high)) == (pytest.approx(20 * math.log10(4e-5 / math.sqrt(2))), 20e6)


def test_spur_lines_need_matching_frequencies():
    with pytest.raises(ValueError):
        model.spur_lines({10e6: 1e-3}, {20e6: 0.01})
    with pytest.raises(ValueError):
        spectrum.largest_dbv({})

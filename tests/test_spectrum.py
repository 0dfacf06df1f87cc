import math
from pathlib import Path

import numpy as np
import pytest

from linebuf.spectrum import line_dbv, read_wrdata, spur_dbv, thd_db

CASES = Path(__file__).parent / "cases"
FREQUENCY = 1e3


def nonuniform_times(duration, points, seed=1):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * duration / steps.sum()


def tone(times, peaks, frequency=FREQUENCY, offset=0.9):
    phases = [0.3, 1.1, -0.7, 2.0]
    return offset + sum(peak * np.sin(2 * np.pi * (order + 1) * frequency * times + phases[order])
                        for order, peak in enumerate(peaks))


def test_thd_of_known_harmonics():
    # -70 dB and -80 dB lines sum to -69.586 dB.
    times = nonuniform_times(3.5e-3, 8000)
    values = tone(times, [0.6, 0.6 * 10 ** (-70 / 20), 0.6 * 10 ** (-80 / 20)])
    expected = 10 * math.log10(1e-7 + 1e-8)
    assert thd_db(times, values, FREQUENCY, 3) == pytest.approx(expected, abs=0.1)


def test_thd_catches_doubled_harmonic():
    times = nonuniform_times(2e-3, 6000)
    values = tone(times, [0.6, 2 * 0.6 * 10 ** (-70 / 20)])
    assert thd_db(times, values, FREQUENCY, 2) == pytest.approx(-70 + 6.02, abs=0.1)


def test_thd_uses_last_periods_only():
    # A start-up burst before the window must not count.
    times = nonuniform_times(3e-3, 9000)
    values = tone(times, [0.6, 0.6e-4])
    values[times < 0.9e-3] += 0.1 * np.sin(2 * np.pi * 2e3 * times[times < 0.9e-3])
    assert thd_db(times, values, FREQUENCY, 2) == pytest.approx(-80, abs=0.1)


@pytest.mark.parametrize("times, values", [
    ([], []),
    ([0.0], [1.0]),
    (np.linspace(0, 1.5e-3, 2000), np.zeros(2000)),
    (np.linspace(0, 3e-3, 30), np.zeros(30)),
    (np.linspace(0, 3e-3, 100), np.zeros(99)),
    (np.linspace(0, 3e-3, 100), np.full(100, np.nan)),
    (np.linspace(3e-3, 0, 100), np.zeros(100)),
], ids=["empty", "one", "short", "coarse", "lengths", "nan", "backwards"])
def test_thd_bad_record_raises(times, values):
    with pytest.raises(ValueError):
        thd_db(times, values, FREQUENCY, 2)


def test_thd_without_fundamental_raises():
    times = np.linspace(0, 2e-3, 2001)
    with pytest.raises(ValueError, match="fundamental"):
        thd_db(times, np.full(times.size, 0.9), FREQUENCY, 2)


def test_line_dbv():
    # 1 V peak is -3.01 dBV; a 2 kHz line and DC stay out.
    times = nonuniform_times(2e-3, 4000)
    values = tone(times, [1.0, 0.5])
    assert line_dbv(times, values, FREQUENCY, 2) == pytest.approx(-3.0103, abs=0.01)
    assert line_dbv(times, values, 2 * FREQUENCY, 4) == pytest.approx(-9.0309, abs=0.01)


def clock_record(peak_10mhz, peak_20mhz):
    # 100 kHz tone plus clock lines, 10 us at 1 ns average step
    times = nonuniform_times(10e-6, 10000, seed=3)
    values = (0.9 + 0.6 * np.sin(2 * np.pi * 1.01e5 * times)
              + peak_10mhz * np.sin(2 * np.pi * 10e6 * times + 0.4)
              + peak_20mhz * np.sin(2 * np.pi * 20e6 * times + 1.3))
    return times, values


def test_spur_picks_larger_20mhz_line():
    dbv, frequency = spur_dbv(*clock_record(100e-6, 300e-6))
    assert frequency == pytest.approx(20e6)
    assert dbv == pytest.approx(20 * math.log10(300e-6 / math.sqrt(2)), abs=0.3)


def test_spur_picks_larger_10mhz_line():
    dbv, frequency = spur_dbv(*clock_record(300e-6, 100e-6))
    assert frequency == pytest.approx(10e6)
    assert dbv == pytest.approx(20 * math.log10(300e-6 / math.sqrt(2)), abs=0.3)


def test_spur_short_record_raises():
    times = np.linspace(0, 0.2e-6, 500)
    with pytest.raises(ValueError):
        spur_dbv(times, np.zeros(times.size))


def test_read_wrdata_with_and_without_header():
    named_times, named = read_wrdata(CASES / "wrdata_named.txt", ["v(a)", "v(b)"])
    plain_times, plain = read_wrdata(CASES / "wrdata_plain.txt", ["v(a)", "v(b)"])
    assert named_times.size == plain_times.size == 20
    assert named_times[1] == pytest.approx(1e-7)
    assert named["v(a)"][1] == pytest.approx(6.28318489e-04)
    assert named["v(b)"][1] == pytest.approx(6.27690799e-07)
    np.testing.assert_array_equal(named["v(b)"], plain["v(b)"])


@pytest.mark.parametrize("name, columns", [
    ("wrdata_missing.txt", ["v(a)"]),
    ("wrdata_empty.txt", ["v(a)"]),
    ("wrdata_short_row.txt", ["v(a)", "v(b)"]),
    ("wrdata_garbled.txt", ["v(a)", "v(b)"]),
    ("wrdata_plain.txt", ["v(a)"]),
    ("wrdata_plain.txt", ["v(a)", "v(b)", "v(c)"]),
    ("wrdata_plain.txt", []),
])
def test_read_wrdata_bad_file_raises(name, columns):
    with pytest.raises((OSError, ValueError)):
        read_wrdata(CASES / name, columns)

"""Line amplitudes and distortion of transient records."""

import math
from pathlib import Path

import numpy as np

SAMPLES_PER_PERIOD = 256


def paired(first, second, names, minimum, kind=float):
    """Check two equal 1-D arrays of finite values, at least `minimum` long, named `names` in errors."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=kind)
    if first.ndim != 1 or first.shape != second.shape:
        raise ValueError(f"{names[0]} {first.shape} and {names[1]} {second.shape} differ in shape")
    if first.size < minimum:
        raise ValueError(f"{first.size} {names[0]} points, fewer than {minimum}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError(f"{names[0]} or {names[1]} holds a non-finite value")
    return first, second


def record(times, values):
    times, values = paired(times, values, ("times", "values"), 2)
    if np.any(np.diff(times) < 0):
        raise ValueError("record times go backwards")
    return times, values


def resample(times, values, frequency_hz, periods, samples_per_period, lines):
    """Interpolate the last whole periods onto a uniform grid.

    The grid leaves out its end point, so the window holds exactly `periods`
    periods and a line at a multiple of frequency_hz falls on one bin.
    Interpolation is linear, so the record's own time step must be small
    against the highest line read (a few hundred points a period).
    """
    times, values = record(times, values)
    if frequency_hz <= 0 or periods < 1 or int(periods) != periods:
        raise ValueError(f"need whole periods of a positive frequency, not {periods} of {frequency_hz} Hz")
    periods = int(periods)
    window = periods / frequency_hz
    start = times[-1] - window
    if start < times[0] - 1e-9 * window:
        raise ValueError(
            f"record spans {times[-1] - times[0]:.6g} s, shorter than {periods} periods ({window:.6g} s)")
    inside = np.count_nonzero(times >= start)
    if inside < 2 * lines * periods + 1:
        raise ValueError(f"{inside} samples in {periods} periods are too few to resolve {lines} lines")
    count = periods * samples_per_period
    grid = start + window * np.arange(count) / count
    return np.interp(grid, times, values)


def amplitudes(uniform):
    """Peak amplitude of every bin of a rectangular window."""
    spectrum = np.abs(np.fft.rfft(uniform)) / uniform.size
    spectrum[1:] *= 2
    return spectrum


def thd_db(times, values, fundamental_hz, periods, harmonics=10):
    samples = max(SAMPLES_PER_PERIOD, 4 * (harmonics + 1))
    uniform = resample(times, values, fundamental_hz, periods, samples, harmonics)
    spectrum = amplitudes(uniform)
    fundamental = spectrum[periods] ** 2
    if fundamental == 0:
        raise ValueError("record has no fundamental")
    distortion = sum(spectrum[order * periods] ** 2 for order in range(2, harmonics + 1))
    return 10 * math.log10(distortion / fundamental) if distortion > 0 else -math.inf


def dbv(peak):
    rms = peak / math.sqrt(2)
    return 20 * math.log10(rms) if rms > 0 else -math.inf


def line_dbv(times, values, frequency_hz, periods):
    uniform = resample(times, values, frequency_hz, periods, SAMPLES_PER_PERIOD, 1)
    return dbv(amplitudes(uniform)[periods])


def clock_lines(times, values, clock_hz=10e6, up_to_hz=20e6):
    """Peak amplitude of the line at the clock and at each of its harmonics through up_to_hz, keyed by
    frequency in Hz.

    The window is every whole clock period the record holds, under a Hann window, because the audio
    tone and its harmonics are not periodic in it and would leak into the clock bins of a rectangular
    one.
    """
    times, values = record(times, values)
    orders = math.floor(up_to_hz / clock_hz * (1 + 1e-9))
    if orders < 1:
        raise ValueError(f"no clock harmonic of {clock_hz} Hz up to {up_to_hz} Hz")
    periods = math.floor((times[-1] - times[0]) * clock_hz * (1 + 1e-9))
    if periods < 4:
        raise ValueError(f"record holds {periods} clock periods, fewer than 4")
    uniform = resample(times, values, clock_hz, periods, 8 * orders + 8, orders)

    spectrum = hann_amplitudes(uniform)
    return {order * clock_hz: float(spectrum[order * periods]) for order in range(1, orders + 1)}


def hann_amplitudes(uniform):
    """Peak amplitude of every bin under a Hann window (coherent gain 1/2), the mean taken out first."""
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(uniform.size) / uniform.size)
    return 2 * amplitudes((uniform - uniform.mean()) * hann)


def largest_dbv(lines):
    """The largest of a set of peak line amplitudes keyed by frequency, as (dBV rms, frequency in Hz)."""
    if not lines:
        raise ValueError("no lines")
    return max((dbv(peak), frequency) for frequency, peak in lines.items())


def spur_dbv(times, values, clock_hz=10e6, up_to_hz=20e6):
    """Largest line at the clock and its harmonics through up_to_hz, as (dBV, frequency in Hz)."""
    return largest_dbv(clock_lines(times, values, clock_hz, up_to_hz))


def read_wrdata(path, columns):
    """Read an ngspice wrdata file into (times, {name: values}).

    wrdata writes a scale and a value column for every vector, so `columns`
    names the vectors in the order they were written. A header line
    (set wr_vecnames) is skipped.
    """
    path = Path(path)
    columns = list(columns)
    if not columns:
        raise ValueError("no columns named")
    width = 2 * len(columns)
    lines = path.read_text().splitlines()
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and not looks_numeric(fields[0]):
            continue
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(text) for text in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    times = table[:, 0]
    for index in range(1, len(columns)):
        if not np.array_equal(table[:, 2 * index], times):
            raise ValueError(f"{path}: scale of {columns[index]} differs from the first")
    return times, {name: table[:, 2 * index + 1] for index, name in enumerate(columns)}


def looks_numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True

"""The buffer's error and noise model: THD at 1 kHz, SNR over the audio band and the pump-clock spur."""

import math

import numpy as np

from linebuf import spectrum

AMPLITUDE_V = 0.6
TONE_HZ = 1e3
BAND_HZ = (20.0, 20e3)
MIN_SWEEP_POINTS = 33
ORDERS = 9


def sweep(inputs, outputs):
    """Check a static transfer sweep and return it as arrays."""
    inputs, outputs = spectrum.paired(inputs, outputs, ("inputs", "outputs"), MIN_SWEEP_POINTS)
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("sweep inputs do not rise")
    return inputs, outputs


def static_harmonics(inputs, outputs, centre, amplitude=AMPLITUDE_V, orders=ORDERS):
    """Harmonics of the output for an input centre + amplitude cos(theta), from the static transfer.

    The output is fitted as a Chebyshev series in x = (v - centre) / amplitude over the swing, and
    T_k(cos theta) = cos(k theta), so the k-th coefficient is the k-th harmonic's signed amplitude.
    Returns the coefficients c_0 (the level) to c_orders.
    """
    inputs, outputs = sweep(inputs, outputs)
    low, high = centre - amplitude, centre + amplitude
    if inputs[0] > low + 1e-6 or inputs[-1] < high - 1e-6:
        raise ValueError(f"sweep {inputs[0]:.4f} to {inputs[-1]:.4f} V does not cover the swing {low:.4f} to {high:.4f} V")
    inside = (inputs >= low - 1e-6) & (inputs <= high + 1e-6)
    if np.count_nonzero(inside) < 2 * orders + 1:
        raise ValueError(f"{np.count_nonzero(inside)} points inside the swing are too few for {orders} orders")
    x = (inputs[inside] - centre) / amplitude
    return np.polynomial.chebyshev.chebfit(x, outputs[inside], orders)


def thd_db(harmonics):
    """THD of signed or complex harmonic amplitudes, the fundamental at index 1."""
    harmonics = np.asarray(harmonics)
    fundamental = abs(harmonics[1])
    if fundamental == 0:
        raise ValueError("no fundamental")
    distortion = math.sqrt(float(np.sum(np.abs(harmonics[2:]) ** 2)))
    return 20 * math.log10(distortion / fundamental) if distortion > 0 else -math.inf


def tone_harmonics(times, inputs, outputs, frequency_hz=TONE_HZ, periods=2, orders=ORDERS):
    """Complex harmonics of a periodic output, phased as the static model's are: the input's
    fundamental is turned to a cosine of zero phase, and harmonic k turned k times as far."""
    samples = max(spectrum.SAMPLES_PER_PERIOD, 4 * (orders + 1))
    uniform_in = spectrum.resample(times, inputs, frequency_hz, periods, samples, orders)
    uniform_out = spectrum.resample(times, outputs, frequency_hz, periods, samples, orders)
    lines_in = 2 * np.fft.rfft(uniform_in) / uniform_in.size
    lines_out = 2 * np.fft.rfft(uniform_out) / uniform_out.size
    turn = abs(lines_in[periods]) / lines_in[periods]
    if not math.isfinite(abs(turn)):
        raise ValueError("input has no fundamental")
    return np.array([lines_out[order * periods] * turn ** order for order in range(orders + 1)])


def loop_ratio(frequency, gain, harmonic_hz):
    """(1 + A(0)) / (1 + A(f)) at each harmonic frequency, from a loop-gain sweep that starts well
    below the audio band. The sweep's first point stands for DC, and so does any lower frequency."""
    logs = np.log10(frequency)
    at = np.log10(np.maximum(harmonic_hz, frequency[0]))
    gain_at = np.interp(at, logs, gain.real) + 1j * np.interp(at, logs, gain.imag)
    return (1 + gain[0]) / (1 + gain_at)


def scaled_share(static, measured, ratio):
    """The share s of the static distortion that grows with the falling loop gain, fitted to the
    distortion of a tone run by least squares over the harmonics from the second up:

        h_k = c_k (1 - s + s r_k)

    where c_k is the static harmonic and r_k = (1 + A(0)) / (1 + A(k f)). s is held between 0 and 1.
    """
    static, measured, ratio = (np.asarray(values)[2:] for values in (static, measured, ratio))
    direction = static * (ratio - 1)
    weight = float(np.sum(np.abs(direction) ** 2))
    if weight == 0:
        return 0.0
    share = float(np.sum(np.conj(direction) * (measured - static)).real) / weight
    return min(1.0, max(0.0, share))


def modelled_harmonics(static, ratio, share):
    harmonics = np.asarray(static, dtype=complex).copy()
    harmonics[2:] *= 1 - share + share * np.asarray(ratio)[2:]
    return harmonics


def band_noise_vrms(frequency, density, band=BAND_HZ):
    """Noise over the band from a density in V/sqrt(Hz), by the trapezoid rule on the power density,
    with the band's edges interpolated."""
    frequency, density = spectrum.paired(frequency, density, ("frequency", "density"), 10)
    if np.any(density < 0):
        raise ValueError("noise spectrum holds a negative density")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("noise frequencies do not rise")
    if frequency[0] > band[0] * (1 + 1e-6) or frequency[-1] < band[1] * (1 - 1e-6):
        raise ValueError(f"noise spectrum {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover the band")
    power = density ** 2
    inside = (frequency > band[0]) & (frequency < band[1])
    points = np.concatenate(([band[0]], frequency[inside], [band[1]]))
    values = np.concatenate(([np.interp(band[0], frequency, power)], power[inside], [np.interp(band[1], frequency, power)]))
    return math.sqrt(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))))


def snr_db(noise_vrms, amplitude=AMPLITUDE_V):
    if not noise_vrms > 0:
        raise ValueError(f"band noise {noise_vrms} is not positive")
    return 20 * math.log10(amplitude / math.sqrt(2) / noise_vrms)


def spur_lines(ripple_peak, ripple_gain):
    """The model's output lines: each Vddx ripple line times the Vddx-to-output gain at its frequency.
    Both map frequency in Hz to a peak volt figure and a gain magnitude."""
    if sorted(ripple_peak) != sorted(ripple_gain):
        raise ValueError(f"ripple lines at {sorted(ripple_peak)} Hz and gains at {sorted(ripple_gain)} Hz differ")
    return {frequency: ripple_peak[frequency] * abs(ripple_gain[frequency]) for frequency in ripple_peak}

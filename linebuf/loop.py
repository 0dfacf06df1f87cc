"""Unity-gain frequency and margins of a broken feedback loop."""

import math
from pathlib import Path

import numpy as np

from linebuf import spectrum

MIN_POINTS = 10


def sweep(frequency, gain):
    """Check a loop-gain sweep and return it as arrays of frequency in Hz and complex gain."""
    frequency, gain = spectrum.paired(frequency, gain, ("frequency", "gain"), MIN_POINTS, complex)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("sweep frequencies are not positive and rising")
    if np.any(gain == 0):
        raise ValueError("sweep holds a zero gain")
    return frequency, gain


def read_sweep(path):
    """Read an ngspice wrdata file of one complex vector (frequency, real, imaginary) into a sweep.
    A header line (set wr_vecnames) is skipped."""
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or (number == 1 and not spectrum.looks_numeric(fields[0])):
            continue
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 3")
        try:
            rows.append([float(text) for text in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows)
    return sweep(table[:, 0], table[:, 1] + 1j * table[:, 2])


def decibels(gain):
    return 20 * np.log10(np.abs(gain))


def phase_deg(gain):
    """Unwrapped phase. A follower's loop gain is positive at low frequency, so a sweep whose phase
    starts beyond 90 deg has its feedback sign swapped and raises."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise ValueError(f"loop phase is {phase[0]:.1f} deg at the lowest frequency, not near 0 (sign swapped?)")
    return phase


def crossings(frequency, values, level):
    """Every fall of `values` through `level`, as (log10 of the frequency, index before it), linear in
    log frequency."""
    found = []
    for index in np.flatnonzero((values[:-1] >= level) & (values[1:] < level)):
        fraction = (values[index] - level) / (values[index] - values[index + 1])
        logs = np.log10(frequency[index:index + 2])
        found.append((logs[0] + fraction * (logs[1] - logs[0]), int(index)))
    return found


def at(frequency, values, log_frequency):
    return float(np.interp(log_frequency, np.log10(frequency), values))


def unity_gain(frequency, gain):
    """(unity-gain frequency in Hz, phase margin in deg). The loop gain must start above 0 dB, fall
    through it once and stay under it for the rest of the sweep."""
    frequency, gain = sweep(frequency, gain)
    magnitude = decibels(gain)
    if magnitude[0] <= 0:
        raise ValueError(f"loop gain starts at {magnitude[0]:.2f} dB, never above 0 dB")
    found = crossings(frequency, magnitude, 0.0)
    if not found:
        raise ValueError(f"loop gain never falls through 0 dB up to {frequency[-1]:.4g} Hz")
    log_ugb, index = found[0]
    if np.any(magnitude[index + 1:] >= 0):
        again = frequency[index + 1:][magnitude[index + 1:] >= 0][0]
        raise ValueError(f"loop gain rises back to 0 dB at {again:.4g} Hz after its crossing")
    return 10 ** log_ugb, 180 + at(frequency, phase_deg(gain), log_ugb)


def gain_margin_db(frequency, gain):
    """Loop gain under 0 dB where the phase first reaches -180 deg after the unity-gain frequency.
    A loop with no phase margin gets the (negative) figure at the last -180 deg before it."""
    frequency, gain = sweep(frequency, gain)
    ugb, phase_margin = unity_gain(frequency, gain)
    log_ugb = math.log10(ugb)
    found = crossings(frequency, phase_deg(gain), -180.0)
    if phase_margin > 0:
        after = [log for log, _ in found if log > log_ugb]
        if not after:
            raise ValueError(f"loop phase never reaches -180 deg up to {frequency[-1]:.4g} Hz")
        log_180 = after[0]
    else:
        before = [log for log, _ in found if log <= log_ugb]
        if not before:
            raise ValueError("loop phase is past -180 deg from the lowest frequency")
        log_180 = before[-1]
    return -at(frequency, decibels(gain), log_180)


def gain_db_at(frequency, gain, hertz):
    """Loop gain magnitude at one frequency inside the sweep."""
    frequency, gain = sweep(frequency, gain)
    if not frequency[0] <= hertz <= frequency[-1]:
        raise ValueError(f"{hertz:.4g} Hz is outside the sweep, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return at(frequency, decibels(gain), math.log10(hertz))


def figures(frequency, gain, audio_hz=1e3):
    """Every figure of one loop-gain sweep. The lowest swept frequency stands for DC."""
    frequency, gain = sweep(frequency, gain)
    ugb, phase_margin = unity_gain(frequency, gain)
    return {
        "ugb_hz": float(ugb),
        "phase_margin_deg": phase_margin,
        "gain_margin_db": gain_margin_db(frequency, gain),
        "audio_gain_db": gain_db_at(frequency, gain, audio_hz),
        "dc_gain_db": float(decibels(gain[0])),
    }


def worst(by_level):
    """The smallest of each figure over the levels, with the level it came from:
    {figure: (value, level)}. Every level must carry every figure."""
    if not by_level:
        raise ValueError("no levels")
    names = set(next(iter(by_level.values())))
    if any(set(values) != names for values in by_level.values()):
        raise ValueError("levels carry different figures")
    for level, values in by_level.items():
        for name, value in values.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} at {level} is not finite")
    result = {}
    for name in sorted(names):
        level = min(by_level, key=lambda key: by_level[key][name])
        result[name] = (by_level[level][name], level)
    return result

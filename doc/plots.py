"""Datasheet curves from the bench folders of one signoff run (build/signoff/linebuf/spec)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linebuf import loop, spectrum  # noqa: E402

CORNERS = ("tt", "slow", "fast")
LEVELS = {"low": "0.15 V", "mid": "mid-supply", "high": "Vdd - 0.15 V"}
SIZE = (6.4, 3.6)
DPI = 100


def columns(path, width):
    rows = [line.split() for line in Path(path).read_text().splitlines()]
    rows = [row for row in rows if row and spectrum.looks_numeric(row[0])]
    if not rows or any(len(row) != width for row in rows):
        raise ValueError(f"{path}: not a table of {width} columns")
    return np.array(rows, dtype=float)


def deviation(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = columns(spec / "model" / corner / "transfer.txt", 4)
        inputs, outputs = table[:, 1], table[:, 3]
        line = np.polyval(np.polyfit(inputs, outputs, 1), inputs)
        axes.plot(inputs, (outputs - line) * 1e6, label=corner)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("deviation from best line (uV)")
    axes.set_title("Static transfer, pump held (model bench)")
    axes.grid(True)
    axes.legend()
    save(figure, out / "deviation.png")


def loop_gain(spec, out):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for level, label in LEVELS.items():
        frequency, gain = loop.read_sweep(spec / "stability" / "tt" / f"loop_{level}.txt")
        gain_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.set_title("Loop gain at tt, three input levels (stability bench)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both")
    gain_axes.set_ylim(-40, None)
    gain_axes.legend()
    save(figure, out / "loop.png")


def noise(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = columns(spec / "model" / corner / "noise.txt", 4)
        axes.loglog(table[:, 2], table[:, 3] * 1e9, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/sqrt(Hz))")
    axes.set_title("Input-referred noise density, clock stopped (.noise estimate, model bench)")
    axes.grid(True, which="both")
    axes.legend()
    save(figure, out / "noise.png")


def vddx(spec, out):
    times, waves = spectrum.read_wrdata(spec / "system" / "tt" / "system.dat", ["out", "inp", "vddx", "vdd"])
    figure, (start_axes, ripple_axes) = plt.subplots(1, 2, figsize=(8, 3.6))
    start = times <= 17e-6
    start_axes.plot(times[start] * 1e6, waves["vddx"][start], label="Vddx")
    start_axes.plot(times[start] * 1e6, waves["vdd"][start], label="Vdd")
    start_axes.set_xlabel("time (us)")
    start_axes.set_ylabel("V")
    start_axes.set_title("Power-up at tt (system bench)")
    start_axes.legend()
    idle = (times >= 12e-6) & (times <= 13e-6)
    ripple_axes.plot(times[idle] * 1e6, (waves["vddx"][idle] - waves["vddx"][idle].mean()) * 1e3)
    ripple_axes.set_xlabel("time (us)")
    ripple_axes.set_ylabel("Vddx - mean (mV)")
    ripple_axes.set_title("Vddx ripple, idle")
    for axes in (start_axes, ripple_axes):
        axes.grid(True)
    save(figure, out / "vddx.png")


def output_spectrum(spec, out):
    times, waves = spectrum.read_wrdata(spec / "model" / "tt" / "pump_waves.txt", ["out", "vddx"])
    window = times >= times[-1] - 5e-6
    periods = 50
    uniform = spectrum.resample(times[window], waves["out"][window], 10e6, periods, 64, 8)
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(uniform.size) / uniform.size)
    peaks = 2 * spectrum.amplitudes((uniform - uniform.mean()) * hann)
    frequency = np.arange(peaks.size) * 10e6 / periods
    rms = np.maximum(peaks / np.sqrt(2), 1e-12)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:] / 1e6, 20 * np.log10(rms[1:]))
    for line in (10e6, 20e6):
        index = round(line / (10e6 / periods))
        axes.annotate(f"{20 * np.log10(rms[index]):.1f} dBV", (line / 1e6, 20 * np.log10(rms[index])),
                      textcoords="offset points", xytext=(6, -4))
    axes.set_xlim(0, 100)
    axes.set_ylim(-220, -80)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output (dBV, Hann window)")
    axes.set_title("Output at tt, mid-supply input, pump running (model bench)")
    axes.grid(True)
    save(figure, out / "spectrum.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py SPEC_FOLDER PICTURE_FOLDER")
    spec, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    for plot in (deviation, loop_gain, noise, vddx, output_spectrum):
        plot(spec, out)


if __name__ == "__main__":
    main()

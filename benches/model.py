"""Block runs at one corner on the simulated netlist, then the error and noise model on their results."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linebuf import harness, loop, model, spectrum  # noqa: E402

SWEEP_STEPS = 64
TONE_PERIODS = 3
SPUR_WINDOW_S = 3e-6
CLOCK_HZ = 10e6
RIPPLE_HZ = (10e6, 20e6)

# Static distortion near -110 dB needs Newton's tolerance well under a microvolt.
TIGHT = ".options reltol=1e-7 vntol=1e-11 abstol=1e-14"


def transfer(levels, vdd):
    analysis = f"""{TIGHT}
.dc vinput 0.15 {vdd - 0.15:.6f} {(vdd - 0.3) / SWEEP_STEPS:.8f}
.control
set wr_vecnames
run
wrdata transfer.txt v(inp) v(out)
quit
.endc"""
    harness.run("transfer", harness.held_body(levels, 16, analysis))
    _, waves = spectrum.read_wrdata(harness.folder() / "transfer.txt", ["inp", "out"])
    return waves["inp"], waves["out"]


def tone(levels):
    stop = TONE_PERIODS / model.TONE_HZ
    analysis = f"""{TIGHT}
.tran 1u {stop:.6f} 0 1u
.control
set wr_vecnames
run
wrdata tone.txt v(inp) v(out)
quit
.endc"""
    line = f"vinput input_source 0 dc {{vdd/2}} sin({{vdd/2}} {model.AMPLITUDE_V} {model.TONE_HZ:.0f})"
    harness.run("tone", harness.held_body(levels, 16, analysis, input_line=line))
    times, waves = spectrum.read_wrdata(harness.folder() / "tone.txt", ["inp", "out"])
    return model.tone_harmonics(times, waves["inp"], waves["out"], periods=TONE_PERIODS - 1)


def loop_gain(levels):
    analysis = """
.control
set wr_vecnames
ac dec 20 1 100k
let loop = -v(out) / v(inn)
wrdata loop_mid.txt loop
quit
.endc"""
    harness.run("loop", harness.held_body(levels, 16, analysis, broken_loop=True))
    return loop.read_sweep(harness.folder() / "loop_mid.txt")


def ripple_gain(levels):
    analysis = f"""
.control
set wr_vecnames
ac lin 11 {RIPPLE_HZ[0]:.0f} {RIPPLE_HZ[1]:.0f}
let gain = v(out) / v(vddx)
wrdata ripple_gain.txt gain
quit
.endc"""
    harness.run("ripple_gain", harness.held_body(levels, 16, analysis, ripple=True))
    frequency, gain = loop.read_sweep(harness.folder() / "ripple_gain.txt")
    nearest = {line: np.argmin(abs(frequency - line)) for line in RIPPLE_HZ}
    if any(abs(frequency[index] - line) > 1 for line, index in nearest.items()):
        raise ValueError(f"the ripple sweep missed the lines {RIPPLE_HZ}")
    return {line: gain[index] for line, index in nearest.items()}


def noise(levels):
    analysis = """
.noise v(out) vinput dec 20 20 20k
.control
set wr_vecnames
run
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
quit
.endc"""
    line = "vinput input_source 0 dc {vdd/2} ac 1"
    harness.run("noise", harness.held_body(levels, 16, analysis, input_line=line), klu=False)
    frequency, spectra = spectrum.read_wrdata(harness.folder() / "noise.txt", ["onoise", "inoise"])
    return frequency, spectra["onoise"]


def main():
    vdd = harness.vdd()

    # pump running: held levels, Vddx ripple and the output's own lines
    levels = harness.pump_transient(waves="pump_waves.txt")
    print("* the block runs below hold vx and vg at the levels of one whole-circuit pump transient")
    print(f"held_vx_v = {levels['vx']:.4f}")
    print(f"held_vg_v = {levels['vg']:.4f}")
    times, waves = spectrum.read_wrdata(harness.folder() / "pump_waves.txt", ["out", "vddx"])
    window = times >= times[-1] - SPUR_WINDOW_S
    ripple = spectrum.clock_lines(times[window], waves["vddx"][window], CLOCK_HZ, RIPPLE_HZ[-1])
    circuit = spectrum.clock_lines(times[window], waves["out"][window], CLOCK_HZ, RIPPLE_HZ[-1])

    # block runs with the clock stopped
    inputs, outputs = transfer(levels, vdd)
    measured = tone(levels)
    frequency, gain = loop_gain(levels)
    gains = ripple_gain(levels)
    noise_frequency, density = noise(levels)

    # THD
    static = model.static_harmonics(inputs, outputs, vdd / 2)
    ratio = model.loop_ratio(frequency, gain, model.TONE_HZ * np.arange(len(static)))
    share = model.scaled_share(static, measured, ratio)
    modelled = model.modelled_harmonics(static, ratio, share)
    print(f"transfer_points = {len(inputs)}")
    print(f"offset_untrimmed_mv = {(np.interp(vdd / 2, inputs, outputs) - vdd / 2) * 1e3:.4f}")
    print(f"thd_static_db = {model.thd_db(static):.2f}")
    print(f"thd_follower_db = {model.thd_db(measured):.2f}")
    print(f"loop_gain_ratio_hd2 = {abs(ratio[2]):.3f}")
    print(f"loop_gain_ratio_hd3 = {abs(ratio[3]):.3f}")
    print(f"loop_share = {share:.3f}")
    for order in (2, 3):
        print(f"hd{order}_model_db = {20 * np.log10(abs(modelled[order]) / abs(modelled[1])):.2f}")
        print(f"hd{order}_follower_db = {20 * np.log10(abs(measured[order]) / abs(measured[1])):.2f}")
    print(f"thd_db = {model.thd_db(modelled):.2f}")

    # SNR, an estimate from .noise
    print("* noise from .noise with the clock stopped, an estimate that leaves out the pump's own noise")
    band = model.band_noise_vrms(noise_frequency, density)
    print(f"output_noise_uvrms = {band * 1e6:.4f}")
    print(f"snr_db = {model.snr_db(band):.2f}")

    # pump-clock spur
    lines = model.spur_lines({frequency: ripple[frequency] for frequency in RIPPLE_HZ}, gains)
    for frequency in RIPPLE_HZ:
        mhz = round(frequency / 1e6)
        print(f"vddx_ripple_mv_{mhz}mhz = {ripple[frequency] * 1e3:.4f}")
        print(f"ripple_gain_db_{mhz}mhz = {20 * np.log10(abs(gains[frequency])):.2f}")
        print(f"spur_model_dbv_{mhz}mhz = {spectrum.dbv(lines[frequency]):.2f}")
        print(f"spur_circuit_dbv_{mhz}mhz = {spectrum.dbv(circuit[frequency]):.2f}")
    modelled_spur, modelled_at = spectrum.largest_dbv(lines)
    circuit_spur, circuit_at = spectrum.largest_dbv(circuit)
    print(f"spur_model_dbv = {modelled_spur:.2f}")
    print(f"spur_model_mhz = {modelled_at / 1e6:.1f}")
    print(f"spur_circuit_dbv = {circuit_spur:.2f}")
    print(f"spur_circuit_mhz = {circuit_at / 1e6:.1f}")
    print(f"spur_error_db = {abs(modelled_spur - circuit_spur):.2f}")


if __name__ == "__main__":
    main()

"""The headphone driver's 1 kHz THD at 32 Ohm and 16 Ohm from held transients, with the static transfer's figure beside each."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linebuf import harness, hp, model, spectrum  # noqa: E402

PRODUCT = harness.HEADPHONE
TONE_HZ = 1e3
TONE_PERIODS = 3
# output peak, differential: 10 mW into 32 Ohm, and into 16 Ohm
LOADS = {"32ohm": (hp.LOAD_32, 0.8), "16ohm": (hp.LOAD_16, 0.565)}

# Distortion near -90 dB needs Newton's tolerance well under a microvolt.
TIGHT = ".options reltol=1e-7 vntol=1e-11 abstol=1e-14"

# inn is driven in antiphase with inp about mid-supply
INPUTS = """vinput_p source_p 0 dc {vdd/2}
binput_n source_n 0 v = {vdd} - v(source_p)"""


# A DC sweep of the whole driver stalls, so the static transfer is read from a slow held ramp: at
# 1.25 times the tone's swing in 200 us the loop's error from the ramp's rate is far below the
# harmonics read.
RAMP_US = 200


def transfer(levels, name, load, amplitude):
    span = 1.25 * amplitude
    analysis = f"""{TIGHT}
.tran 0.2u {RAMP_US + 10}u 0 0.5u
.control
set wr_vecnames
run
let differential = v(outp) - v(outn)
let input = v(source_p) - v(mid)
linearize input differential
wrdata transfer_{name}.txt input differential
quit
.endc"""
    line = (f"vinput_p source_p mid pwl(0 {-span:.6f} 10u {-span:.6f} {RAMP_US + 10}u {span:.6f})\n"
            "binput_n source_n 0 v = {vdd} - v(source_p)")
    harness.run(f"transfer_{name}", harness.held_body(levels, 16, analysis, input_line=line, product=PRODUCT, load=load))
    times, waves = spectrum.read_wrdata(harness.folder() / f"transfer_{name}.txt", ["input", "differential"])
    ramp = times >= 10e-6
    return waves["input"][ramp], waves["differential"][ramp]


def tone(levels, name, load, amplitude):
    stop = TONE_PERIODS / TONE_HZ
    analysis = f"""{TIGHT}
.tran 1u {stop:.6f} 0 1u
.control
set wr_vecnames
run
let differential = v(outp) - v(outn)
wrdata tone_{name}.txt differential
quit
.endc"""
    line = f"vinput_p source_p 0 dc {{vdd/2}} sin({{vdd/2}} {amplitude:.6f} {TONE_HZ:.0f})\nbinput_n source_n 0 v = {{vdd}} - v(source_p)"
    harness.run(f"tone_{name}", harness.held_body(levels, 16, analysis, input_line=line, product=PRODUCT, load=load))
    times, waves = spectrum.read_wrdata(harness.folder() / f"tone_{name}.txt", ["differential"])
    return times, waves["differential"]


def main():
    levels = harness.held_levels("1 kHz transients and slow ramps", product=PRODUCT)
    for name, (load, peak) in LOADS.items():
        amplitude = peak / hp.GAIN / 2
        inputs, outputs = transfer(levels, name, load, amplitude)
        static = model.static_harmonics(inputs, outputs, 0.0, amplitude)
        times, differential = tone(levels, name, load, amplitude)
        suffix = "" if name == "32ohm" else f"_{name}"
        print(f"tone_peak_v{suffix} = {np.ptp(differential[times >= times[-1] - 1 / TONE_HZ]) / 2:.4f}")
        print(f"thd_static_db{suffix} = {model.thd_db(static):.2f}")
        print(f"thd_db{suffix} = {spectrum.thd_db(times, differential, TONE_HZ, TONE_PERIODS - 1):.2f}")


if __name__ == "__main__":
    main()

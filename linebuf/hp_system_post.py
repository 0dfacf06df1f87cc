"""Figures of the headphone driver's system bench, from its run log and waveforms."""

import os
from pathlib import Path

import numpy as np

from linebuf import spectrum
from linebuf.harness import value as measure
from linebuf.system_post import settle_time

TONE_HZ = 100e3
TONE_VPP = 1.6
TONE_START = 18e-6
IDLE = (14e-6, 17e-6)


def report(folder, log_text):
    """Print the start-up, pop, idle and tone figures of one run in `folder`."""
    times, waves = spectrum.read_wrdata(Path(folder) / "hp_system.dat", ["outp", "outn", "vddx", "vdd"])
    outp, outn, vddx, vdd = waves["outp"], waves["outn"], waves["vddx"], waves["vdd"]
    differential = outp - outn

    # power-up, start-up and the mute's release
    supply_up = times[np.argmax(vdd >= 1.6)]
    settles = [settle_time(times, vddx, measure(log_text, "idle_vddx"), 10e-3, supply_up, IDLE[1])]
    settles += [settle_time(times, wave, measure(log_text, f"idle_{name}"), 1e-3, supply_up, IDLE[1])
                for name, wave in (("outp", outp), ("outn", outn))]
    if None in settles:
        print("* start-up: Vddx or an output is still outside its band inside the idle window, so settle_us is not printed")
    else:
        print(f"settle_us = {max(settles) * 1e6:.3f}")
    before_tone = times < TONE_START
    print(f"pop_mv = {np.max(np.abs(differential[before_tone])) * 1e3:.4f}")

    # idle
    vdd_level = float(os.environ["SIGNOFF_VDD"])
    idle_p, idle_n = measure(log_text, "idle_outp"), measure(log_text, "idle_outn")
    print(f"iq_ma = {-measure(log_text, 'idle_supply_a') * 1e3:.5f}")
    print(f"vddx_v = {measure(log_text, 'idle_vddx'):.4f}")
    print(f"headroom_v = {measure(log_text, 'idle_vddx') - vdd_level:.4f}")
    print(f"ripple_mvpp = {measure(log_text, 'idle_ripple') * 1e3:.4f}")
    print(f"vx_v = {measure(log_text, 'idle_vx'):.4f}")
    print(f"vg_v = {measure(log_text, 'idle_vg'):.4f}")
    # The common mode is judged by its largest deviation over the window, so that a common mode that
    # wanders about its mark is not passed by its average.
    idle = (times >= IDLE[0]) & (times <= IDLE[1])
    deviation = (outp[idle] + outn[idle]) / 2 - vdd_level / 2
    print(f"cm_mv = {deviation[np.argmax(np.abs(deviation))] * 1e3:.4f}")
    print(f"cm_mean_mv = {((idle_p + idle_n) / 2 - vdd_level / 2) * 1e3:.4f}")
    print(f"offset_idle_mv = {(idle_p - idle_n) * 1e3:.4f}")
    spur, frequency = spectrum.spur_dbv(times[idle], differential[idle])
    print(f"spur_dbv = {spur:.2f}")
    print(f"spur_mhz = {frequency / 1e6:.1f}")

    # tone, its last period after one period of settling
    # The row asks for the tone at the load, so an output that does not carry it has no THD figure.
    last = times >= times[-1] - 1 / TONE_HZ
    swing = np.ptp(differential[last])
    print(f"tone_vpp = {swing:.4f}")
    if abs(swing - TONE_VPP) > 0.1 * TONE_VPP:
        print(f"* the tone is {swing:.4f} Vpp at the load against {TONE_VPP} Vpp, so thd_db is not printed")
    else:
        print(f"thd_db = {spectrum.thd_db(times, differential, TONE_HZ, 1):.2f}")

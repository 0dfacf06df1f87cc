"""Figures of the system bench, from its run log and waveforms."""

import os
from pathlib import Path

import numpy as np

from linebuf import spectrum
from linebuf.harness import value as measure

TONE_HZ = 100e3
IDLE = (12e-6, 15e-6)


def settle_time(times, values, final, band, start, end):
    """Time from `start` until `values` stays within `band` of `final` up to `end`."""
    inside = (times >= start) & (times <= end)
    outside = np.abs(values[inside] - final) > band
    if not outside.any():
        return 0.0
    last = times[inside][outside][-1]
    if last >= IDLE[0]:
        return None
    return last - start


def report(folder, log_text):
    """Print the start-up, idle and tone figures of one system run in `folder`."""
    times, waves = spectrum.read_wrdata(Path(folder) / "system.dat", ["out", "inp", "vddx", "vdd"])
    out, vddx, vdd = waves["out"], waves["vddx"], waves["vdd"]

    # power-up and start-up
    supply_up = times[np.argmax(vdd >= 1.6)]
    vddx_settle = settle_time(times, vddx, measure(log_text, "idle_vddx"), 10e-3, supply_up, IDLE[1])
    out_settle = settle_time(times, out, measure(log_text, "idle_out"), 1e-3, supply_up, IDLE[1])
    if vddx_settle is None or out_settle is None:
        print("* start-up: Vddx or the output is still outside its band inside the idle window, so settle_us is not printed")
    else:
        print(f"settle_us = {max(vddx_settle, out_settle) * 1e6:.3f}")

    # idle
    vdd_level = float(os.environ["SIGNOFF_VDD"])
    vddx_level = measure(log_text, "idle_vddx")
    print(f"iq_ma = {-measure(log_text, 'idle_supply_a') * 1e3:.5f}")
    print(f"ripple_mvpp = {measure(log_text, 'idle_ripple') * 1e3:.4f}")
    print(f"headroom_v = {vddx_level - vdd_level:.4f}")
    print(f"vddx_v = {vddx_level:.4f}")
    print(f"vx_v = {measure(log_text, 'idle_vx'):.4f}")
    print(f"vr_v = {measure(log_text, 'idle_vr'):.4f}")
    print(f"vg_v = {measure(log_text, 'idle_vg'):.4f}")
    print(f"follower_vds_v = {measure(log_text, 'idle_vx') - vddx_level:.4f}")
    print(f"offset_idle_mv = {(measure(log_text, 'idle_out') - measure(log_text, 'idle_inp')) * 1e3:.4f}")
    idle = (times >= IDLE[0]) & (times <= IDLE[1])
    spur, frequency = spectrum.spur_dbv(times[idle], out[idle])
    print(f"spur_dbv = {spur:.2f}")
    print(f"spur_mhz = {frequency / 1e6:.1f}")

    # tone, its last period after one period of settling
    print(f"thd_db = {spectrum.thd_db(times, out, TONE_HZ, 1):.2f}")

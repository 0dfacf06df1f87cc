"""Figures of the system bench, from its run log and waveforms in $SIGNOFF_DIR."""

import os
from pathlib import Path

import numpy as np

from linebuf import netlist, spectrum, stress
from linebuf.harness import value as measure

TONE_HZ = 100e3
IDLE = (12e-6, 17e-6)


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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log_text = (folder / "run.log").read_text()
    times, waves = spectrum.read_wrdata(folder / "system.dat", ["out", "inp", "vddx", "vdd"])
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

    # tone
    print(f"thd_db = {spectrum.thd_db(times, out, TONE_HZ, 2):.2f}")

    # device stress
    nets, top = netlist.deck_instance("benches/system.spice")
    devices = netlist.flatten(netlist.read([f"cells/{top}.spice"]), top, "xdut", nets)
    values = stress.read_values(log_text)
    high = [device for device in devices if netlist.HIGH_VOLTAGE.match(device.model)]
    low = [device for device in devices if netlist.LOW_VOLTAGE.match(device.model)]
    bound, path = stress.worst(high, values)
    print(f"stress_v = {bound:.4f}")
    print(f"* largest 5 V device bound at {path}")
    bound, path = stress.worst(low, values)
    print(f"stress_1v8_v = {bound:.4f}")
    print(f"* largest 1.8 V device bound at {path}")


if __name__ == "__main__":
    main()

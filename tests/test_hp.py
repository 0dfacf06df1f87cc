import math

import numpy as np
import pytest

from linebuf import harness, hp, hp_system_post

TOP = """.subckt linebuf_hp vdd vss inp inn outp outn
xpump vdd vss ph1 ph1b ph2 ph2b nbias vx vr vg vddx linebuf_pump
xgain inp inn outp outn ga gb vss linebuf_hp_gain
xcmfb vdd vss nbias outp outn vcm cmctl linebuf_hp_cmfb
.ends
"""


def test_renamed_moves_only_the_named_pins():
    text = hp.renamed(TOP, {"xgain": {"outp": "outp_fb"}, "xcmfb": {"cmctl": "cmctl_in"}}, "lbreak outp outp_fb 1e6")
    assert "xgain inp inn outp_fb outn ga gb vss linebuf_hp_gain" in text
    assert "xcmfb vdd vss nbias outp outn vcm cmctl_in linebuf_hp_cmfb" in text
    assert text.index("lbreak outp outp_fb") < text.index(".ends")


@pytest.mark.parametrize("instances, message", [
    ({"xother": {"outp": "x"}}, "0 instances named xother"),
    ({"xgain": {"vcm": "x"}}, "0 pins on vcm"),
])
def test_renamed_fails_on_a_missing_instance_or_pin(instances, message):
    with pytest.raises(ValueError, match=message):
        hp.renamed(TOP, instances)


def test_renamed_without_the_top_fails():
    with pytest.raises(ValueError, match="no linebuf_hp"):
        hp.renamed(TOP.replace("linebuf_hp ", "other "), {"xgain": {"outp": "x"}})


def test_held_sources_go_into_the_driver():
    text = harness.held(TOP, 3.5, 3.8, product=harness.HEADPHONE, doubled=True)
    assert "vhold_x vx vss dc 3.500000 ac 2" in text
    assert "vhold_g vg vss dc 3.800000 ac 2" in text


def test_seeds_follow_the_levels():
    assert harness.seeds({"vx": 3.5}) == ""
    lines = harness.seeds({"nodeset": {"xdut.o1p": 1.0856, "outp": 0.9}})
    assert lines.split("\n") == [".nodeset v(xdut.o1p)=1.085600", ".nodeset v(outp)=0.900000"]


def test_inputs_drive_the_output_level_in_antiphase():
    lines = hp.inputs(0.8)
    half = 0.8 / hp.GAIN / 2
    assert f"{{vdd/2 + {-half:.6f}}}" in lines
    assert f"{{vdd/2 - {-half:.6f}}}" in lines


# A power-up record: Vddx steps up at 4 us, the outputs leave their idle level by a bump and settle,
# then a 100 kHz tone with 1 % of third harmonic from 18 us.
def record(path, pop_p=0.0, pop_n=0.0, cm=0.0):
    times = np.arange(0, 38e-6, 5e-9)
    vdd = np.minimum(times / 2e-6, 1.0) * 1.8
    vddx = np.where(times < 4e-6, 1.8, 3.3)
    bump = np.exp(-((times - 6e-6) / 0.3e-6) ** 2)
    tone = np.where(times >= 18e-6, 1.0, 0.0)
    phase = 2 * math.pi * 100e3 * (times - 18e-6)
    differential = tone * (0.8 * np.sin(phase) + 0.008 * np.sin(3 * phase))
    outp = 0.9 + cm + differential / 2 + pop_p * bump
    outn = 0.9 + cm - differential / 2 + pop_n * bump
    with open(path / "hp_system.dat", "w") as handle:
        for row in zip(times, outp, times, outn, times, vddx, times, vdd):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return f"""idle_supply_a = -9.5e-04
idle_vddx = 3.3
idle_vx = 3.53
idle_vg = 3.85
idle_ripple = 0.04
idle_outp = {0.9 + cm}
idle_outn = {0.9 + cm}
"""


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}


@pytest.mark.parametrize("pop_p, pop_n", [(0.004, -0.001), (-0.001, 0.004)])
def test_system_figures(tmp_path, monkeypatch, capsys, pop_p, pop_n):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    log = record(tmp_path, pop_p, pop_n, cm=0.012)
    hp_system_post.report(tmp_path, log)
    values = figures(capsys.readouterr().out)
    assert values["pop_mv"] == pytest.approx(5.0, abs=0.05)
    assert values["cm_mv"] == pytest.approx(12.0, abs=1e-6)
    assert values["cm_mean_mv"] == pytest.approx(12.0, abs=1e-6)
    assert values["iq_ma"] == pytest.approx(0.95)
    assert values["headroom_v"] == pytest.approx(1.5)
    assert values["thd_db"] == pytest.approx(-40.0, abs=0.1)
    assert values["tone_vpp"] == pytest.approx(1.6, abs=0.02)
    assert 2.0 < values["settle_us"] < 6.0


@pytest.mark.parametrize("sign", [+1, -1])
def test_common_mode_is_its_largest_deviation(tmp_path, monkeypatch, capsys, sign):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    log = record(tmp_path)
    path = tmp_path / "hp_system.dat"
    rows = np.loadtxt(path)
    wander = sign * (0.02 + 0.03 * np.sin(2 * math.pi * rows[:, 0] / 3e-6))
    rows[:, 1] += wander
    rows[:, 3] += wander
    np.savetxt(path, rows)
    hp_system_post.report(tmp_path, log)
    values = figures(capsys.readouterr().out)
    idle = (rows[:, 0] >= 14e-6) & (rows[:, 0] <= 17e-6)
    expected = wander[idle][np.argmax(np.abs(wander[idle]))] * 1e3
    assert values["cm_mv"] == pytest.approx(expected, abs=1e-3)
    assert sign * values["cm_mv"] > 45


def test_no_thd_without_the_tone(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    log = record(tmp_path)
    path = tmp_path / "hp_system.dat"
    rows = np.loadtxt(path)
    rows[:, 1] = 0.9 + (rows[:, 1] - 0.9) * 0.01
    rows[:, 3] = 0.9 + (rows[:, 3] - 0.9) * 0.01
    np.savetxt(path, rows)
    hp_system_post.report(tmp_path, log)
    values = figures(capsys.readouterr().out)
    assert values["tone_vpp"] == pytest.approx(0.016, abs=0.001)
    assert "thd_db" not in values


def test_system_figures_without_the_record_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises((OSError, ValueError)):
        hp_system_post.report(tmp_path, "idle_vddx = 3.3\n")


def test_system_figures_without_a_measure_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    log = record(tmp_path)
    with pytest.raises(ValueError, match="idle_outn"):
        hp_system_post.report(tmp_path, log.replace("idle_outn", "idle_other"))

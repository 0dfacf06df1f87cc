import pytest

from linebuf import netlist, stress

CASE = "tests/cases/stress_top.spice"


def devices():
    cells = netlist.read([CASE])
    return netlist.flatten(cells, "stress_top", "xdut", ["vdd", "0", "a", "y", "h"])


def log(values):
    return "\n".join(f"dev_{stress.label(path)} = {value}" for path, value in values.items())


def test_hierarchy_names_inner_nets():
    found = {device.path: device.nets for device in devices()}
    assert found["xdut.x1.xp"] == ["xdut.mid", "a", "vdd", "vdd"]
    assert found["xdut.x2.xn"] == ["y", "xdut.mid", "0", "0"]
    assert found["xdut.xswitch"] == ["h", "xdut.mid", "y", "0"]


def test_block_takes_every_terminal_pair():
    lines = stress.control_block(devices())
    switch = next(line for line in lines if line.startswith("let") and "v(h)" in line)
    for pair in ("abs(0 - v(h))", "abs(0 - v(xdut.mid))", "abs(0 - v(y))", "abs(v(h) - v(xdut.mid))", "abs(v(h) - v(y))", "abs(v(xdut.mid) - v(y))"):
        assert pair in switch
    assert lines[-2:] == ["quit", ".endc"]


@pytest.mark.parametrize("first, second", [(2.5, 1.0), (1.0, 2.5)])
def test_worst_device_in_both_orders(first, second):
    values = {"xdut.x1.xp": first, "xdut.x1.xn": 1.8, "xdut.x2.xp": second, "xdut.x2.xn": 1.8, "xdut.xswitch": 4.0}
    low = [device for device in devices() if netlist.LOW_VOLTAGE.match(device.model)]
    bound, path = stress.worst(low, stress.read_values(log(values)))
    assert bound == pytest.approx(2.5)
    assert path == ("xdut.x1.xp" if first > second else "xdut.x2.xp")


def test_unprinted_device_fails():
    with pytest.raises(KeyError):
        stress.worst(devices(), stress.read_values(log({"xdut.x1.xp": 1.8})))


def test_empty_log_fails():
    with pytest.raises(ValueError):
        stress.read_values("no figures here")


def test_no_devices_fails():
    with pytest.raises(ValueError):
        stress.worst([], {})


def test_unterminated_subcircuit_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt half a b\nxn a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(ValueError):
        netlist.read([broken])


def test_extracted_fingers_cover_the_schematic():
    extracted = [
        netlist.Device("xdut.xcore.x0", "sky130_fd_pr__nfet_g5v0d10v5", ["a", "b", "vss", "vss"], {"w": "50u", "l": "1u"}),
        netlist.Device("xdut.xcore.x1", "sky130_fd_pr__nfet_g5v0d10v5", ["vss", "b", "a", "vss"], {"w": "5e-05", "l": "1e-06"}),
        netlist.Device("xdut.xcore.x2", "sky130_fd_pr__pfet_01v8", ["c", "d", "vdd", "vdd"], {"w": "1", "l": "0.15", "m": "2"}),
        netlist.Device("xdut.xcore.x3", "sky130_fd_pr__pfet_01v8", ["vdd", "vdd", "vdd", "vdd"], {"w": "4", "l": "0.15"}),
    ]
    drawn = [
        netlist.Device("xdut.xcore.xbig", "sky130_fd_pr__nfet_g5v0d10v5", ["a", "b", "vss", "vss"], {"w": "100", "l": "1", "nf": "2"}),
        netlist.Device("xdut.xcore.xp", "sky130_fd_pr__pfet_01v8", ["c", "d", "vdd", "vdd"], {"w": "2", "l": "0.15"}),
    ]
    stress.check_coverage(extracted, drawn)
    assert [device.path for device in stress.judged(extracted)] == ["xdut.xcore.x0", "xdut.xcore.x1", "xdut.xcore.x2"]


@pytest.mark.parametrize("lost", [0, 1])
def test_lost_finger_fails_coverage(lost):
    fingers = [netlist.Device(f"xdut.x{index}", "sky130_fd_pr__nfet_01v8", ["a", "b", "0", "0"], {"w": "1"}) for index in range(4)]
    drawn = [netlist.Device("xdut.xn", "sky130_fd_pr__nfet_01v8", ["a", "b", "0", "0"], {"w": "4"})]
    with pytest.raises(ValueError, match="differ"):
        stress.check_coverage(fingers[:lost] + fingers[lost + 1:], drawn)


def test_other_model_fails_coverage():
    simulated = [netlist.Device("xdut.xn", "sky130_fd_pr__nfet_01v8_lvt", ["a", "b", "0", "0"], {"w": "4"})]
    drawn = [netlist.Device("xdut.xn", "sky130_fd_pr__nfet_01v8", ["a", "b", "0", "0"], {"w": "4"})]
    with pytest.raises(ValueError, match="differ"):
        stress.check_coverage(simulated, drawn)


@pytest.mark.parametrize("simulated", [[], [netlist.Device("xdut.xd", "sky130_fd_pr__nfet_01v8", ["a", "a", "a", "a"], {"w": "4"})]],
                         ids=["empty", "dummies only"])
def test_empty_list_fails_coverage(simulated):
    with pytest.raises(ValueError, match="no device"):
        stress.check_coverage(simulated, devices())


@pytest.mark.parametrize("parameters", [{}, {"w": "wide"}])
def test_unreadable_width_fails(parameters):
    with pytest.raises(ValueError):
        netlist.Device("xdut.xn", "sky130_fd_pr__nfet_01v8", ["a", "b", "0", "0"], parameters).width_um()


def test_schematic_widths_are_read():
    found = {device.path: device.width_um() for device in devices()}
    assert found == {"xdut.x1.xp": 1.0, "xdut.x1.xn": 0.5, "xdut.x2.xp": 1.0, "xdut.x2.xn": 0.5, "xdut.xswitch": 1.0}

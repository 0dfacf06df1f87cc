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


def test_committed_stress_block_is_current():
    nets, top = netlist.deck_instance("benches/system.spice")
    devices = netlist.flatten(netlist.read([f"cells/{top}.spice"]), top, "xdut", nets)
    committed = open("benches/system_stress.spice").read().split("\n")[1:]
    assert [line for line in committed if line] == stress.control_block(devices), "run make stress-measures"

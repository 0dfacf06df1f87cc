import pytest

from linebuf import netlist, stress

CASE = "tests/cases/stress_top.spice"


def devices():
    cells = netlist.read([CASE])
    return netlist.flatten(cells, "stress_top", "xdut", ["vdd", "0", "a", "y", "h"])


def extremes(values):
    lines = []
    for net, (high, low) in values.items():
        lines.append(f"hi_{stress.label(net)} = {high}")
        lines.append(f"lo_{stress.label(net)} = {low}")
    return stress.read_extremes("\n".join(lines))


def test_hierarchy_names_inner_nets():
    found = {device.path: device.nets for device in devices()}
    assert found["xdut.x1.xp"] == ["xdut.mid", "a", "vdd", "vdd"]
    assert found["xdut.x2.xn"] == ["y", "xdut.mid", "0", "0"]
    assert found["xdut.xswitch"] == ["h", "xdut.mid", "y", "0"]


def test_bound_is_highest_minus_lowest():
    values = {"vdd": (1.98, 0.0), "a": (1.5, -0.2), "xdut.mid": (2.1, 0.0), "y": (1.9, 0.1), "h": (4.0, 3.0)}
    low = [device for device in devices() if netlist.LOW_VOLTAGE.match(device.model)]
    bound, path = stress.worst(low, extremes(values))
    assert bound == pytest.approx(2.3)
    assert path == "xdut.x1.xp"


@pytest.mark.parametrize("first, second", [(2.5, 1.0), (1.0, 2.5)])
def test_worst_device_in_both_orders(first, second):
    values = {"vdd": (1.8, 0.0), "a": (first, 0.0), "xdut.mid": (1.8, 0.0), "y": (second, 0.0), "h": (0.0, 0.0)}
    low = [device for device in devices() if netlist.LOW_VOLTAGE.match(device.model)]
    bound, path = stress.worst(low, extremes(values))
    assert bound == pytest.approx(2.5)
    assert path.startswith("xdut.x1" if first > second else "xdut.x2")


def test_unmeasured_net_fails():
    values = {"vdd": (1.8, 0.0), "a": (1.8, 0.0)}
    with pytest.raises(KeyError):
        stress.worst(devices(), extremes(values))


def test_no_devices_fails():
    with pytest.raises(ValueError):
        stress.worst([], {})


def test_unterminated_subcircuit_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt half a b\nxn a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(ValueError):
        netlist.read([broken])

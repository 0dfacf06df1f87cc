from pathlib import Path

import pytest

from linebuf.tail import TailError, count_expected, parse, tail_vectors, total

CASES = Path(__file__).parent / "cases"
INNER = "msky130_fd_pr__pfet_g5v0d10v5"


def netlist(name):
    # Each case holds the core; the top level and output stage are shared.
    return (CASES / "tail_top.spice").read_text() + (CASES / name).read_text()


def test_split_fingers_in_schematic():
    text = netlist("tail_schematic.spice")
    assert count_expected(text) == 4
    vectors = tail_vectors(text, "xdut", count_expected(text))
    assert vectors == [f"@m.xdut.xcore.xinput.xmtail{finger}.{INNER}[id]" for finger in range(1, 5)]


def test_extracted_core_with_swapped_finger():
    expected = count_expected(netlist("tail_schematic.spice"))
    vectors = tail_vectors(netlist("tail_extracted.spice"), "XDUT", expected)
    assert vectors == [f"@m.xdut.xcore.{name}.{INNER}[id]" for name in ("x0", "x2", "x3", "x6")]


def test_flattened_extraction_names():
    # xinput_net_tail is another net, not the tail.
    vectors = tail_vectors(netlist("tail_extracted_flat.spice"), "xdut", 4)
    assert vectors == [f"@m.xdut.xcore.{name}.{INNER}[id]" for name in ("x0", "x2", "x5", "x6")]


def test_first_definition_wins():
    # An extracted cell comes ahead of the schematic's copy, as ngspice reads it.
    text = netlist("tail_extracted_flat.spice") + (CASES / "tail_schematic.spice").read_text()
    vectors = tail_vectors(text, "xdut", 4)
    assert vectors == [f"@m.xdut.xcore.{name}.{INNER}[id]" for name in ("x0", "x2", "x5", "x6")]


def test_missing_tail_raises():
    text = netlist("tail_missing.spice")
    with pytest.raises(TailError, match="no tail finger"):
        count_expected(text)
    with pytest.raises(TailError, match="no tail finger"):
        tail_vectors(text, "xdut", 4)


def test_lost_finger_raises():
    with pytest.raises(TailError, match="found 3 tail fingers"):
        tail_vectors(netlist("tail_extracted_short.spice"), "xdut", 4)


def test_extra_finger_raises():
    with pytest.raises(TailError, match="found 4 tail fingers"):
        tail_vectors(netlist("tail_schematic.spice"), "xdut", 3)


def test_other_top_raises():
    with pytest.raises(TailError, match="no subckt linebuf"):
        tail_vectors((CASES / "tail_schematic.spice").read_text(), "xdut", 4)


@pytest.mark.parametrize("text", [
    ".subckt linebuf_input a b\nxm1 tail g vddx vddx sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1\n",
    ".ends\n",
    "+ w=1\n",
], ids=["unclosed", "stray ends", "stray continuation"])
def test_garbled_netlist_raises(text):
    with pytest.raises(TailError):
        parse(text)


def test_total_sums_magnitudes():
    # Swapped fingers read with the opposite sign.
    assert total({"a": -2.5e-6, "b": -2.5e-6, "c": 2.4e-6, "d": -2.6e-6}) == pytest.approx(10e-6)
    assert total([1e-6, 3e-6]) == pytest.approx(4e-6)


@pytest.mark.parametrize("currents", [[], {}, [1e-6, float("nan")], [None], [True]])
def test_total_bad_currents_raise(currents):
    with pytest.raises(TailError):
        total(currents)


def test_merged_fingers_count_by_multiplier():
    vectors = tail_vectors(netlist("tail_extracted_merged.spice"), "xdut", 4)
    assert vectors == [f"@m.xdut.xcore.{name}.{INNER}[id]" for name in ("x0", "x6")]
    with pytest.raises(TailError, match="found 4 tail fingers"):
        tail_vectors(netlist("tail_extracted_merged.spice"), "xdut", 5)


@pytest.mark.parametrize("multiplier", ["0", "2.5", "{n}"])
def test_unreadable_multiplier_raises(multiplier):
    text = netlist("tail_extracted_merged.spice").replace("m=3", f"m={multiplier}")
    with pytest.raises(TailError, match="multiplier"):
        tail_vectors(text, "xdut", 4)

import pytest

from linebuf.merge import MergeError, merge

NETLIST = """* extracted
.subckt top a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.51 l=0.5
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4
+ w=0.51 l=0.5
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.6 ps=6 w=1 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=9 pd=9 as=9 ps=9 w=0.51 l=0.5
X4 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X5 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 a vss 1.5e-15
.ends
"""


def lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge_with_mult():
    text, before, after = merge(NETLIST)
    assert (before, after) == (4, 2)
    merged = lines(text)[0].split()
    assert merged[:6] == ["X0", "a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "m=2" in merged and "mult=2" in merged


def test_junctions_follow_the_drain_of_a_swapped_finger():
    # X1 lists vss as its drain, so its source side (as=0.4) is on a.
    merged = dict(word.split("=") for word in lines(merge(NETLIST)[0])[0].split() if "=" in word)
    assert float(merged["ad"]) == pytest.approx((0.1 + 0.4) / 2)
    assert float(merged["as"]) == pytest.approx((0.3 + 0.2) / 2)
    assert float(merged["pd"]) == pytest.approx((1 + 4) / 2)
    assert float(merged["ps"]) == pytest.approx((3 + 2) / 2)


def test_other_width_and_shorted_dummy():
    text = merge(NETLIST)[0]
    single = [line for line in lines(text) if line.startswith("X2 ")]
    assert len(single) == 1 and "m=" not in single[0]
    assert not any(line.startswith("X3 ") for line in lines(text))


def test_capacitors_are_kept():
    text = merge(NETLIST)[0]
    assert "X4 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4" in text
    assert "X5 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4" in text
    assert "C0 a vss 1.5e-15" in text


@pytest.mark.parametrize("text, message", [
    ("+ w=1\n", "continuation"),
    (".subckt top a\nC0 a 0 1f\n.ends\n", "no kit MOSFET"),
    (".subckt top a\nX0 a a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "four nets"),
    (".subckt top a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n.ends\n", "carries m="),
    (".subckt top a b\nX0 a b a b sky130_fd_pr__nfet_01v8 l=1\n.ends\n", "no w"),
    (".subckt top a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=x\n.ends\n", "junction value"),
], ids=["stray continuation", "no MOSFET", "three nets", "already multiplied", "no width", "garbled area"])
def test_bad_netlists_fail(text, message):
    with pytest.raises(MergeError, match=message):
        merge(text)

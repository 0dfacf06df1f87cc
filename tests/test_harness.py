import pytest

from linebuf import harness

CORE = """.subckt linebuf_core vdd vss vddx
X0 vx vg vddx vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1
X1 vx fly vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
"""


def test_held_sources_go_into_the_core():
    text = harness.held(".subckt other a\n.ends\n" + CORE, 3.4, 3.7)
    core = text[text.index(".subckt linebuf_core"):]
    assert "vhold_x vx vss dc 3.400000" in core
    assert "vhold_g vg vss dc 3.700000" in core
    assert core.index("vhold_g") < core.index(".ends")


@pytest.mark.parametrize("renamed", ["vx", "vg"])
def test_held_without_the_net_fails(renamed):
    with pytest.raises(ValueError, match=f"net {renamed}"):
        harness.held(CORE.replace(f" {renamed} ", " xpump_other "), 3.4, 3.7)


def test_held_without_a_core_fails():
    with pytest.raises(ValueError, match="no linebuf_core"):
        harness.held(".subckt linebuf a\n.ends\n", 3.4, 3.7)

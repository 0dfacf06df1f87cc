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


MACRO = """.subckt linebuf vdd vss inp inn out
X0 xcore_vx xcore_vg vddx vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1
X1 xcore_vx xcore_xpump_fly_a sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
"""

HIERARCHY = """.subckt linebuf vdd vss inp inn out
xcore vdd vss vddx inp inn clk ibias nbias fold_a fold_b iout_p iout_n linebuf_core
.ends
"""


def test_held_without_a_core_fails():
    with pytest.raises(ValueError, match="no linebuf_core"):
        harness.held(HIERARCHY, 3.4, 3.7)


def test_held_sources_go_on_the_flattened_core_nets():
    text = harness.held(MACRO, 3.4, 3.7, ripple=True)
    assert "vhold_x xcore_vx vss dc 3.400000 ac 1" in text
    assert "vhold_g xcore_vg vss dc 3.700000" in text
    assert text.index("vhold_g") < text.index(".ends")


def test_held_on_a_macro_without_the_net_fails():
    with pytest.raises(ValueError, match="net xcore_vg"):
        harness.held(MACRO.replace("xcore_vg", "xcore_other"), 3.4, 3.7)


def test_probes_follow_the_netlist():
    deck = ".save v(xdut.xcore.vx) v(out)\n.ic v(xdut.xcore.xpump.fly_a)=1"
    assert harness.probes(deck, MACRO) == ".save v(xdut.xcore_vx) v(out)\n.ic v(xdut.xcore_xpump_fly_a)=1"
    assert harness.probes(deck, HIERARCHY + CORE) == deck
    assert harness.probes(deck, CORE) == deck


SCHEMATIC = """.subckt linebuf_input vddx inp inn tail fold_a fold_b ptail tref
xpaira0 fold_a inp tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1
xpaira1 fold_a INP tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1
xpairb0 fold_b inn tail vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1
xtailrep0 ptail inp tref vddx sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1
.ends
"""

EXTRACTED = """.subckt linebuf_core vddx inp inn fold_a fold_b
X4 xinput_tail inp fold_a vddx sky130_fd_pr__pfet_g5v0d10v5 ad=7.25 w=50 l=1
X5 fold_b inn xinput_tail vddx sky130_fd_pr__pfet_g5v0d10v5 ad=7.25 w=50 l=1
X6 xinput_ptail inp xinput_tref vddx sky130_fd_pr__pfet_g5v0d10v5 ad=7.25 w=50 l=1
.ends
"""


def test_pair_offset_moves_only_the_inp_fingers():
    text = harness.with_pair_offset(SCHEMATIC, 0.004)
    assert "xpaira0 fold_a inp_shifted tail" in text
    assert "xpaira1 fold_a inp_shifted tail" in text
    assert "xpairb0 fold_b inn tail" in text
    assert "xtailrep0 ptail inp tref" in text
    assert text.index("voffset inp_shifted inp dc 0.004") < text.index(".ends")


def test_pair_offset_on_an_extracted_core():
    text = harness.with_pair_offset(EXTRACTED, -0.004)
    assert "X4 xinput_tail inp_shifted fold_a" in text
    assert "X6 xinput_ptail inp xinput_tref" in text
    assert "voffset inp_shifted inp dc -0.004" in text


def test_pair_offset_without_a_pair_fails():
    with pytest.raises(ValueError, match="no pair finger"):
        harness.with_pair_offset(SCHEMATIC.replace(" tail ", " other "), 0.004)


@pytest.mark.parametrize("analysis", [".noise v(out) vinput dec 20 20 20k", "noise v(out) vinput dec 20 20 20k"])
def test_noise_with_klu_fails(analysis, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(ValueError, match="klu=False"):
        harness.run("noise", f"{analysis}\n.control\nrun\n.endc")

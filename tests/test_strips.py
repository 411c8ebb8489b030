###############################################################################
# test_strips.py  Tests of the strap and base-line ladders
###############################################################################

import copy
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import strips  # noqa: E402

NETLIST = """* vga_core, extracted
.subckt vga_core ip outp vdd vss bon_i0 boff_i1
XA outp bon_i0 xvip_sp vss npn13g2 nx=1 selft=0
XB vdd boff_i1 xvip_sp vss npn13g2 nx=2 selft=0
XQ1A xvip_sp ip xvip_e1 vss npn13g2 nx=1 selft=0
XQ1B xvip_sp ip xvip_e1 vss npn13g2 nx=1 selft=0
XQ1C xvip_sp ip xvip_e1 vss npn13g2 nx=1 selft=0
XQ1D xvip_sp ip xvip_e1 vss npn13g2 nx=1 selft=0
XQ1E xvip_sp ip xvip_e1 vss npn13g2 nx=1 selft=0
C1 xvip_sp vss 1f
.ends vga_core
"""

LINE = {"y": -4.05, "width": 0.3, "riser_x": 20.0, "stack_end": 15.0, "strap_length": 2.8}
GEOMETRY = {
    "rows": [{"vga": "xvip", "side": "p", "group": "i", "y0": 0.0}],
    "devices": [{"name": "QO0", "nx": 1, "collector": "out", "base": "b0", "emitters": [0.0]},
                {"name": "QD1", "nx": 2, "collector": "vdd", "base": "d1",
                 "emitters": [10.0, 11.85]}],
    "feed": {"device": "QO0", "x": 0.0, "cuts": {"Via1": 2},
             "wires": [["TopMetal2", 100.0, 5.0]]},
    "strap": {"layers": {"TopMetal1": 2.0}},
    "column": {"Via2": 3, "TopVia1": 1},
    "base": {"lines": {"b0": LINE, "d1": LINE}, "line_layer": "Metal2",
             "stack_layers": ["Metal2", "Metal3"],
             "strap_layer": "Metal1", "strap_width": 0.4, "strap_cuts": {"Via1": 1},
             "riser_layers": ["Metal3", "Metal4"], "riser_width": 0.4, "riser_cuts": {"Via2": 1},
             "ports": {"i": -4.4}},
}


def resistors(text):
    found = {}
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].startswith("Rlad"):
            found[frozenset(tok[1:3])] = float(tok[3])
    return found


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


#---- known geometry ----------------------------------------------------------

def test_strap_column_and_feed():
    text, _ = strips.build(GEOMETRY, NETLIST)
    r = resistors(text)
    # TopMetal1 at 18 mohm/sq, 2 um wide, between device centres 0 and 10.925 um
    assert r[frozenset({"xvip_sp_u0", "xvip_sp_u1"})] == pytest.approx(0.018 * 10.925 / 2)
    # one column: 3 Via2 at 9 ohm and 1 TopVia1 at 2.2 ohm, one per emitter
    assert r[frozenset({"xvip_sp_e0", "xvip_sp_u0"})] == pytest.approx(5.2)
    assert r[frozenset({"xvip_sp_e1", "xvip_sp_u1"})] == pytest.approx(2.6)
    # 2 Via1 and 100 x 5 um of TopMetal2 at 11 mohm/sq
    assert r[frozenset({"xvip_sp", "xvip_sp_u0"})] == pytest.approx(4.5 + 0.22)


def test_strap_gap_leaves_one_layer():
    geo = copy.deepcopy(GEOMETRY)
    geo["strap"] = {"layers": {"TopMetal1": 2.0, "TopMetal2": 2.0},
                    "gaps": {"TopMetal1": [[4.0, 6.0]]}}
    r = resistors(strips.build(geo, NETLIST)[0])
    both = 1 / (2.0 / 0.018 + 2.0 / 0.011)
    expected = both * (10.925 - 2.0) + 0.011 * 2.0 / 2.0
    assert r[frozenset({"xvip_sp_u0", "xvip_sp_u1"})] == pytest.approx(expected)


def test_base_line_and_riser():
    text, _ = strips.build(GEOMETRY, NETLIST)
    r = resistors(text)
    assert r[frozenset({"bon_i0_r0_b0", "bon_i0_r0_l0"})] == pytest.approx(0.11 * 2.8 / 0.4 + 9)
    # stacked on two layers to x = 15, then Metal2 alone to the riser at 20
    assert r[frozenset({"bon_i0_r0_l0", "bon_i0_r0"})] == pytest.approx(
        0.088 * 15 / 0.3 / 2 + 0.088 * 5 / 0.3 + 9)
    assert r[frozenset({"bon_i0", "bon_i0_r0"})] == pytest.approx(0.088 * 0.35 / 0.4 / 2)


def test_taps_move_emitters_and_bases_only():
    text, _ = strips.build(GEOMETRY, NETLIST)
    x = devices(text)
    assert x["XA"][1:4] == ["outp", "bon_i0_r0_b0", "xvip_sp_e0"]
    assert x["XB"][1:4] == ["vdd", "boff_i1_r0_b1", "xvip_sp_e1"]
    for name in ("XQ1A", "XQ1B", "XQ1C", "XQ1D", "XQ1E"):
        assert x[name][1:4] == ["xvip_sp", "ip", "xvip_e1"]
    assert "C1 xvip_sp vss 1f" in text


def test_ladder_sits_inside_the_subcircuit():
    lines = strips.build(GEOMETRY, NETLIST)[0].splitlines()
    assert lines[-1].startswith(".ends")
    assert all(line.startswith(("Rlad", "*")) for line in lines[10:-1])


#---- netlists that must fail -------------------------------------------------

def test_missing_device_fails():
    with pytest.raises(strips.LadderError, match="no device for QD1"):
        strips.build(GEOMETRY, NETLIST.replace("XB vdd boff_i1 xvip_sp", "XB vdd boff_i1 other"))


def test_device_of_other_size_fails():
    with pytest.raises(strips.LadderError, match="no device for QD1"):
        strips.build(GEOMETRY, NETLIST.replace("nx=2", "nx=4"))


def test_extra_device_fails():
    extra = NETLIST.replace("C1 ", "XC outp bon_i0 xvip_sp vss npn13g2 nx=1\nC1 ")
    with pytest.raises(strips.LadderError, match="not in the drawing: XC"):
        strips.build(GEOMETRY, extra)


def test_missing_steering_net_fails():
    with pytest.raises(strips.LadderError, match="no steering net xvip_sp"):
        strips.build(GEOMETRY, NETLIST.replace("xvip_sp", "xvip_zz"))


def test_missing_input_device_fails():
    with pytest.raises(strips.LadderError, match="4 input devices"):
        strips.build(GEOMETRY, NETLIST.replace("XQ1E xvip_sp", "XQ1E vdd"))


def test_missing_subcircuit_fails():
    with pytest.raises(strips.LadderError, match="no subcircuit"):
        strips.build(GEOMETRY, NETLIST.replace("vga_core", "other"))


def test_unknown_layer_fails():
    geo = copy.deepcopy(GEOMETRY)
    geo["strap"]["layers"] = {"Metal9": 2.0}
    with pytest.raises(strips.LadderError, match="Metal9"):
        strips.build(geo, NETLIST)


def test_missing_file_fails(tmp_path, capsys):
    assert strips.main(["ladder", str(tmp_path / "none.json"), "x", "y"]) == 1
    assert "error" in capsys.readouterr().err


def test_ladder_node_already_in_the_netlist_fails():
    clashing = NETLIST.replace("C1 xvip_sp vss 1f", "C1 xvip_sp vss 1f\nC2 xvip_sp_u0 vss 1f")
    with pytest.raises(strips.LadderError, match="already in the netlist: xvip_sp_u0"):
        strips.build(GEOMETRY, clashing)

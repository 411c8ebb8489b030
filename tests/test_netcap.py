###############################################################################
# test_netcap.py  Tests of the net capacitance sums
###############################################################################

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import netcap  # noqa: E402

NETLIST = """* t, extracted
.subckt t a b vss
X1 a b vss vss npn13g2 nx=1
Cw0 a vss 2e-15
Cw1 a b 1.5f
C2 b vss 0.25p
.ends t
"""


def test_sums_ground_and_coupling():
    caps = netcap.net_capacitance(NETLIST, ["a", "b"])
    assert caps["a"] == pytest.approx(3.5e-15)
    assert caps["b"] == pytest.approx(251.5e-15)


def test_names_without_case():
    assert netcap.net_capacitance(NETLIST, ["A"])["A"] == pytest.approx(3.5e-15)


def test_coupling_of_a_pair():
    caps = netcap.net_capacitance(NETLIST, ["a:b", "B:A"])
    assert caps["a:b"] == pytest.approx(1.5e-15)
    assert caps["B:A"] == pytest.approx(1.5e-15)


def test_pair_without_coupling_is_an_error():
    with pytest.raises(netcap.NetcapError, match="b:vdd"):
        netcap.net_capacitance(NETLIST, ["b:vdd"])


def test_missing_net_is_an_error():
    with pytest.raises(netcap.NetcapError, match="outp"):
        netcap.net_capacitance(NETLIST, ["a", "outp"])


def test_garbled_value_is_an_error():
    with pytest.raises(netcap.NetcapError, match="not a number"):
        netcap.net_capacitance(NETLIST.replace("2e-15", "2x-15"), ["a"])


def test_short_line_is_an_error():
    with pytest.raises(netcap.NetcapError, match="fields"):
        netcap.net_capacitance(NETLIST.replace("Cw1 a b 1.5f", "Cw1 a b"), ["a"])


def test_missing_file_fails(tmp_path, capsys):
    assert netcap.main([str(tmp_path / "none.spice"), "a"]) == 1
    assert "error" in capsys.readouterr().err

###############################################################################
# test_fingers.py  Tests of the finger merge of the extraction
###############################################################################

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import fingers  # noqa: E402

NETLIST = """\
.subckt core a b g vss
X0 a g b vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
C1 a vss 2f
X2 a g b vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X3 a h b vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X4 c b e vss npn13g2 nx=1 selft=0
.ends core
""".splitlines()


def test_parallel_fingers_become_one_device():
    merged, before, after = fingers.merge(NETLIST)
    assert (before, after) == (4, 2)
    device = [line for line in merged if line.startswith("X0 ")][0].split()
    assert device[1:6] == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    p = dict(item.split("=") for item in device[6:])
    assert p["w"] == "30u" and p["ng"] == "3" and p["l"] == "0.45u"
    # X1 is drawn the other way round, so its 1.9p drain area lands on a and 3.4p on b
    assert p["ad"] == "5.7p" and p["as"] == "7.2p"
    assert p["pd"] == "31.14u" and p["ps"] == "41.44u"
    assert p["pre_layout"] == "0"


def test_other_lines_keep_their_place():
    merged, _, _ = fingers.merge(NETLIST)
    assert merged[0] == NETLIST[0] and merged[-1] == NETLIST[-1]
    assert "C1 a vss 2f" in merged and "X4 c b e vss npn13g2 nx=1 selft=0" in merged
    assert [line.split()[0] for line in merged if "sg13_hv" in line] == ["X0", "X3"]


def test_multi_finger_device_is_refused():
    with pytest.raises(fingers.FingerError, match="multi-finger"):
        fingers.merge(["X0 a g b vss sg13_hv_nmos w=20u l=0.45u ng=2 ad=1p as=1p pd=1u ps=1u"])


def test_garbled_or_missing_parameter_is_refused():
    with pytest.raises(fingers.FingerError, match="no ad"):
        fingers.merge(["X0 a g b vss sg13_hv_nmos w=10u l=0.45u as=1p pd=1u ps=1u"])
    with pytest.raises(fingers.FingerError, match="cannot read"):
        fingers.merge(["X0 a g b vss sg13_hv_nmos w=10u l=0.45u ad=1p as=1p pd=1u ps=1u junk"])
    with pytest.raises(fingers.FingerError, match="cannot read the value"):
        fingers.merge(["X0 a g b vss sg13_hv_nmos w=ten l=0.45u ad=1p as=1p pd=1u ps=1u",
                       "X1 a g b vss sg13_hv_nmos w=10u l=0.45u ad=1p as=1p pd=1u ps=1u"])

###############################################################################
# test_budget.py  Tests of the mismatch budget's netlist split and statistics
###############################################################################

import math

import numpy as np
import pytest

from arivec import acbench, budget, measure, trimproc

CORE = """\
* vga_core, extracted
.subckt vga_core ip in qp qn outp outn vdd vss tail_i sel_i btrim_i bon_i4 boff_i4
X0 tip sel_i tail_i vss sg13_hv_nmos w=10u l=0.45u
XQ1 xsp ip xe1 vss npn13g2 nx=5 selft=0
XQ2 xsn in xe2 vss npn13g2
+ nx=5 selft=0
X6 xe1 tip vss rsil l=3.34u w=10u
X7 xe2 tip vss rsil l=3.34u w=10u $ degeneration
X8 outp bon_i4 xsp vss npn13g2 nx=8 selft=0
X9 vdd boff_i4 xsp vss npn13g2 nx=8 selft=0
X10 vdd btrim_i xsp vss npn13g2 nx=3 selft=0
X11 tip vss vss rhigh l=0.12m w=0.5u b=0
C1 outp vss 1f
R1 xsp xsp_1 0.5
.ends vga_core

.subckt ppf inp inn ip in qp qn vss
XR1 inp ip vss rppd w=8u l=2.81u
XC1 inn ip cap_cmim w=12.53u l=12.53u
.ends ppf

.subckt level_shifter a vdd_logic vdd vss y yb
XMN1 y a vss vss sg13_hv_nmos w=32u l=0.45u ng=8
XMP1 y a vdd vdd sg13_hv_pmos w={wt*4e-6} l=0.4u
.ends level_shifter
"""

TOP = """\
.subckt arivec a b vdd vss
XPPF a b ip in qp qn vss ppf
XCORE ip in qp qn o1 o2 vdd vss t s bt b4 d4 vga_core
XLS1 a vdd vdd vss y1 yb1 level_shifter
XLS2 b vdd vdd vss y2 yb2 level_shifter
XCW y1 vss cparasitic c=5f
.ends arivec
"""

GROUP_OF = {"x0": "bias", "xq1": "input", "xq2": "input", "x6": "input", "x7": "input",
            "x8": "steer", "x9": "steer", "x10": "trim", "x11": "bias", "xr1": "ppf",
            "xc1": "ppf", "xmn1": "bias", "xmp1": "bias"}


def switched_off(text):
    return {ln.split()[0].lower() for ln in text.splitlines() if ln.endswith(" mm_ok=0")}


#---- netlist rewriting -------------------------------------------------------

@pytest.mark.parametrize("keep", budget.GROUPS)
def test_rewrite_turns_off_exactly_the_other_groups(keep):
    out = budget.rewrite(CORE, keep)
    want = set() if keep == "all" else {n for n, g in GROUP_OF.items() if g != keep}
    assert switched_off(out) == want
    assert out.count("mm_ok") == len(want)


def test_rewrite_joins_continuations_and_keeps_plain_elements():
    out = budget.rewrite(CORE, "steer")
    assert "XQ2 xsn in xe2 vss npn13g2 nx=5 selft=0 mm_ok=0" in out
    assert "X7 xe2 tip vss rsil l=3.34u w=10u mm_ok=0" in out
    assert "C1 outp vss 1f\n" in out and "R1 xsp xsp_1 0.5\n" in out
    assert "XMP1 y a vdd vdd sg13_hv_pmos w={wt*4e-6} l=0.4u mm_ok=0" in out


def test_top_has_no_mismatched_device():
    assert budget.rewrite(TOP, "input", {"ppf", "vga_core", "level_shifter"}) == TOP


def test_instance_with_mm_ok_is_refused():
    bad = CORE.replace("X8 outp bon_i4 xsp vss npn13g2 nx=8 selft=0",
                       "X8 outp bon_i4 xsp vss npn13g2 nx=8 selft=0 mm_ok=1")
    with pytest.raises(budget.BudgetError, match="already sets mm_ok"):
        budget.rewrite(bad, "input")


@pytest.mark.parametrize("line, match", [
    ("X8 outp bon_i4 xsp vss npn13g2 nx = 8", "cannot read"),
    ("X8 outp bon_i4 xsp vss npn13g2 nx=8 selft", "cannot read"),
    ("X8 outp b_other xsp vss npn13g2 nx=8", "no group rule"),
    ("X8 outp bon_i4 xsp vss rppd w=1u l=1u", "no group rule"),
    ("X8 outp bon_i4 xsp vss npn_unknown nx=8", "neither a subckt"),
    ("Q8 outp bon_i4 xsp npn13G2_NX_vbic", "primitive device"),
    (".include other.spice", "included file"),
])
def test_unreadable_or_unplaced_line_is_refused(line, match):
    bad = CORE.replace("X8 outp bon_i4 xsp vss npn13g2 nx=8 selft=0", line)
    with pytest.raises(budget.BudgetError, match=match):
        budget.rewrite(bad, "input")


def test_bias_instance_outside_both_lists_is_refused():
    net = ".subckt bias a vss\nXNEW a a vss vss sg13_hv_nmos w=1u l=1u\n.ends bias\n"
    with pytest.raises(budget.BudgetError, match="xnew"):
        budget.rewrite(net, "trim")


def test_placement_counts_through_the_hierarchy():
    p = budget.placement([CORE, TOP])
    assert p["input"] == {("vga_core", "npn13g2"): 2, ("vga_core", "rsil"): 2}
    assert p["bias"][("level_shifter", "sg13_hv_nmos")] == 2
    assert p["bias"][("vga_core", "rhigh")] == 1
    assert p["ppf"] == {("ppf", "rppd"): 1, ("ppf", "cap_cmim"): 1}


def test_deck_includes_the_given_netlists(tmp_path, monkeypatch):
    hdr = tmp_path / "header.spice"
    hdr.write_text(".param vdd=2.5\n.param vdd_logic=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(hdr))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    a, b = tmp_path / "cells.spice", tmp_path / "arivec.spice"
    text = acbench.deck_text([(0, 14)], "ac lin 1 10e9 10e9", "x.data", netlists=[a, b])
    inc = [ln for ln in text.splitlines() if ln.startswith(".include")]
    assert inc[:3] == [f".include {hdr}", f".include {a}", f".include {b}"]
    assert not any("circuits/arivec.spice" in ln for ln in inc)


#---- statistics --------------------------------------------------------------

def record(imb, quad, word, phase=0.5, amp=0.05):
    return {"imbalance_db": imb, "quad_deg": quad, "word": word, "rms_phase_deg": phase,
            "rms_amp_db": amp}


def samples_of(columns):
    """columns: {group: [(imb, quad, word), ...]} -> one {group: record} a seed."""
    n = len(next(iter(columns.values())))
    return [{g: record(*columns[g][i]) for g in budget.GROUPS} for i in range(n)]


def test_sigmas_and_shares_of_known_values():
    cols = {
        "all":   [(0.0, 0.0, 14), (2.0, 1.0, 18), (0.0, 0.0, 14), (2.0, 1.0, 18)],
        "input": [(0.5, 0.0, 15), (-0.5, 0.0, 17), (0.5, 0.0, 15), (-0.5, 0.0, 17)],
        "steer": [(0.5, 0.5, 16)] * 4,
        "trim":  [(0.5, 0.0, 16)] * 4,
        "bias":  [(0.5, 0.0, 16)] * 4,
        "ppf":   [(0.0, 0.0, 16), (0.0, 1.0, 16), (0.0, 0.0, 16), (0.0, 1.0, 16)],
    }
    stats, sums = budget.aggregate(samples_of(cols))
    assert stats["all"]["sigma_imbalance_db"] == pytest.approx(math.sqrt(4 / 3))
    assert stats["input"]["sigma_imbalance_db"] == pytest.approx(math.sqrt(1 / 3))
    assert stats["input"]["share_imbalance"] == pytest.approx(0.25)
    assert stats["steer"]["share_imbalance"] == 0.0
    assert stats["ppf"]["share_quad"] == pytest.approx(1.0)
    assert stats["input"]["word_mean"] == pytest.approx(16.0)
    assert stats["input"]["word_sigma"] == pytest.approx(math.sqrt(4 / 3))
    assert (stats["all"]["word_min"], stats["all"]["word_max"]) == (14, 18)
    assert sums["imbalance_db"]["sum_of_groups"] == pytest.approx(1 / 3)
    assert sums["imbalance_db"]["all"] == pytest.approx(4 / 3)
    assert sums["quad_deg"]["sum_of_groups"] == pytest.approx(1 / 3)


def test_aggregate_refuses_one_sample_or_a_missing_group():
    one = samples_of({g: [(0.0, 0.0, 14)] for g in budget.GROUPS})
    with pytest.raises(budget.BudgetError, match="two or more"):
        budget.aggregate(one)
    two = samples_of({g: [(0.0, 0.0, 14)] * 2 for g in budget.GROUPS})
    del two[1]["trim"]
    with pytest.raises(budget.BudgetError, match="sample 2 has no result for trim"):
        budget.aggregate(two)


def test_load_run_refuses_a_missing_sample(tmp_path):
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.load_run(tmp_path, 2)


#---- the eight states' errors ------------------------------------------------

def test_code_errors_of_the_trim_states():
    codes = np.array(trimproc.TRIM_CODES)
    ideal = np.exp(1j * np.radians(codes * measure.STEP_DEG + 30.0))
    r = measure.code_errors(codes, ideal)
    assert r.rms_phase_deg == pytest.approx(0.0, abs=1e-9)
    assert r.rms_amp_db == pytest.approx(0.0, abs=1e-9)

    bent = ideal * np.exp(1j * np.radians(np.where(codes == 8, 7.0, 0.0)))
    assert measure.code_errors(codes, bent).rms_phase_deg == pytest.approx(math.sqrt(49 / 7))

    with pytest.raises(measure.MeasurementError, match="code 0"):
        measure.code_errors(codes[1:], ideal[1:])
    with pytest.raises(measure.MeasurementError, match="S21 values"):
        measure.code_errors(codes, ideal[:7])

###############################################################################
# test_modelbench.py  Fits, comparison and parsing of the model bench
###############################################################################

import math

import numpy as np
import pytest

from arivec import measure, table
from arivec import modelbench as mb
from arivec.measure import MeasurementError

F = np.linspace(8e9, 11e9, 31)

PPF_KNOWN = {
    "r1_0": 100.0, "r1_1": 101.0, "r1_2": 99.0, "r1_3": 100.5,
    "c1_0": 238e-15, "c1_1": 236e-15, "c1_2": 240e-15, "c1_3": 238e-15,
    "r2_0": 200.0, "r2_1": 198.0, "r2_2": 202.0, "r2_3": 200.0,
    "c2_0": 238e-15, "c2_1": 68e-15, "c2_2": 69e-15, "c2_3": 67e-15,
    "rcm_p": 1000.0, "rcm_n": 990.0,
    "cw_ip": 6e-15, "cw_in": 5e-15, "cw_qp": 5.5e-15, "cw_qn": 6e-15,
    "cp_inp": 2.6e-15, "cp_inn": 2.5e-15, "cp_cm": 5.3e-15,
    "cp_s0": 2.5e-15, "cp_s1": 2.4e-15, "cp_s2": 2.5e-15, "cp_s3": 2.6e-15,
}


def ppf_runs(params, rin=3900.0, cin=66e-15):
    """Records of the PPF bench from the model itself: inp driven, then inn."""
    runs = []
    for v_in in ((1.0, 0.0), (0.0, 1.0)):
        v = mb.ppf_solve(F, params, v_in, rin, cin)
        w = 2 * np.pi * F
        run = dict(v, inp=np.full(F.size, v_in[0], complex), inn=np.full(F.size, v_in[1], complex))
        for node in ("inp", "inn"):
            i = 1j * w * params[f"cp_{node}"] * run[node]
            for name, kind, a, b in mb.PPF_BRANCHES:
                if node in (a, b) and not name.startswith("cp_"):
                    other = run[b if node == a else a] if (b if node == a else a) != "0" else 0
                    y = 1 / params[name] if kind == "r" else 1j * w * params[name]
                    i = i + y * (run[node] - other)
            run["i_" + node] = i
        runs.append(run)
    return runs


# ---- trim cells --------------------------------------------------------------------------------

def test_trim_fit_recovers_pedestal_and_bit_weights():
    weights = (0.24, 0.47, 0.95, 1.91, 3.78)
    t_q = np.array([1.25 + sum(b * c for b, c in zip(mb.word_bits(w), weights)) for w in range(32)])
    t_i = np.array([0.77 + sum((1 - b) * c for b, c in zip(mb.word_bits(w), weights))
                    for w in range(32)])
    p, resid = mb.fit_trim(t_q, t_i)
    assert resid < 1e-12
    assert p["tq_ped"] == pytest.approx(1.25)
    assert p["ti_ped"] == pytest.approx(0.77)
    assert [p[f"tq_b{k}"] for k in range(5)] == pytest.approx(weights)
    assert [p[f"ti_b{k}"] for k in range(5)] == pytest.approx(weights)


@pytest.mark.parametrize("t_q", [np.ones(31), np.r_[np.ones(31), np.nan], np.r_[np.ones(31), 0.0]])
def test_trim_fit_refuses_a_short_or_garbled_sweep(t_q):
    with pytest.raises(MeasurementError):
        mb.fit_trim(t_q, np.ones(32))


def test_bias_figures_read_the_units_and_the_levels_at_word_17():
    levels = ["v(vhi)", "itail_i", "itail_q"]
    d = {"v-sweep": np.arange(32.0), "iwq": np.full(32, 5e-3), "itq": np.full(32, 0.5e-3),
         "iwi": np.full(32, 5e-3), "iti": np.full(32, 1e-3), "v(vhi)": np.linspace(2, 2.2, 32),
         "itail_i": np.full(32, 10e-3), "itail_q": np.full(32, 10e-3)}
    t_q, t_i, at = mb.bias_figures(d, levels)
    assert t_q == pytest.approx(np.full(32, 3.1))
    assert t_i == pytest.approx(np.full(32, 6.2))
    assert at["v(vhi)"] == pytest.approx(2 + 0.2 * 17 / 31)
    d["v-sweep"] = np.arange(1.0, 33.0)
    with pytest.raises(MeasurementError):
        mb.bias_figures(d, levels)


# ---- bits and compression -------------------------------------------------------------------

def test_bit_fit_recovers_transconductance_and_pole_of_each_bit():
    g = [0.87e-3, 1.75e-3, 3.5e-3, 7.0e-3, 14.0e-3]
    tau = [2.0e-12, 2.2e-12, 2.6e-12, 2.9e-12, 3.1e-12]
    y = [gk / (1 + 1j * mb.OMEGA * tk) for gk, tk in zip(g, tau)]
    words = np.array([1e-7 + sum(b * yk for b, yk in zip(mb.word_bits(w), y)) for w in range(32)])
    p, leak, resid = mb.fit_bits(words)
    assert resid < 1e-12
    assert leak == pytest.approx(1e-7)
    assert [p[f"g{k}"] for k in range(5)] == pytest.approx(g)
    assert [p[f"tau{k}"] for k in range(5)] == pytest.approx(tau)


def test_bit_fit_refuses_a_bit_that_leads_and_a_short_record():
    words = np.array([sum(b * (1 + 0.1j) for b in mb.word_bits(w)) for w in range(32)])
    with pytest.raises(MeasurementError, match="leads"):
        mb.fit_bits(words)
    with pytest.raises(MeasurementError):
        mb.fit_bits(words[:31])


def test_tanh_fit_recovers_the_limit():
    v = np.arange(-0.4, 0.4001, 0.02)
    i_max, vlim, resid = mb.fit_tanh(v, 4.6e-3 * np.tanh(v / 0.15))
    assert (i_max, vlim) == pytest.approx((4.6e-3, 0.15), rel=1e-6)
    assert resid < 1e-6


def test_tanh_fit_refuses_a_falling_or_garbled_transfer():
    v = np.arange(-0.4, 0.4001, 0.02)
    with pytest.raises(MeasurementError):
        mb.fit_tanh(v, -np.tanh(v / 0.15))
    with pytest.raises(MeasurementError):
        mb.fit_tanh(v, np.r_[np.tanh(v[:-1] / 0.15), np.nan])


# ---- combiner and follower -------------------------------------------------------------------

def test_load_and_follower_fits_recover_their_elements():
    p, resid = mb.fit_load(F, mb.load_z(F, 30.3, 283e-12, 45e-15))
    assert (p["rl"], p["ll"], p["csum"]) == pytest.approx((30.3, 283e-12, 45e-15), rel=1e-4)
    assert resid < 1e-6
    h = mb.follower_h(F, 0.93, 1.55e-12, 6.4, 4e-12, 12e-15)
    p, resid = mb.fit_follower(F, h, mb.follower_z(F, 6.4, 4e-12, 12e-15))
    assert p["aef"] == pytest.approx(0.93, rel=1e-4)
    assert p["tau_ef"] == pytest.approx(1.55e-12, rel=1e-3)
    assert p["rout"] == pytest.approx(6.4, rel=1e-4)
    assert resid < 1e-5


def test_load_fit_refuses_a_record_off_the_grid():
    with pytest.raises(MeasurementError):
        mb.fit_load(F, mb.load_z(F, 30, 283e-12, 45e-15)[:-1])
    with pytest.raises(MeasurementError):
        mb.fit_load(F, np.zeros(F.size))


# ---- PPF --------------------------------------------------------------------------------------

def test_ppf_fit_recovers_every_branch_including_a_wrong_one():
    p, resid = mb.fit_ppf(F, ppf_runs(PPF_KNOWN), 3900.0, 66e-15)
    assert resid < 1e-9
    for name, value in PPF_KNOWN.items():
        assert p[name] == pytest.approx(value, rel=1e-6), name


def test_ppf_of_equal_branches_is_in_quadrature_and_a_wrong_capacitor_is_not():
    equal = {k: (v if k[:2] not in ("r1", "c1", "r2", "c2") else
                 {"r1": 100.0, "c1": 238e-15, "r2": 200.0, "c2": 68e-15}[k[:2]])
             for k, v in PPF_KNOWN.items()}
    equal.update({"rcm_p": 1000.0, "rcm_n": 1000.0})
    equal.update({k: 5e-15 for k in ("cw_ip", "cw_in", "cw_qp", "cw_qn")})
    equal.update({k: 2.5e-15 for k in ("cp_inp", "cp_inn", "cp_cm", "cp_s0", "cp_s1", "cp_s2",
                                       "cp_s3")})
    for c2_0, near in ((68e-15, True), (238e-15, False)):
        v = mb.ppf_solve([10e9], dict(equal, c2_0=c2_0), (0.5, -0.5), 3900.0, 66e-15)
        quad = math.degrees(np.angle((v["qp"] - v["qn"]) / (v["ip"] - v["in"]))[0]) - 90
        assert (abs(quad) < 1e-6) == near


def test_ppf_fit_refuses_a_missing_node():
    runs = ppf_runs(PPF_KNOWN)
    del runs[0]["s1_2"]
    with pytest.raises(MeasurementError, match="s1_2"):
        mb.fit_ppf(F, runs, 3900.0, 66e-15)


# ---- comparison -------------------------------------------------------------------------------

def ideal_states():
    return np.array([complex(*table.vector(k)) for k in range(64)])


def test_a_model_equal_to_the_transistors_agrees_exactly():
    s = ideal_states() * 0.7 * np.exp(-0.4j)
    c = mb.compare(s, s)
    assert c["model_err_deg"] == 0.0
    assert c["phase_diff_max_deg"] == 0.0
    assert c["model"].rms_phase_deg == pytest.approx(0.4247, abs=1e-4)


def test_one_state_turned_by_two_degrees_is_found():
    s = ideal_states()
    m = s.copy()
    m[37] *= np.exp(1j * math.radians(2.0))
    c = mb.compare(m, s)
    e = measure.phase_errors(s).e_deg
    by_hand = math.sqrt((np.sum(e[1:] ** 2) - e[37] ** 2 + (e[37] + 2.0) ** 2) / 63)
    assert c["model_err_deg"] == pytest.approx(by_hand - measure.phase_errors(s).rms_phase_deg)
    assert c["phase_diff_max_deg"] == pytest.approx(2.0)
    assert c["phase_diff_state"] == 37
    assert c["amp_diff_max_db"] == pytest.approx(0.0, abs=1e-9)


def test_compare_refuses_63_states():
    with pytest.raises(MeasurementError):
        mb.compare(ideal_states()[:63], ideal_states()[:63])


# ---- files and logs ---------------------------------------------------------------------------

def test_states_table_round_trip_and_refusals(tmp_path):
    s = ideal_states()
    rows = mb.states_rows(mb.compare(s, s))
    good = "# header\n" + "".join(" ".join(f"{x:.6g}" for x in r) + "\n" for r in rows)
    (tmp_path / "ok.txt").write_text(good)
    assert len(mb.read_states(tmp_path / "ok.txt")) == 64
    lines = good.splitlines()
    for name, text in (("short", "\n".join(lines[:40]) + "\n"),
                       ("garbled", good.replace(lines[5], lines[5].replace(" ", " x", 1))),
                       ("nan", good.replace(lines[9], "8 22 22 0 0 nan 0 0 0"))):
        (tmp_path / name).write_text(text)
        with pytest.raises(MeasurementError):
            mb.read_states(tmp_path / name)
    with pytest.raises(MeasurementError):
        mb.read_states(tmp_path / "missing.txt")


def test_echoed_values_must_each_appear_once_as_numbers():
    log = "Note: x\nvsum_dc = 2.36178\nvout_dc = 1.49811\n"
    assert mb.read_echo(log, ["vsum_dc", "vout_dc"]) == {"vsum_dc": 2.36178, "vout_dc": 1.49811}
    for bad in (log + "vsum_dc = 2.3\n", "vsum_dc = 2.3\n", log.replace("1.49811", "nan"),
                log.replace("1.49811", "1.4e")):
        with pytest.raises(MeasurementError):
            mb.read_echo(bad, ["vsum_dc", "vout_dc"])


def test_header_params_need_both_supplies(tmp_path):
    (tmp_path / "h.spice").write_text(".temp 27\n.param vdd=2.5\n.param vdd_logic=1.2\n")
    assert mb.header_params(tmp_path / "h.spice") == {"vdd": 2.5, "vdd_logic": 1.2}
    (tmp_path / "h.spice").write_text(".param vdd=2.5\n")
    with pytest.raises(MeasurementError):
        mb.header_params(tmp_path / "h.spice")


def test_base_lines_and_card():
    assert mb.line_level("bon_i4", (16, 0), 2.2, 1.9) == 2.2
    assert mb.line_level("boff_i4", (16, 0), 2.2, 1.9) == 1.9
    assert mb.line_level("bon_q0", (31, 0), 2.2, 1.9) == 1.9
    assert mb.line_level("boff_q0", (31, 0), 2.2, 1.9) == 2.2
    with pytest.raises(ValueError):
        mb.line_level("btrim_i", (0, 0), 2.2, 1.9)
    card = mb.card_text({"g4": 0.0140, "rl": 30.35})
    assert card.splitlines()[1] == ".model arivec_fit arivec"
    assert "+ g4=0.014\n" in card and "+ rl=30.35\n" in card

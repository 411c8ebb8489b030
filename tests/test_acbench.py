###############################################################################
# test_acbench.py  Tests of the trim bench's bookkeeping
###############################################################################

import sys

import numpy as np
import pytest

from arivec import acbench, table, trimproc


IMBALANCE_DB = 0.4


def model_s21(code, word, f):
    """A phase shifter with the design law's trim, IMBALANCE_DB of I/Q imbalance and some slope
    over the band."""
    wi, wq, sel_i, sel_q = table.words(code)
    q_gain = 10 ** ((IMBALANCE_DB + trimproc.law_gain_db(word)) / 20)
    tilt = np.exp(1j * 0.3 * (f - 10e9) / 1e9) * (1 - 0.02 * (f - 10e9) / 1e9)
    i = (-1 if sel_i else 1) * wi / 31
    q = (-1 if sel_q else 1) * wq / 31 * q_gain * np.exp(1j * np.radians(91.0))
    return 0.5 * (i + q) * tilt


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    solved = []

    def run_states(states, folder, name, band, probes=()):
        assert band, "the trim bench solves every state over the band"
        f = np.linspace(8e9, 11e9, 31)
        solved.extend(states)
        vd = np.array([model_s21(c, w, f) / np.sqrt(2.0) for c, w in states])
        vin = np.full(vd.shape, 0.5 + 0.05j)
        iin = np.full(vd.shape, 0.01 + 0.0j)
        return f, vd, vin, iin

    monkeypatch.setattr(acbench, "run_states", run_states)
    return solved


def figures(text):
    return {k.strip(): float(v) for k, v in
            (ln.split("=") for ln in text.splitlines() if "=" in ln and not ln.startswith("#"))}


@pytest.mark.parametrize("seed", ["", "3"])
def test_trim_solves_each_state_once(fake_ngspice, monkeypatch, capsys, seed):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert acbench.cmd_trim() == 0
    fig = figures(capsys.readouterr().out)
    assert len(fake_ngspice) == len(set(fake_ngspice))
    word = int(fig["trim_word"])
    assert word != trimproc.WORD0
    assert {(c, word) for c in range(64)} <= set(fake_ngspice)
    assert ({(c, trimproc.WORD0) for c in range(64)} <= set(fake_ngspice)) == (not seed)


def test_trim_figures_match_full_sweeps(fake_ngspice, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    acbench.cmd_trim()
    fig = figures(capsys.readouterr().out)
    for name, word in (("", int(fig["trim_word"])), ("_untrimmed", trimproc.WORD0)):
        f = np.linspace(8e9, 11e9, 31)
        s21 = np.array([model_s21(c, word, f) for c in range(64)])
        be = acbench.measure.band_errors(f, s21.T)
        assert fig[f"rms_phase{name}_deg"] == pytest.approx(be.worst_phase_deg, abs=1e-4)
        assert fig[f"rms_amp{name}_db"] == pytest.approx(be.rms_amp_db.max(), abs=1e-4)


def test_a_die_that_keeps_the_0db_word_is_swept_once(fake_ngspice, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setattr(sys.modules[__name__], "IMBALANCE_DB", 0.02)
    acbench.cmd_trim()
    fig = figures(capsys.readouterr().out)
    assert fig["trim_word"] == trimproc.WORD0
    assert len(fake_ngspice) == len(set(fake_ngspice)) == 64
    assert fig["rms_phase_untrimmed_deg"] == fig["rms_phase_deg"]
    assert fig["rms_amp_untrimmed_db"] == fig["rms_amp_db"]

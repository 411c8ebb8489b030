###############################################################################
# test_trimproc.py  Tests of the trim procedure
###############################################################################

import math

import numpy as np
import pytest

from arivec import trimproc as tp
from arivec.table import words as table_words


def ideal_words(code):
    """Steering words built here from cos/sin (nearest integers on a circle of 31), with the
    quadrant as a rotation (I, Q) -> (-Q, I) per quadrant; the path signs are those of the
    quadrant's centre (1, 1) so rotated; sel 1 = negative path."""
    q, j = divmod(code, 16)
    i = round(31 * math.cos(math.radians(j * 5.625)))
    qq = round(31 * math.sin(math.radians(j * 5.625)))
    si, sq = 1, 1
    for _ in range(q):
        i, qq = -qq, i
        si, sq = -sq, si
    return abs(i), abs(qq), int(si < 0), int(sq < 0)


class Die:
    """A synthetic die: four complex path gains, the I and Q paths scaled by trim cells of
    share d (by default the design's, d = trimproc.D_DESIGN): I by 31 / (31 + T_I(w)), Q by
    31 / (31 + T_Q(w)), each against its own value at word 17, so that q_db is the imbalance
    measured at word 17 whatever d; and a measurement counter."""

    def __init__(self, q_db=0.0, quad_deg=0.0, d=tp.D_DESIGN, words=table_words,
                 q_sign=1, im_db=0.0, flat_trim=False):
        base = 0.6 * np.exp(1j * np.radians(25))
        self.g = {"Ip": base, "Im": -base * 10 ** (im_db / 20) * np.exp(0.02j),
                  "Qp": q_sign * base * 10 ** (q_db / 20) * np.exp(1j * np.radians(90 + quad_deg)),
                  "Qm": -q_sign * base * 10 ** (q_db / 20) *
                  np.exp(1j * np.radians(90 + quad_deg + 0.5))}
        self.d, self.words, self.flat = d, words, flat_trim
        self.calls = []

    def i_trim(self, w):
        return 1.0 if self.flat else (961 + self.d * 17) / (961 + self.d * (34 - w))

    def q_trim(self, w):
        return 1.0 if self.flat else (961 + self.d * 22) / (961 + self.d * (5 + w))

    def __call__(self, codes, word):
        self.calls.append(word)
        out = []
        for c in codes:
            wi, wq, si, sq = self.words(c)
            out.append(self.g["Im" if si else "Ip"] * wi / 31 * self.i_trim(word) +
                       self.g["Qm" if sq else "Qp"] * wq / 31 * self.q_trim(word))
        return np.array(out)

    def imbalance_db(self, w):
        mi = (abs(self.g["Ip"]) + abs(self.g["Im"])) / 2 * self.i_trim(w)
        mq = (abs(self.g["Qp"]) + abs(self.g["Qm"])) / 2 * self.q_trim(w)
        return 20 * math.log10(mq / mi)


# --------------------------------------------------------------------------------- the law

def law_db(w, d=tp.D_DESIGN, w0=17):
    """The design law by another route than trimproc's: the ratio of the I and Q cells' gains
    961 / (961 + d (34 - w)) and 961 / (961 + d (5 + w)), against the same at w0, in dB."""
    return 20 * math.log10((961 + d * (34 - w)) * (961 + d * (5 + w0))
                           / ((961 + d * (5 + w)) * (961 + d * (34 - w0))))


def test_design_law_values():
    # typed from the law by hand calculation with d = 372 / 47 (times 47: 961 -> 45167, d -> 372):
    # at word 17 the I cell carries 45167 + 6324 = 51491 and the Q cell 45167 + 8184 = 53351;
    # G(0) = 20 log10(57815 / 47027 x 53351 / 51491), G(31) = 20 log10(46283 / 58559 x 53351 / 51491)
    assert tp.D_DESIGN == pytest.approx(372 / 47, abs=1e-12)   # the answers below are its own
    assert tp.WORD0 == 17
    assert float(tp.law_gain_db(17)) == 0.0
    assert float(tp.law_gain_db(0)) == pytest.approx(
        20 * math.log10(57815 / 47027 * 53351 / 51491), abs=1e-12)
    assert float(tp.law_gain_db(31)) == pytest.approx(
        20 * math.log10(46283 / 58559 * 53351 / 51491), abs=1e-12)
    assert float(tp.law_gain_db(0)) == pytest.approx(2.1021, abs=1e-4)
    assert float(tp.law_gain_db(31)) == pytest.approx(-1.7352, abs=1e-4)
    assert tp.law_step_db(0, +1) == pytest.approx(0.1245, abs=1e-4)
    assert tp.law_step_db(17, +1) == pytest.approx(0.1233, abs=1e-4)
    assert tp.law_step_db(30, +1) == pytest.approx(0.1249, abs=1e-4)
    assert tp.law_step_db(31, +1) == pytest.approx(0.1249, abs=1e-4)     # inward at the end
    for w in (0, 5, 17, 23, 31):
        assert float(tp.law_gain_db(w)) == pytest.approx(law_db(w), abs=1e-12)


def test_ideal_words_agree_with_the_table_at_the_trim_codes():
    for c in tp.TRIM_CODES:
        assert ideal_words(c) == tuple(table_words(c))


# --------------------------------------------------------------------------------- the fit

@pytest.mark.parametrize("words", [table_words, ideal_words])
def test_fit_recovers_path_gains_imbalance_and_quadrature(words):
    die = Die(q_db=1.0, quad_deg=4.0, words=words)
    f = tp.fit_gains(tp.TRIM_CODES, die(tp.TRIM_CODES, 17), words)
    for p in tp.PATHS:              # the path gains carry the trim cells' loss at word 17
        cell = die.i_trim(17) if p.startswith("I") else die.q_trim(17)
        assert abs(f.gains[p] - die.g[p] * cell) < 1e-12
    assert f.imbalance_db == pytest.approx(1.0, abs=1e-9)
    # quadrature: arg of ((Qp - Qm) / 2) / ((Ip - Im) / 2) - 90, computed from the die
    gq = (die.g["Qp"] - die.g["Qm"]) / 2
    gi = (die.g["Ip"] - die.g["Im"]) / 2
    assert f.quad_error_deg == pytest.approx(math.degrees(np.angle(gq / gi)) - 90, abs=1e-9)
    assert 3.5 < f.quad_error_deg < 4.0       # 4 deg less the I- and Q- path offsets
    assert f.residual < 1e-12


def test_fit_imbalance_uses_the_mean_of_each_pair():
    die = Die(q_db=0.0, im_db=1.0)           # I- 1 dB high: mean |gI| = (1 + 1.122) / 2
    f = tp.fit_gains(tp.TRIM_CODES, die(tp.TRIM_CODES, 17), table_words)
    assert f.imbalance_db == pytest.approx(-20 * math.log10((1 + 10 ** (1 / 20)) / 2), abs=1e-9)


@pytest.mark.parametrize("q_sign", [-1])
def test_swapped_q_sign_is_reported_and_refused(q_sign):
    die = Die(q_db=0.3, q_sign=q_sign)       # Q paths reversed: the phase falls with the code
    f = tp.fit_gains(tp.TRIM_CODES, die(tp.TRIM_CODES, 17), table_words)
    assert abs(f.quad_error_deg) > 179
    with pytest.raises(tp.TrimFitError, match="quadrature error"):
        tp.run_trim(Die(q_db=0.3, q_sign=q_sign), words=table_words)


def test_swapped_i_sign_is_refused():
    die = Die()
    die.g["Ip"], die.g["Im"] = die.g["Im"], die.g["Ip"]
    with pytest.raises(tp.TrimFitError, match="quadrature error"):
        tp.run_trim(die, words=table_words)


def test_fit_refuses_garbled_measurements():
    with pytest.raises(tp.TrimFitError, match="7 S21 values for 8 codes"):
        tp.fit_gains(tp.TRIM_CODES, np.ones(7, complex), table_words)
    s = Die()(tp.TRIM_CODES, 17)
    with pytest.raises(tp.TrimFitError, match="not a word"):
        tp.fit_gains(tp.TRIM_CODES, s, lambda c: (40, 0, 0, 0))
    with pytest.raises(tp.TrimFitError, match="not 0 or 1"):
        tp.fit_gains(tp.TRIM_CODES, s, lambda c: (3, 4, 2, 0))
    s[3] = np.nan
    with pytest.raises(tp.TrimFitError, match="NaN"):
        tp.fit_gains(tp.TRIM_CODES, s, table_words)
    with pytest.raises(tp.TrimFitError, match="all four paths"):
        tp.fit_gains([0, 8, 16, 24], np.ones(4, complex), table_words)


# --------------------------------------------------------------------------------- the procedure

def best_word(die):
    """The word that a perfect procedure would choose: least |imbalance| by brute force."""
    return min(range(32), key=lambda w: abs(die.imbalance_db(w)))


# the design die near both ends of its range (+2.10 dB at word 0, -1.74 dB at word 31), then the
# design die and dies of a weaker (13 / 16) and a stronger (19 / 16) trim share than the design's
@pytest.mark.parametrize("q_db, d_die", [(q, tp.D_DESIGN) for q in (-2.0, 1.65)] + [
    (q, d) for d in (tp.D_DESIGN, tp.D_DESIGN * 13 / 16, tp.D_DESIGN * 19 / 16)
    for q in (-1.35, -1.1, -0.8, -0.3, 0.0, 0.04, 0.5, 1.0, 1.1, 1.35)])
def test_trim_recovers_the_word(q_db, d_die):
    die = Die(q_db=q_db, quad_deg=1.5, d=d_die)
    r = tp.run_trim(die, words=table_words)
    assert r.imbalance_before_db == pytest.approx(q_db, abs=1e-9)
    assert abs(r.word - best_word(die)) <= 1
    assert r.imbalance_after_db == pytest.approx(die.imbalance_db(r.word), abs=1e-9)
    # the residual is within half a step: the design step (the procedure's criterion), or the
    # die's own step where a move overshot and the better of two words was kept
    toward = 1 if r.imbalance_after_db > 0 else -1
    die_step = abs(die.imbalance_db(min(max(r.word + toward, 0), 31))
                   - die.imbalance_db(r.word)) or abs(die.imbalance_db(r.word - toward)
                                                      - die.imbalance_db(r.word))
    half = max(die_step, tp.law_step_db(r.word, toward)) / 2
    assert abs(r.imbalance_after_db) <= half + 1e-9
    gq = (die.g["Qp"] - die.g["Qm"]) / 2
    gi = (die.g["Ip"] - die.g["Im"]) / 2
    assert r.quad_error_deg == pytest.approx(math.degrees(np.angle(gq / gi)) - 90, abs=1e-9)
    assert r.quad_before_deg == pytest.approx(r.quad_error_deg, abs=1e-9)  # trim keeps phase
    assert r.n_measurements == len(die.calls) <= 2 + tp.MAX_MOVES + 1
    assert die.calls[0] == 17 and die.calls[-1] == r.word      # untrimmed measured; last applied
    if d_die == tp.D_DESIGN:
        assert r.word == best_word(die)
        assert r.n_measurements == 2
        assert abs(r.imbalance_after_db) <= tp.law_step_db(r.word, 1) / 2 + 1e-9


# The trim reaches law_db(31) (Q high, q > 0) and law_db(0) (Q low, q < 0). An imbalance is
# rounded to the nearer word in dB, so the range ends halfway to the next word beyond, the
# virtual word 32 or -1: a quarter of that step past the end word is trimmed to the end word,
# three quarters past it is a failed die.
def past_end(frac):
    hi = -law_db(31) + frac * (law_db(31) - law_db(32))     # Q high: needs word 31 or beyond
    lo = -law_db(0) - frac * (law_db(-1) - law_db(0))       # Q low: needs word 0 or beyond
    return hi, lo


@pytest.mark.parametrize("q_db", [2.5, -2.5, *past_end(0.75)])
def test_out_of_range_imbalance_is_a_failed_die(q_db):
    die = Die(q_db=q_db)
    with pytest.raises(tp.TrimRangeError, match="failed die"):
        tp.run_trim(die, words=table_words)
    assert die.calls == [17]                 # stopped before applying any word


def test_range_ends_used_by_the_range_tests():
    # from the design law: trimmed at +1.7665 dB (word 31) and -2.1333 dB (word 0), failed at
    # +1.8290 and -2.1956 dB; the ends themselves are -1.7352 dB (word 31), +2.1021 dB (word 0)
    assert past_end(0.25) == pytest.approx((1.7665, -2.1333), abs=1e-4)
    assert past_end(0.75) == pytest.approx((1.8290, -2.1956), abs=1e-4)


@pytest.mark.parametrize("q_db, word", [(past_end(0.25)[0], 31), (past_end(0.25)[1], 0)])
def test_imbalance_at_the_edge_of_the_range_is_trimmed(q_db, word):
    r = tp.run_trim(Die(q_db=q_db), words=table_words)
    assert r.word == word


def test_weak_trim_on_the_die_runs_out_of_range_after_moves():
    # the die's trim share is a quarter of the design's (its word 31 reaches only -0.48 dB):
    # the predicted word falls short, the moves reach word 31 and the die is refused, never
    # clipped
    die = Die(q_db=1.2, d=tp.D_DESIGN / 4)
    with pytest.raises(tp.TrimRangeError, match="outside 0..31"):
        tp.run_trim(die, words=table_words, max_moves=31)


def test_trim_that_does_not_move_the_gain_stops_after_three_moves():
    die = Die(q_db=0.8, flat_trim=True)
    with pytest.raises(tp.TrimError, match="after 3 one-word moves"):
        tp.run_trim(die, words=table_words)
    assert len(die.calls) == 2 + 3


def test_measure_returning_garbage_raises():
    with pytest.raises(tp.TrimFitError, match="S21 values"):
        tp.run_trim(lambda codes, w: np.ones(5, complex), words=table_words)
    with pytest.raises(tp.TrimFitError, match="NaN"):
        tp.run_trim(lambda codes, w: np.full(8, np.nan, complex), words=table_words)


def test_default_words_come_from_the_table():
    r = tp.run_trim(Die(q_db=0.7))
    assert r.word == best_word(Die(q_db=0.7))


# --------------------------------------------------------------------------------- sweep

def test_sweep_summary_of_the_design_law():
    g = tp.law_gain_db(np.arange(32)) - 1.4          # absolute level does not matter
    s = tp.sweep_summary(g, 17)
    assert s["monotonic"] and s["falling"]
    assert s["span_above_db"] == pytest.approx(2.1021, abs=1e-4)
    assert s["span_below_db"] == pytest.approx(1.7352, abs=1e-4)
    assert s["largest_step_db"] == pytest.approx(0.1249, abs=1e-4)     # word 30 to 31
    assert s["smallest_step_db"] == pytest.approx(0.1233, abs=1e-4)    # word 14 to 15


def test_sweep_summary_reversed_order():
    g = tp.law_gain_db(np.arange(32))[::-1]          # rising law, 0 dB word at 14
    s = tp.sweep_summary(g, 14)
    assert s["monotonic"] and not s["falling"]
    assert s["span_above_db"] == pytest.approx(2.1021, abs=1e-4)
    assert s["span_below_db"] == pytest.approx(1.7352, abs=1e-4)
    assert s["largest_step_db"] == pytest.approx(0.1249, abs=1e-4)     # word 0 to 1
    assert s["smallest_step_db"] == pytest.approx(0.1233, abs=1e-4)    # word 16 to 17


def test_sweep_summary_non_monotonic_and_phase():
    g = np.array(tp.law_gain_db(np.arange(32)))
    g[10], g[11] = g[11], g[10]
    ph = np.linspace(350, 372, 32)                   # crosses the wrap: 22 deg of change
    s = tp.sweep_summary(g, 17, phases_deg=ph % 360)
    assert not s["monotonic"]
    assert s["phase_change_deg"] == pytest.approx(22.0)


@pytest.mark.parametrize("g", [np.zeros(31), np.r_[np.zeros(31), np.nan]])
def test_sweep_summary_refuses_garbled_sweeps(g):
    with pytest.raises(ValueError):
        tp.sweep_summary(g, 17)

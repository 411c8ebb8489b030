###############################################################################
# trimproc.py  Production I/Q gain trim
###############################################################################
# The fit takes S21_k = sum over the enabled paths p of g_p x word_p(k) / 31. The Q trim cells
# carry T_Q(w) = d (5 + w) / 31 units and the I cells T_I(w) = d (3 + 31 - w) / 31, d = 12 x 31 / 47,
# against the word's 31, so G(w) = L(w) - L(17) with L(w) = 20 log10((31 + T_I) / (31 + T_Q)).

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

TRIM_CODES = tuple(range(0, 64, 8))   # eight states: 0, 8, ..., 56
PATHS = ("Ip", "Im", "Qp", "Qm")
W_FULL = 31                            # full steering word
WORD0 = 17                             # reset word: the typical die's zero
D_DESIGN = 12.0 * 31.0 / 47.0          # trim cell units at a DAC current of 31 units
PED_Q = 5                              # Q pedestal under the word, DAC units
PED_I = 3                              # I pedestal under the complement word, DAC units
WORD_MAX = 31                          # 5-bit trim word
MAX_MOVES = 3                          # one-word moves after the predicted word (a count)
MAX_QUAD_DEG = 45.0                    # beyond this the die or bench has its I/Q signs wrong


class TrimError(RuntimeError):
    """The procedure could not trim this die; the message says why."""


class TrimRangeError(TrimError):
    """The imbalance needs a trim word outside 0..31: a failed die."""


class TrimFitError(TrimError):
    """The fitted path gains are not those of a phase shifter (signs swapped, a path dead)."""


#---- the design law ----------------------------------------------------------

def cell_units(w, d=D_DESIGN):
    """(T_I, T_Q): the I and Q trim cells' steering units at word w, against the word's 31."""
    w = np.asarray(w, dtype=float)
    return d * (PED_I + W_FULL - w) / 31.0, d * (PED_Q + w) / 31.0


def ratio_db(w, d=D_DESIGN):
    """L(w) = 20 log10((31 + T_I(w)) / (31 + T_Q(w))): the Q gain over the I gain that the trim
    cells set at word w (absolute, not against the 0 dB word)."""
    t_i, t_q = cell_units(w, d)
    return 20.0 * np.log10((31.0 + t_i) / (31.0 + t_q))


def law_gain_db(w, w0=WORD0, d=D_DESIGN):
    """Q gain against I gain at trim word w relative to the 0 dB word w0, in dB:
    G(w) = L(w) - L(w0)."""
    return ratio_db(w, d) - ratio_db(w0, d)


def law_step_db(w, direction, w0=WORD0, d=D_DESIGN):
    """Size (dB, positive) of the design-law step from word w to w + direction (+1 or -1); at an
    end of 0..31 the inward step is used."""
    nxt = w + direction
    if not 0 <= nxt <= WORD_MAX:
        nxt = w - direction
    return abs(float(law_gain_db(nxt, w0, d) - law_gain_db(w, w0, d)))


def predict_word(imbalance_db, word_now, w0=WORD0, d=D_DESIGN):
    """The word whose design-law gain best cancels an imbalance measured at word_now.

    Wanted: G(w) = G(word_now) - imbalance_db, i.e. L(w) = L(w0) + that. With
    A = 31 + T_I(0), B = 31 + T_Q(0), c = d / 31 and R = 10^(L / 20), the law
    (A - c w) / (B + c w) = R inverts to the continuous word w_c = (A - R B) / (c (1 + R)); of
    the two whole words beside w_c the one nearer in dB is taken. If that word lies outside
    0..31 the die cannot be trimmed: TrimRangeError.
    """
    want = float(law_gain_db(word_now, w0, d)) - imbalance_db
    r = 10.0 ** ((want + float(ratio_db(w0, d))) / 20.0)
    t_i0, t_q0 = cell_units(0, d)
    a, b, c = 31.0 + float(t_i0), 31.0 + float(t_q0), d / 31.0
    w_c = (a - r * b) / (c * (1.0 + r))
    cands = (math.floor(w_c), math.ceil(w_c))
    w = min(cands, key=lambda x: abs(float(law_gain_db(x, w0, d)) - want))
    if not 0 <= w <= WORD_MAX:
        lo, hi = float(law_gain_db(WORD_MAX, w0, d)), float(law_gain_db(0, w0, d))
        raise TrimRangeError(
            f"failed die: an imbalance of {imbalance_db:+.3f} dB at word {word_now} needs a Q "
            f"gain change to {want:+.3f} dB (word {w}); the trim spans {lo:+.3f} to {hi:+.3f} "
            f"dB (words 31 to 0)")
    return w


#---- the fit -----------------------------------------------------------------

def _table_words():
    try:
        from arivec.table import words
    except ImportError as e:
        raise TrimError(f"the steering words come from arivec.table.words: {e}") from e
    return words


def design_matrix(codes, words):
    """A[k, p] = word_p(code_k) / 31 for the path p enabled by code_k, else 0 (paths Ip, Im,
    Qp, Qm)."""
    a = np.zeros((len(codes), 4))
    for r, code in enumerate(codes):
        wi, wq, sel_i, sel_q = words(code)
        for name, v in (("wi", wi), ("wq", wq)):
            if int(v) != v or not 0 <= v <= W_FULL:
                raise TrimFitError(f"words({code}) gave {name} = {v}: not a word 0..31")
        for name, v in (("sel_i", sel_i), ("sel_q", sel_q)):
            if v not in (0, 1):
                raise TrimFitError(f"words({code}) gave {name} = {v}: not 0 or 1")
        a[r, 0 + int(sel_i)] = wi / W_FULL
        a[r, 2 + int(sel_q)] = wq / W_FULL
    return a


@dataclass(frozen=True)
class Fit:
    gains: dict              # complex path gains by name: Ip, Im, Qp, Qm
    imbalance_db: float      # 20 log10( mean|gQ| / mean|gI| )
    quad_error_deg: float    # arg(gQ / gI) - 90, wrapped into (-180, 180]
    residual: float          # rms fit residual / rms |S21| (how well the path model holds)


def fit_gains(codes, s21_states, words):
    """Least-squares fit of the four complex path gains from S21_k = sum_p g_p word_p(k) / 31,
    and the imbalance and quadrature error that follow (see the module docstring)."""
    s = np.asarray(s21_states)
    if s.shape != (len(codes),):
        raise TrimFitError(f"{s.size} S21 values for {len(codes)} codes")
    if not np.all(np.isfinite(s)):
        raise TrimFitError("NaN or inf among the measured S21 values")
    a = design_matrix(codes, words)
    if np.linalg.matrix_rank(a) < 4:
        raise TrimFitError(f"codes {list(codes)} do not exercise all four paths")
    g, *_ = np.linalg.lstsq(a.astype(complex), s.astype(complex), rcond=None)
    gains = dict(zip(PATHS, (complex(x) for x in g)))
    mi = (abs(gains["Ip"]) + abs(gains["Im"])) / 2.0
    mq = (abs(gains["Qp"]) + abs(gains["Qm"])) / 2.0
    gi = (gains["Ip"] - gains["Im"]) / 2.0
    gq = (gains["Qp"] - gains["Qm"]) / 2.0
    if mi == 0 or mq == 0 or gi == 0:
        raise TrimFitError(f"a path pair has zero gain: {gains}")
    quad = math.degrees(np.angle(gq / gi)) - 90.0
    quad = quad - 360.0 * math.ceil((quad - 180.0) / 360.0)
    resid = float(np.sqrt(np.mean(np.abs(a @ g - s) ** 2) / np.mean(np.abs(s) ** 2)))
    return Fit(gains=gains, imbalance_db=20.0 * math.log10(mq / mi), quad_error_deg=quad,
               residual=resid)


#---- the procedure -----------------------------------------------------------

@dataclass(frozen=True)
class TrimRecord:
    word: int                    # the applied trim word
    imbalance_before_db: float   # at the 0 dB word (untrimmed, measured)
    imbalance_after_db: float    # with `word` applied, measured
    quad_before_deg: float
    quad_error_deg: float        # residual quadrature error with `word` applied
    gains_before: dict
    gains: dict                  # fitted path gains with `word` applied
    fit_residual: float
    n_measurements: int          # calls of measure(), eight states each
    history: tuple = field(default=())   # (word, imbalance_db, quad_deg) per measurement


def run_trim(measure, word0=WORD0, words=None, d=D_DESIGN, max_moves=MAX_MOVES,
             max_quad_deg=MAX_QUAD_DEG):
    """The production trim (specification, section 5, "Trim"; design review, R10).

    measure(codes, trim_word) -> complex S21 at 10 GHz of those codes with that word applied.
    1. Measure the eight states at word0 and fit: the untrimmed imbalance and quadrature error.
    2. Predict the word whose design-law gain cancels the imbalance; apply it and measure again.
    3. While |imbalance| exceeds half the design-law step toward zero imbalance, move one word
       that way and measure again, at most max_moves times. If a move overshoots (the sign of
       the imbalance flips), zero lies between the last two words: keep the one of smaller
       residual, apply it again and measure it again if it is not the last one measured.
    A word outside 0..31 raises TrimRangeError; a quadrature error beyond max_quad_deg (I/Q
    signs swapped, Q lagging I) raises TrimFitError; still over half a step after max_moves
    raises TrimError. Returns a TrimRecord.
    """
    if words is None:
        words = _table_words()
    if not 0 <= word0 <= WORD_MAX:
        raise TrimRangeError(f"0 dB word {word0} outside 0..31")
    hist = []
    fits = {}

    def meas(w):
        s = np.asarray(measure(list(TRIM_CODES), int(w)))
        f = fit_gains(TRIM_CODES, s, words)
        if abs(f.quad_error_deg) > max_quad_deg:
            raise TrimFitError(
                f"quadrature error {f.quad_error_deg:+.1f} deg at word {w}: Q does not lead I by "
                f"90 deg (swapped I/Q signs or quadrature); gains {f.gains}")
        hist.append((int(w), f.imbalance_db, f.quad_error_deg))
        fits[int(w)] = f
        return f

    before = meas(word0)
    w = predict_word(before.imbalance_db, word0, word0, d)
    now = meas(w)
    moves = 0
    while abs(now.imbalance_db) > law_step_db(w, 1 if now.imbalance_db > 0 else -1,
                                              word0, d) / 2.0:
        direction = 1 if now.imbalance_db > 0 else -1   # Q still high: a larger word lowers it
        nxt = w + direction
        if not 0 <= nxt <= WORD_MAX:
            raise TrimRangeError(
                f"failed die: {now.imbalance_db:+.3f} dB left at word {w} needs word {nxt}, "
                f"outside 0..31")
        if nxt in fits:                                # measured already: zero lies between
            w, now = min(((w, now), (nxt, fits[nxt])), key=lambda x: abs(x[1].imbalance_db))
            break
        if moves == max_moves:
            raise TrimError(f"imbalance {now.imbalance_db:+.3f} dB still above half a step at "
                            f"word {w} after {moves} one-word moves; history {hist}")
        prev_w, prev = w, now
        w, now = nxt, meas(nxt)
        moves += 1
        if (now.imbalance_db > 0) != (prev.imbalance_db > 0):
            w, now = min(((prev_w, prev), (w, now)), key=lambda x: abs(x[1].imbalance_db))
            break
    if hist[-1][0] != w:                               # the kept word is not the one applied
        now = meas(w)
    return TrimRecord(word=int(w), imbalance_before_db=before.imbalance_db,
                      imbalance_after_db=now.imbalance_db, quad_before_deg=before.quad_error_deg,
                      quad_error_deg=now.quad_error_deg, gains_before=before.gains,
                      gains=now.gains, fit_residual=now.residual, n_measurements=len(hist),
                      history=tuple(hist))


#---- the trim-range sweep ----------------------------------------------------

def sweep_summary(gains_db, w0=WORD0, phases_deg=None):
    """Summary of a trim-range sweep (design review, R5): the Q path gain (dB) at every word
    0..31, and optionally its phase (deg).

    monotonic: every step has the same sign (the law falls as the word rises);
    span_above_db = max(G) - G(w0) and span_below_db = G(w0) - min(G): the trim range either
    side of the 0 dB word; largest_step_db, smallest_step_db: extremes of |G(w+1) - G(w)|;
    phase_change_deg: max - min of the (unwrapped) phase over the words, when given.
    """
    g = np.asarray(gains_db, dtype=float)
    if g.shape != (WORD_MAX + 1,):
        raise ValueError(f"expected 32 gains (words 0..31), got shape {g.shape}")
    if not np.all(np.isfinite(g)):
        raise ValueError("NaN or inf among the sweep gains")
    if not 0 <= w0 <= WORD_MAX:
        raise ValueError(f"0 dB word {w0} outside 0..31")
    steps = np.diff(g)
    out = {
        "monotonic": bool(np.all(steps < 0) or np.all(steps > 0)),
        "falling": bool(np.all(steps < 0)),
        "span_above_db": float(g.max() - g[w0]),
        "span_below_db": float(g[w0] - g.min()),
        "largest_step_db": float(np.max(np.abs(steps))),
        "smallest_step_db": float(np.min(np.abs(steps))),
    }
    if phases_deg is not None:
        p = np.asarray(phases_deg, dtype=float)
        if p.shape != g.shape or not np.all(np.isfinite(p)):
            raise ValueError("phases_deg must hold 32 finite values")
        p = np.degrees(np.unwrap(np.radians(p)))
        out["phase_change_deg"] = float(p.max() - p.min())
    return out

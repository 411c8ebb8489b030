###############################################################################
# test_reviewbench.py  Tests of the design review figures
###############################################################################

import math

import numpy as np
import pytest

from arivec import acbench
from arivec import reviewbench as rb
from arivec.measure import MeasurementError
from arivec.trimproc import law_gain_db

G = 0.47 * np.exp(1j * np.radians(-61.0))      # an arbitrary complex full-scale path gain
BITS = (1, 2, 4, 8, 16)


def path_s21(bit_gain=None, leak=1e-4, phase_deg=None):
    """S21 of words 0..31 of a path whose bit b carries bit_gain[b] x its binary weight."""
    bit_gain = bit_gain or {}
    out = []
    for w in range(32):
        units = sum(b * bit_gain.get(b, 1.0) for b in BITS if w & b)
        s = G * (units / 31 if w else leak)
        if phase_deg is not None:
            s *= np.exp(1j * np.radians(phase_deg(w)))
        out.append(s)
    return np.array(out)


def worst_by_hand(bit_gain):
    """Worst |weight error| in %, over words 1..31, computed word by word."""
    full = sum(b * bit_gain.get(b, 1.0) for b in BITS)
    worst = 0.0
    for w in range(1, 32):
        units = sum(b * bit_gain.get(b, 1.0) for b in BITS if w & b)
        worst = max(worst, abs(100 * ((units / full) / (w / 31) - 1)))
    return worst


#---- words (R1, R2) ----------------------------------------------------------

def test_perfect_binary_weighting_gives_zero():
    f = rb.word_figures(path_s21())
    assert f["word_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["bit_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["word_monotonic"] == 1
    assert f["word_phase_spread_deg"] == pytest.approx(0.0, abs=1e-9)
    assert f["word0_leak_db"] == pytest.approx(-80.0, abs=1e-9)


def test_one_wrong_bit_gives_its_known_error():
    # bit 4 carries 10 % too much: full scale is 31.4 units, so word 4 weighs
    # (4.4 / 31.4) / (4 / 31) = 1.0860, +8.599 %; word 1 weighs 31 / 31.4, -1.274 %.
    f = rb.word_figures(path_s21({4: 1.1}))
    assert f["word_err_pct"] == pytest.approx(100 * (1.1 * 31 / 31.4 - 1), abs=1e-9)
    assert f["word_err_pct"] == pytest.approx(8.5987, abs=1e-4)
    assert f["worst_word"] == 4
    assert f["bit_err_pct"] == pytest.approx(8.5987, abs=1e-4)
    assert f["bit_err_by_bit"][1] == pytest.approx(100 * (31 / 31.4 - 1), abs=1e-9)
    assert f["bit_err_by_bit"][4] > 0 > f["bit_err_by_bit"][16]
    assert f["word_monotonic"] == 1


@pytest.mark.parametrize("bit_gain", [{2: 0.94, 16: 1.03}, {2: 1.03, 16: 0.94},
                                      {1: 1.2, 8: 0.97}, {1: 0.97, 8: 1.2}])
def test_worst_word_error_in_both_orders(bit_gain):
    f = rb.word_figures(path_s21(bit_gain))
    assert f["word_err_pct"] == pytest.approx(worst_by_hand(bit_gain), abs=1e-9)
    bits = max(abs(100 * ((b * bit_gain.get(b, 1.0) / sum(x * bit_gain.get(x, 1.0)
                                                          for x in BITS)) / (b / 31) - 1))
               for b in BITS)
    assert f["bit_err_pct"] == pytest.approx(bits, abs=1e-9)


def test_low_msb_is_not_monotonic():
    # the MSB at 0.93 x 16 = 14.88 units lands word 16 below word 15 (R2's failing case)
    f = rb.word_figures(path_s21({16: 0.93}))
    assert f["word_monotonic"] == 0
    f = rb.word_figures(path_s21({16: 0.97}))
    assert f["word_monotonic"] == 1


def test_equal_neighbours_are_not_monotonic():
    # bit 2 at half weight: word 2 equals word 1 (a flat step is not a rise)
    assert rb.word_figures(path_s21({2: 0.5}))["word_monotonic"] == 0


def test_idle_word_above_word_one_is_not_monotonic():
    assert rb.word_figures(path_s21(leak=1.5 / 31))["word_monotonic"] == 0


def test_phase_spread_and_its_wrap():
    # odd words +0.5 deg, even words -0.3 deg: 0.8 deg apart, whatever the common phase
    ph = lambda w: 0.5 if w % 2 else -0.3                       # noqa: E731
    assert rb.word_figures(path_s21(phase_deg=ph))["word_phase_spread_deg"] == \
        pytest.approx(0.8, abs=1e-9)
    near = lambda w: 180.0 - 0.1 * (w % 3)                      # noqa: E731  across +-180 deg
    s = path_s21(phase_deg=near) * np.exp(1j * np.radians(61.0))
    assert rb.word_figures(s)["word_phase_spread_deg"] == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("bad", [
    path_s21()[:31],                                   # a state missing
    np.append(path_s21(), G),                          # one too many
    np.where(np.arange(32) == 9, np.nan, path_s21()),  # NaN
    np.where(np.arange(32) == 31, 0, path_s21()),      # dead full word
    np.where(np.arange(32) == 0, 0, path_s21()),       # an exact zero leak: nothing to take
    np.array(["1"] * 32, dtype=object),
])
def test_garbled_words_raise(bad):
    with pytest.raises(MeasurementError):
        rb.word_figures(bad)


#---- gain (R4) ---------------------------------------------------------------

def test_gain_chain_known_answer():
    vs = 1.0
    vb = 0.5 * 10 ** (-2.5 / 20) * np.exp(0.3j)            # -2.5 dB over V_source / 2
    vsum = vb * 10 ** (3.6 / 20) * np.exp(-1.1j)
    vout = vsum * 10 ** (-1.3 / 20) * np.exp(0.2j)
    f = rb.gain_figures(vb, vsum, vout, vs)
    assert f["port_to_base_db"] == pytest.approx(-2.5, abs=1e-9)
    assert f["port_to_base_voc_db"] == pytest.approx(-2.5 - 20 * math.log10(2), abs=1e-9)
    assert f["vga_gain_db"] == pytest.approx(3.6, abs=1e-9)
    assert f["ef_gain_db"] == pytest.approx(-1.3, abs=1e-9)
    assert f["s21_code0_db"] == pytest.approx(-2.5 + 3.6 - 1.3 - 20 * math.log10(math.sqrt(2)),
                                              abs=1e-9)
    # swapped probes change the terms' signs: the VGA term then reads as a loss
    g = rb.gain_figures(vsum, vb, vout, vs)
    assert g["vga_gain_db"] == pytest.approx(-3.6, abs=1e-9)


def test_gain_scales_with_source():
    f = rb.gain_figures(0.2, 0.3, 0.25, 2.0)
    assert f["port_to_base_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-9)
    assert f["s21_code0_db"] == pytest.approx(20 * math.log10(math.sqrt(2) * 0.125), abs=1e-9)


@pytest.mark.parametrize("args", [(np.nan, 0.3, 0.2), (0.2, 0.0, 0.2), (0.2, 0.3, np.inf),
                                  ([0.2, 0.2], 0.3, 0.2), (0.2, 0.3, 0.2, 0.0)])
def test_garbled_gain_raises(args):
    with pytest.raises(MeasurementError):
        rb.gain_figures(*args)


#---- trim sweep (R5) ---------------------------------------------------------

I_REF = 0.41 * np.exp(1j * np.radians(12.0))


def trim_pair(offset_db=-0.3, law=None, phase=lambda w: 0.0):
    """(Q-only S21, I-only S21) over trim words 0..31: the word raises the Q cell and lowers the
    I cell, so each path carries half of the law (Q up, I down); Q against I follows the law
    shifted by offset_db, with Q at 90 deg + phase(w) from I."""
    law = law_gain_db(np.arange(32)) if law is None else np.asarray(law)
    i = np.array([I_REF * 10 ** (-law[w] / 40) for w in range(32)])
    q = np.array([abs(I_REF) * 10 ** ((law[w] / 2 + offset_db) / 20)
                  * np.exp(1j * np.radians(102.0 + phase(w))) for w in range(32)])
    return q, i


def figures(*args, **kw):
    return rb.trim_figures(*trim_pair(*args, **kw))


def test_design_law_sweep_known_answer():
    law = law_gain_db(np.arange(32))
    f = figures(-0.3)
    # law(15) = +0.2466 dB is the word nearest +0.3 dB (law(14) = +0.3699), so G(15) = -0.053 dB
    assert f["trim_zero_word"] == 15
    assert f["trim_span_up_db"] == pytest.approx(law[0] - law[15], abs=1e-9)
    assert f["trim_span_down_db"] == pytest.approx(law[15] - law[31], abs=1e-9)
    assert f["trim_span_up_db"] == pytest.approx(1.8555, abs=1e-4)
    assert f["trim_span_down_db"] == pytest.approx(1.9818, abs=1e-4)
    assert f["trim_step_max_db"] == pytest.approx(law[30] - law[31], abs=1e-9)
    assert f["trim_step_min_db"] == pytest.approx(law[14] - law[15], abs=1e-9)
    assert f["trim_monotonic"] == 1
    assert f["trim_phase_change_deg"] == pytest.approx(0.0, abs=1e-9)
    assert f["quad_deg"] == pytest.approx(0.0, abs=1e-9)            # 102 - 12 = 90 deg
    assert f["gain_db"][15] == pytest.approx(law[15] - 0.3, abs=1e-9)


def test_mean_step_known_answer():
    # 31 steps of 0.1 dB span 3.1 dB; the same law twice as steep gives 0.2 dB
    even = -0.1 * np.arange(32)
    assert figures(0.0, even)["trim_step_mean_db"] == pytest.approx(0.1, abs=1e-12)
    assert figures(0.0, 2 * even)["trim_step_mean_db"] == pytest.approx(0.2, abs=1e-12)
    law = law_gain_db(np.arange(32))
    f = figures(-0.3)
    assert f["trim_step_mean_db"] == pytest.approx((law[0] - law[31]) / 31, abs=1e-12)
    assert f["trim_step_mean_db"] == pytest.approx(
        (f["trim_span_up_db"] + f["trim_span_down_db"]) / 31, abs=1e-12)


def test_mean_step_counts_the_ends_not_the_middle():
    # uneven steps with the same ends give the same mean; a longer end step moves it
    law = -0.1 * np.arange(32)
    bent = law.copy()
    bent[10:20] -= 0.05
    assert figures(0.0, bent)["trim_step_mean_db"] == pytest.approx(0.1, abs=1e-12)
    a, b = law.copy(), law.copy()
    a[1:] -= 0.31                                       # first step grows by 0.31 dB
    b[31:] -= 0.31                                      # last step grows by 0.31 dB
    assert figures(0.0, a)["trim_step_mean_db"] == pytest.approx(0.11, abs=1e-12)
    assert figures(0.0, b)["trim_step_mean_db"] == pytest.approx(0.11, abs=1e-12)


def test_zero_word_follows_the_imbalance_sign():
    assert figures(0.0)["trim_zero_word"] == 17
    assert figures(+0.4)["trim_zero_word"] == 20        # law(20) = -0.3701
    up = figures(+0.4)["trim_span_up_db"]
    assert up == pytest.approx(law_gain_db(0) - law_gain_db(20), abs=1e-9)


def test_the_i_path_counts():
    # the same Q sweep against an I path that does not move with the word: G is the Q half alone
    q, i = trim_pair(0.0)
    f = rb.trim_figures(q, np.full(32, I_REF))
    half = law_gain_db(np.arange(32)) / 2
    assert f["gain_db"] == pytest.approx(half, abs=1e-9)
    assert f["trim_span_up_db"] == pytest.approx(half[0] - half[17], abs=1e-9)


def test_non_monotonic_trim_gives_zero():
    law = law_gain_db(np.arange(32)).copy()
    law[20] = law[19] + 0.01                            # one step the wrong way
    assert figures(0.0, law)["trim_monotonic"] == 0
    flat = law_gain_db(np.arange(32)).copy()
    flat[7] = flat[6]                                   # one dead step
    assert figures(0.0, flat)["trim_monotonic"] == 0


def test_reversed_trim_is_not_monotonic_falling():
    # a trim that raises the Q gain with the word (the sense swapped) is not the law
    rev = law_gain_db(np.arange(32))[::-1]
    f = figures(0.0, rev)
    assert f["trim_monotonic"] == 0
    assert f["trim_span_up_db"] < 0 and f["trim_span_down_db"] < 0
    # the mean step is a size: the swapped sense does not make it negative
    assert f["trim_step_mean_db"] == pytest.approx(figures(0.0)["trim_step_mean_db"], abs=1e-12)


def test_trim_phase_change_across_the_wrap():
    f = figures(0.0, phase=lambda w: 78.0 + 0.01 * w)  # Q - I at 180 deg at w = 0
    assert f["trim_phase_change_deg"] == pytest.approx(0.31, abs=1e-9)


def test_trim_steps_in_both_orders():
    law = law_gain_db(np.arange(32)).copy()
    a, b = law.copy(), law.copy()
    a[5:] -= 0.1                                       # step 4 -> 5 grows by 0.1 dB
    b[25:] -= 0.1                                      # step 24 -> 25 grows by 0.1 dB
    sa = figures(0.0, a)["trim_step_max_db"]
    sb = figures(0.0, b)["trim_step_max_db"]
    assert sa == pytest.approx(law[4] - law[5] + 0.1, abs=1e-9)
    assert sb == pytest.approx(law[24] - law[25] + 0.1, abs=1e-9)


Q_OK, I_OK = trim_pair()


@pytest.mark.parametrize("q, i", [
    (Q_OK[:31], I_OK),
    (np.append(Q_OK, I_REF), I_OK),
    (np.where(np.arange(32) == 3, np.nan, Q_OK), I_OK),
    (np.where(np.arange(32) == 31, 0, Q_OK), I_OK),
    (Q_OK, I_OK[:31]),
    (Q_OK, np.where(np.arange(32) == 0, 0, I_OK)),
    (Q_OK, np.where(np.arange(32) == 9, np.nan, I_OK)),
    (Q_OK, I_REF),
])
def test_garbled_trim_raises(q, i):
    with pytest.raises(MeasurementError):
        rb.trim_figures(q, i)


#---- the word states ---------------------------------------------------------

def test_path_state_bits():
    s = rb.path_state(22, trim_word=14)
    assert acbench.state_bits(s) is s                  # the 17 bits, each 0 or 1
    assert [s[f"wi{b}"] for b in range(4, -1, -1)] == [1, 0, 1, 1, 0]
    assert [s[f"tq{b}"] for b in range(4, -1, -1)] == [0, 1, 1, 1, 0]
    assert all(s[f"wq{b}"] == 0 for b in range(5)) and s["sel_i"] == s["sel_q"] == 0
    with pytest.raises(ValueError):
        rb.path_state(32)

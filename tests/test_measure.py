###############################################################################
# test_measure.py  Tests of the measurement definitions
###############################################################################

import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from arivec import measure as m
from arivec.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
F0 = 10e9
G1DB = 10 ** (1 / 20)


def theta(k):
    return math.radians(k * 5.625)


def ideal(common=0.5 * np.exp(0.4j), q_gain=1.0, q_axis_deg=90.0):
    """S21 of 64 states as cos(t) * I + sin(t) * Q with Q at q_axis_deg and gain q_gain."""
    qax = q_gain * np.exp(1j * np.radians(q_axis_deg))
    return np.array([common * (math.cos(theta(k)) + math.sin(theta(k)) * qax)
                     for k in range(64)])


def nonuniform_time(t_end, h=2e-12, seed=7):
    rng = np.random.default_rng(seed)
    dt = h * (0.5 + rng.random(int(1.2 * t_end / h) + 10))
    t = np.concatenate([[0.0], np.cumsum(dt)])
    return np.append(t[t < t_end], t_end)


#---- wrap, S21 ---------------------------------------------------------------

def test_wrap_edges():
    assert m.wrap_deg(180.0) == 180.0
    assert m.wrap_deg(-180.0) == 180.0
    assert m.wrap_deg(190.0) == pytest.approx(-170.0)
    assert m.wrap_deg(-190.0) == pytest.approx(170.0)
    assert m.wrap_deg(540.0) == 180.0
    assert m.wrap_deg(-0.5) == -0.5


def test_s21_matched_transformer_is_0db():
    # 1 V open circuit behind 50 ohm: available 1 / 400 W. All of it in 100 ohm differential:
    # Vd^2 / 200 = 1 / 400, Vd = 1 / sqrt(2), so |S21| = 1.
    vd = 1 / math.sqrt(2)
    s = m.s21(vd / 2, -vd / 2, 1.0)
    assert abs(s) == pytest.approx(1.0, abs=1e-12)
    assert np.angle(s) == pytest.approx(0.0, abs=1e-12)
    # outputs swapped: same magnitude, half a turn
    assert abs(np.angle(m.s21(-vd / 2, vd / 2, 1.0))) == pytest.approx(math.pi)
    # 1 V source, 0.25 V a side: -3.01 dB (a factor of 2 would read 0 or -9 dB)
    assert float(m.amplitude_db(m.s21(0.25, -0.25, 1.0))) == pytest.approx(-3.0103, abs=1e-3)


def test_s21_refuses_zero_source_and_nan():
    with pytest.raises(MeasurementError, match="zero"):
        m.s21(0.1, -0.1, 0.0)
    with pytest.raises(MeasurementError, match="non-finite"):
        m.s21(np.nan, -0.1, 1.0)


#---- 64 states ---------------------------------------------------------------

def test_ideal_states_have_no_error():
    r = m.phase_errors(ideal())
    assert r.rms_phase_deg < 1e-9
    assert r.rms_amp_db < 1e-9
    assert r.mean_s21_db == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    assert r.e_deg.shape == (64,)


def test_q_one_db_high_gives_known_errors():
    r = m.phase_errors(ideal(q_gain=G1DB))
    # another route: tan(phi) = g tan(t), so tan(e) = (g - 1) t / (1 + g t^2), t = tan(theta)
    e = []
    for k in range(1, 64):
        s, c = math.sin(theta(k)), math.cos(theta(k))
        e.append(math.degrees(math.atan2((G1DB - 1) * s * c, c * c + G1DB * s * s)))
    rms_phase = math.sqrt(sum(x * x for x in e) / 63)
    # amplitude: |S|^2 = cos^2 + g^2 sin^2, in dB about the mean of the 64
    a = [10 * math.log10(math.cos(theta(k)) ** 2 + G1DB ** 2 * math.sin(theta(k)) ** 2)
         for k in range(64)]
    mean = sum(a) / 64
    rms_amp = math.sqrt(sum((x - mean) ** 2 for x in a) / 64)
    assert r.rms_phase_deg == pytest.approx(rms_phase, rel=1e-9)
    assert r.rms_amp_db == pytest.approx(rms_amp, rel=1e-9)
    # and the small-imbalance approximation e = (ln g / 2) sin(2 t): within 2 %
    approx = math.degrees(math.log(G1DB) / 2 * math.sqrt(32 / 63))
    assert r.rms_phase_deg == pytest.approx(approx, rel=0.02)
    assert 2.3 < r.rms_phase_deg < 2.5 and 0.33 < r.rms_amp_db < 0.37


def test_quadrature_error_gives_known_errors():
    d = 3.0
    r = m.phase_errors(ideal(q_axis_deg=90 + d))
    dr = math.radians(d)
    e = []
    for k in range(1, 64):
        s, c = math.sin(theta(k)), math.cos(theta(k))
        # state = c + s (-sin d + j cos d); error = angle of state * exp(-j theta)
        re = (c - s * math.sin(dr)) * c + s * math.cos(dr) * s
        im = s * math.cos(dr) * c - (c - s * math.sin(dr)) * s
        e.append(math.degrees(math.atan2(im, re)))
    assert r.rms_phase_deg == pytest.approx(math.sqrt(sum(x * x for x in e) / 63), rel=1e-9)
    # the Q axis 3 deg late: +3 on it, 0 on the I axis, +1.5 on the equal-word bisectors
    assert r.e_deg[16] == pytest.approx(3.0) and r.e_deg[48] == pytest.approx(3.0)
    assert r.e_deg[32] == pytest.approx(0.0, abs=1e-9)
    assert r.e_deg[8] == pytest.approx(1.5) and r.e_deg[40] == pytest.approx(1.5)


def test_swapped_q_sign_gives_a_large_error():
    r = m.phase_errors(ideal(q_axis_deg=-90))       # phase falls with the code
    e = []
    for k in range(1, 64):
        x = math.remainder(-2 * k * 5.625, 360.0)
        e.append(180.0 if x == -180.0 else x)
    assert r.rms_phase_deg == pytest.approx(math.sqrt(sum(x * x for x in e) / 63), rel=1e-9)
    assert r.rms_phase_deg > 90
    assert r.e_deg[16] == 180.0


def test_one_state_off_by_a_step_counts_once():
    s = ideal()
    s[5] *= np.exp(1j * np.radians(5.625))
    r = m.phase_errors(s)
    assert r.e_deg[5] == pytest.approx(5.625)
    assert r.rms_phase_deg == pytest.approx(5.625 / math.sqrt(63))


@pytest.mark.parametrize("bad, msg", [
    (np.ones(63, complex), "expected 64"),
    (np.ones(65, complex), "expected 64"),
    (np.ones((2, 64), complex), "expected 64"),
])
def test_wrong_state_count_raises(bad, msg):
    with pytest.raises(MeasurementError, match=msg):
        m.phase_errors(bad)


def test_nan_or_dead_state_raises():
    s = ideal()
    s[9] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        m.phase_errors(s)
    s = ideal()
    s[0] = 0
    with pytest.raises(MeasurementError, match="zero"):
        m.phase_errors(s)


#---- the band ----------------------------------------------------------------

def band_record(freqs, worst_at_high):
    """Q gain imbalance growing toward one end of the band (0 dB at the other)."""
    lo, hi = freqs[0], freqs[-1]
    out = []
    for f in freqs:
        x = (f - lo) / (hi - lo)
        db = 1.0 * (x if worst_at_high else 1 - x)
        out.append(ideal(q_gain=10 ** (db / 20)))
    return np.array(out)


@pytest.mark.parametrize("worst_at_high", [True, False])
def test_band_picks_the_worst_in_both_orders(worst_at_high):
    f = np.linspace(8e9, 11e9, 31)
    r = m.band_errors(f, band_record(f, worst_at_high))
    ref = m.phase_errors(ideal(q_gain=G1DB))
    assert r.worst_phase_deg == pytest.approx(ref.rms_phase_deg, rel=1e-9)
    assert r.worst_amp_db == pytest.approx(ref.rms_amp_db, rel=1e-9)
    assert r.worst_phase_hz == (11e9 if worst_at_high else 8e9)


def test_band_ignores_points_outside_the_band():
    f = np.linspace(7.5e9, 11.5e9, 41)
    s = band_record(f, True)
    s[-1] = ideal(q_gain=10)             # 11.5 GHz: outside, must not count
    r = m.band_errors(f, s)
    assert r.freqs[0] == pytest.approx(8e9) and r.freqs[-1] == pytest.approx(11e9)
    assert r.worst_phase_deg < 3


@pytest.mark.parametrize("freqs, msg", [
    (np.linspace(8e9, 11e9, 21), "spacing"),           # 0.15 GHz
    (np.linspace(8e9, 10.9e9, 30), "11 GHz"),          # misses 11 GHz
    (np.linspace(8.05e9, 11e9, 30), "8 GHz"),          # misses 8 GHz
    (np.linspace(11e9, 8e9, 31), "increasing"),
    (np.array([10e9]), "8 GHz"),
])
def test_band_refuses_a_bad_grid(freqs, msg):
    with pytest.raises(MeasurementError, match=msg):
        m.band_errors(freqs, np.ones((freqs.size, 64), complex))


def test_band_refuses_wrong_shape():
    f = np.linspace(8e9, 11e9, 31)
    with pytest.raises(MeasurementError, match="shape"):
        m.band_errors(f, np.ones((31, 63), complex))


#---- S11 ---------------------------------------------------------------------

def test_s11_known_answers():
    v = np.array([75.0, 100.0, 50.0 + 0j])
    i = np.array([1.0, 1.0, 1.0])
    s = m.s11_db(v, i)
    assert s[0] == pytest.approx(20 * math.log10(0.2))          # 75 ohm: -13.98 dB
    assert s[1] == pytest.approx(20 * math.log10(1 / 3))        # 100 ohm: -9.54 dB
    assert s[2] == -np.inf
    # ngspice's source current used as the port current (sign slip): |Gamma| = 5, +13.98 dB
    assert m.s11_db(75.0, -1.0) == pytest.approx(-20 * math.log10(0.2))


@pytest.mark.parametrize("high_end", [True, False])
def test_s11_worst_over_states_and_band_both_orders(high_end):
    f = np.linspace(8e9, 11e9, 31)
    z = np.full((31, 64), 55.0, complex)
    z[-1 if high_end else 0, 40] = 100.0
    worst = m.s11_worst_db(f, z, np.ones((31, 64)))
    assert worst == pytest.approx(20 * math.log10(1 / 3))


#---- fundamental -------------------------------------------------------------

def test_fundamental_known_amplitude_and_phase():
    t = nonuniform_time(3e-9)
    w = 2 * np.pi * F0
    v = 0.1 + 0.3 * np.cos(w * t + np.radians(40)) + 0.05 * np.cos(2 * w * t)
    a = m.fundamental(t, v, F0, 1.23e-9, 2.5e-9)      # uses the last 12 whole periods
    assert abs(a) == pytest.approx(0.3, rel=1e-4)
    assert np.degrees(np.angle(a)) == pytest.approx(40.0, abs=0.02)


def test_fundamental_reads_a_case_file():
    d = m.read_wrdata(CASES / "tran_tone.txt", ["v(out)"])
    a = m.fundamental(d["time"], d["v(out)"], F0, 0.0, 1e-9)
    assert abs(a) == pytest.approx(0.3, rel=1e-3)
    assert np.degrees(np.angle(a)) == pytest.approx(40.0, abs=0.1)


def test_fundamental_refuses_bad_windows_and_records():
    t = nonuniform_time(2e-9)
    v = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(MeasurementError, match="cover"):
        m.fundamental(t, v, F0, 1.5e-9, 2.5e-9)
    with pytest.raises(MeasurementError, match="shorter than one period"):
        m.fundamental(t, v, F0, 1.0e-9, 1.05e-9)
    with pytest.raises(MeasurementError, match="non-decreasing"):
        m.fundamental(t[::-1], v, F0, 0, 1e-9)
    v2 = v.copy()
    v2[100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        m.fundamental(t, v2, F0, 0, 1e-9)


#---- IP1dB -------------------------------------------------------------------

def test_p_avail_known():
    # 1 V open-circuit peak behind 50 ohm: 0.5 V peak on a matched load, 2.5 mW, 3.98 dBm
    assert float(m.p_avail_dbm(1.0)) == pytest.approx(3.9794, abs=1e-4)


def test_ip1db_cubic_known_point():
    # y = x - c x^3: fundamental a - (3/4) c a^3; 1 dB down at (3/4) c a^2 = 1 - 10^(-1/20)
    c = 8.0
    a1 = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * c))
    p1 = float(m.p_avail_dbm(2 * a1))                 # matched input: a = Vs / 2
    p = np.arange(-40.0, p1 + 3.0, 0.5)
    a = np.sqrt(8 * 50 * 1e-3 * 10 ** (p / 10)) / 2
    fund = a - 0.75 * c * a ** 3
    assert m.ip1db_dbm(p, fund) == pytest.approx(p1, abs=0.02)


def tanh_fundamental(a, sat):
    return 2 / math.pi * quad(lambda x: sat * math.tanh(a * math.sin(x) / sat) * math.sin(x),
                              0, math.pi)[0]


def test_ip1db_tanh_transient_known_point():
    sat = 0.2
    a1 = brentq(lambda a: tanh_fundamental(a, sat) / a - 10 ** (-1 / 20), 1e-3, 1.0)
    p1 = float(m.p_avail_dbm(2 * a1))
    steps = np.arange(-30.0, p1 + 4.0, 1.0)
    tstep = 1e-9
    t = nonuniform_time(steps.size * tstep)
    amp = np.sqrt(8 * 50 * 1e-3 * 10 ** (steps / 10)) / 2
    x = amp[np.minimum((t / tstep).astype(int), steps.size - 1)] * np.sin(2 * np.pi * F0 * t)
    y = sat * np.tanh(x / sat)
    fund = [m.fundamental(t, y, F0, (i + 0.5) * tstep, (i + 1) * tstep)
            for i in range(steps.size)]
    assert m.ip1db_dbm(steps, fund) == pytest.approx(p1, abs=0.1)
    # the answer itself: a little above the cubic estimate, tanh(x) ~ x - x^3 / 3, which puts
    # the 1 dB point at a = sat * sqrt(4 (1 - 10^(-1/20))) = 0.66 sat
    assert 0.66 < a1 / sat < 0.75


def test_ip1db_refuses_records_that_do_not_compress_or_start_compressed():
    p = np.arange(-40.0, -20.0, 1.0)
    a = np.sqrt(8 * 50 * 1e-3 * 10 ** (p / 10)) / 2
    with pytest.raises(MeasurementError, match="never falls 1 dB"):
        m.ip1db_dbm(p, a - 0.75 * 8.0 * a ** 3)
    p = np.arange(0.0, 10.0, 1.0)
    a = np.sqrt(8 * 50 * 1e-3 * 10 ** (p / 10)) / 2
    with pytest.raises(MeasurementError, match="small signal"):
        m.ip1db_dbm(p, a - 0.75 * 8.0 * a ** 3)
    with pytest.raises(MeasurementError, match="rising"):
        m.ip1db_dbm([-30, -31, -20], [1, 1, 1])
    with pytest.raises(MeasurementError, match="non-finite"):
        m.ip1db_dbm([-30, -29, -28], [1, np.nan, 1])


#---- sideband ----------------------------------------------------------------

def ripple_record(segments, t_end, seed=3):
    """Carrier at F0 with upper and lower sidebands at F0 +- 50 MHz; segments are
    (t_from, dbc_up, dbc_lo, carrier phase deg); each holds from t_from to the next."""
    t = nonuniform_time(t_end, seed=seed)
    fm = 50e6
    env = np.zeros(t.size, complex)
    for i, (t_from, up, lo, ph) in enumerate(segments):
        sel = t >= t_from
        env[sel] = 0.1 * np.exp(1j * np.radians(ph)) * (
            1 + 10 ** (up / 20) * np.exp(1j * (2 * np.pi * fm * t[sel] + 0.7))
            + 10 ** (lo / 20) * np.exp(-1j * (2 * np.pi * fm * t[sel] + 1.9)))
    return t, np.real(env * np.exp(2j * np.pi * F0 * t))


@pytest.mark.parametrize("up, lo", [(-40, -46), (-46, -40)])
def test_sideband_reads_minus_40_dbc(up, lo):
    t, v = ripple_record([(0, up, lo, 0)], 25e-9)
    worst, per = m.sideband_dbc(t, v, windows=[(2e-9, 24e-9)])
    assert worst == pytest.approx(-40.0, abs=0.5)
    assert worst == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(-45, -40), (-40, -45)])
def test_sideband_worst_over_windows_in_both_orders(first, second):
    t, v = ripple_record([(0, first, -60, 0), (25e-9, second, -60, 90)], 50e-9)
    worst, per = m.sideband_dbc(t, v, windows=[(2e-9, 24e-9), (27e-9, 49e-9)])
    assert worst == pytest.approx(-40.0, abs=0.05)
    assert per[0] == pytest.approx(first, abs=0.05)
    assert per[1] == pytest.approx(second, abs=0.05)


def test_sideband_measures_a_strong_smooth_ripple():
    t, v = ripple_record([(0, -25, -31, 0)], 25e-9)
    worst, _ = m.sideband_dbc(t, v, windows=[(2e-9, 24e-9)])
    assert worst == pytest.approx(-25.0, abs=0.05)


@pytest.mark.parametrize("step_at, phase", [(12.3e-9, 90.0), (5e-9, 5.625), (21e-9, -5.625)])
def test_sideband_refuses_a_code_step_inside_a_window(step_at, phase):
    t, v = ripple_record([(0, -40, -46, 0), (step_at, -40, -46, phase)], 25e-9)
    with pytest.raises(MeasurementError, match="step"):
        m.sideband_dbc(t, v, windows=[(2e-9, 24e-9)])


def test_sideband_refuses_short_windows_and_odd_tones():
    t, v = ripple_record([(0, -40, -46, 0)], 25e-9)
    with pytest.raises(MeasurementError, match="shorter than one ripple period"):
        m.sideband_dbc(t, v, windows=[(2e-9, 21e-9)])
    with pytest.raises(MeasurementError, match="whole number"):
        m.sideband_dbc(t, v, fm=47e6, windows=[(2e-9, 24e-9)])
    with pytest.raises(MeasurementError, match="cover"):
        m.sideband_dbc(t, v, windows=[(10e-9, 30e-9)])
    with pytest.raises(MeasurementError, match="no window"):
        m.sideband_dbc(t, v, windows=[])


#---- slots -------------------------------------------------------------------

STEP_CODES = [0, 36, 8, 44, 16, 52, 24, 60, 32, 4, 40, 12, 48, 20, 56, 28]


def slot_record(codes, errors, slot=5e-9, tau=0.3e-9):
    """Each slot settles exponentially (tau) from the previous slot's phasor to code * 5.625
    deg plus its error; amplitude 0.2."""
    t = nonuniform_time(len(codes) * slot)
    target = [0.2 * np.exp(1j * np.radians(c * 5.625 + e + 17.0)) for c, e in zip(codes, errors)]
    env = np.zeros(t.size, complex)
    for i in range(len(codes)):
        sel = (t >= i * slot) & (t < (i + 1) * slot) if i < len(codes) - 1 else t >= i * slot
        prev = target[i - 1] if i else target[0]
        x = np.exp(-(t[sel] - i * slot) / tau)
        env[sel] = target[i] + (prev - target[i]) * x
    ends = [(i + 1) * slot for i in range(len(codes))]
    return t, np.real(env * np.exp(2j * np.pi * F0 * t)), ends


@pytest.mark.parametrize("e5, e11", [(3.0, -4.5), (-4.5, 3.0)])
def test_slot_errors_known_in_both_orders(e5, e11):
    err = [0.0] * 16
    err[5], err[11] = e5, e11
    t, v, ends = slot_record(STEP_CODES, err)
    worst, per = m.slot_phase_errors(t, v, ends, STEP_CODES)
    assert worst == pytest.approx(4.5, abs=0.01)
    assert per[5] == pytest.approx(e5, abs=0.01)
    assert per[11] == pytest.approx(e11, abs=0.01)
    assert max(abs(per[i]) for i in range(16) if i not in (5, 11)) < 0.01


def test_slot_errors_measure_the_end_of_the_slot():
    # a slot whose first nanosecond is still far off (slow settling) reads right at its end
    t, v, ends = slot_record([0, 32, 16], [0, 0, 0], tau=0.5e-9)
    worst, _ = m.slot_phase_errors(t, v, ends, [0, 32, 16])
    assert worst < 0.01
    # the first nanosecond of each slot (the wrong edge) is far off
    starts = [e - 4e-9 for e in ends]
    worst_wrong, _ = m.slot_phase_errors(t, v, starts, [0, 32, 16])
    assert worst_wrong > 20


def test_slot_errors_refuse_garbled_sequences():
    t, v, ends = slot_record([0, 8, 16], [0, 0, 0])
    with pytest.raises(MeasurementError, match="open with code 0"):
        m.slot_phase_errors(t, v, ends, [8, 16, 0])
    with pytest.raises(MeasurementError, match="slot ends for"):
        m.slot_phase_errors(t, v, ends[:2], [0, 8, 16])
    with pytest.raises(MeasurementError, match="0..63"):
        m.slot_phase_errors(t, v, ends, [0, 8, 64])
    with pytest.raises(MeasurementError, match="cover"):
        m.slot_phase_errors(t, v, [5e-9, 10e-9, 20e-9], [0, 8, 16])


#---- power -------------------------------------------------------------------

def test_power_known_answer():
    t = nonuniform_time(40e-9, h=10e-12)
    i_vdd = 31e-3 + 2e-3 * np.sin(2 * np.pi * 200e6 * t)      # 200 MHz clock ripple
    i_vdd[t < 2e-9] += 0.2                                      # start-up, outside the window
    i_log = 0.5e-3 + 0.4e-3 * np.sin(2 * np.pi * 200e6 * t)
    p = m.power_mw(t, i_vdd, 2.5, i_log, 1.2, 10e-9, 30e-9)   # four whole clock periods
    assert p == pytest.approx(31e-3 * 2.5e3 + 0.5e-3 * 1.2e3, rel=1e-4)   # 78.1 mW
    v = np.full(t.size, 2.5)
    assert m.power_mw(t, i_vdd, v, i_log, 1.2, 10e-9, 30e-9) == pytest.approx(p, rel=1e-9)


def test_power_refuses_source_current_sign_and_bad_window():
    t = nonuniform_time(40e-9, h=10e-12)
    with pytest.raises(MeasurementError, match="negative"):
        m.power_mw(t, -31e-3 * np.ones(t.size), 2.5, 0.5e-3 * np.ones(t.size), 1.2, 10e-9, 30e-9)
    with pytest.raises(MeasurementError, match="cover"):
        m.power_mw(t, np.ones(t.size), 2.5, np.ones(t.size), 1.2, 10e-9, 50e-9)
    i = np.ones(t.size)
    i[5] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        m.power_mw(t, i, 2.5, np.ones(t.size), 1.2, 10e-9, 30e-9)


#---- wrdata ------------------------------------------------------------------

def test_read_states_case_gives_known_errors():
    d = m.read_wrdata(CASES / "ac_states_q1db.txt", ["v(outp)", "V(OUTN)"], states=64)
    assert d["frequency"].tolist() == [10e9]
    s = m.s21(d["v(outp)"][:, 0], d["V(OUTN)"][:, 0], 1.0)
    r = m.phase_errors(s)
    ref = m.phase_errors(ideal(q_gain=G1DB))        # the generator's vectors, made here
    assert r.rms_phase_deg == pytest.approx(ref.rms_phase_deg, rel=1e-6)
    assert r.rms_amp_db == pytest.approx(ref.rms_amp_db, rel=1e-5)
    assert r.mean_s21_db == pytest.approx(ref.mean_s21_db, abs=1e-6)


@pytest.mark.parametrize("name, kw, msg", [
    ("ac_states_63.txt", {"states": 64}, "63 blocks, expected 64"),
    ("ac_states_q1db.txt", {"states": 63}, "64 blocks, expected 63"),
    ("ac_states_q1db.txt", {}, "64 blocks"),
    ("ac_nan.txt", {"states": 64}, "NaN"),
    ("ac_truncated.txt", {"states": 64}, "does not end in a newline"),
    ("ac_short_row.txt", {"states": 64}, "4 fields, header has 5"),
    ("ac_missing_column.txt", {"states": 64}, "no column 'v\\(outn\\)'"),
    ("ac_garbled_field.txt", {"states": 64}, "not a number"),
    ("ac_no_singlescale.txt", {}, "wr_singlescale"),
    ("ac_header_only.txt", {}, "no data rows"),
])
def test_read_garbled_cases_raise(name, kw, msg):
    with pytest.raises(MeasurementError, match=msg):
        m.read_wrdata(CASES / name, ["v(outp)", "v(outn)"], **kw)


def test_read_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        m.read_wrdata(tmp_path / "absent.txt", ["v(outp)"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        m.read_wrdata(tmp_path / "empty.txt", ["v(outp)"])


def _make_cases():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_case_files_are_the_generators_output(tmp_path):
    mc = _make_cases()
    mc.main(tmp_path)
    made = sorted(p.name for p in tmp_path.iterdir())
    kept = sorted(p.name for p in CASES.glob("*.txt"))
    assert made == kept
    for name in made:
        text = (CASES / name).read_text()
        assert text.startswith(mc.NOTE)
        assert (tmp_path / name).read_text() == text, name


RC_DECK = """* wrdata layout and AC solutions: three states of an RC low-pass, one block each
V1 a 0 dc 0 ac 1
R1 a out 100
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
let k = 0
while k < 3
  alter C1 = 1p * (k + 1)
  ac lin 31 8e9 11e9
  wrdata rc.txt v(out) i(V1)
  let k = k + 1
end
.endc
.end
"""


def test_reader_on_a_file_that_ngspice_writes(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed: this check cannot run"
    (tmp_path / "rc.sp").write_text(RC_DECK)
    subprocess.run([ngspice, "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True,
                   timeout=120)
    d = m.read_wrdata(tmp_path / "rc.txt", ["v(out)", "i(v1)"], states=3)
    f = d["frequency"]
    m.band_points(f)                                      # ngspice's grid passes the band check
    assert f.size == 31
    for k, c in enumerate([1e-12, 2e-12, 3e-12]):
        h = 1 / (1 + 2j * np.pi * f * 100 * c)
        assert np.allclose(d["v(out)"][k], h, rtol=1e-6)
        # ngspice's source current is the negative of the current into the RC
        assert np.allclose(-d["i(v1)"][k], (1 - h) / 100, rtol=1e-6)
    # the generator's layout is ngspice's layout, byte for byte
    mc = _make_cases()
    lines = (tmp_path / "rc.txt").read_text().splitlines(keepends=True)
    assert lines[0] == mc.header(["frequency", "v(out)", "v(out)", "i(V1)", "i(V1)"])
    assert lines[1] == mc.row([float(x) for x in lines[1].split()])


SIDEBAND_DECK = """* sideband known answer: a 10 GHz carrier with tones at +-50 MHz through an RC low-pass
V1 a 0 sin(0 0.1 10e9)
V2 b a sin(0 1e-3 10.05e9 0 0 40)
V3 c b sin(0 0.5e-3 9.95e9 0 0 -63)
R1 c out 50
C1 out 0 0.1p
.tran 2p 25n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata sb.txt v(out)
.endc
.end
"""


def test_sideband_on_a_record_that_ngspice_writes(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed: this check cannot run"
    (tmp_path / "sb.sp").write_text(SIDEBAND_DECK)
    subprocess.run([ngspice, "-b", "sb.sp"], cwd=tmp_path, check=True, capture_output=True,
                   timeout=120)
    d = m.read_wrdata(tmp_path / "sb.txt", ["v(out)"])
    h = lambda f: abs(1 / (1 + 2j * math.pi * f * 50 * 0.1e-12))
    want = 20 * math.log10(1e-3 * h(10.05e9) / (0.1 * h(10e9)))       # -40.004 dBc
    worst, _ = m.sideband_dbc(d["time"], d["v(out)"], windows=[(2e-9, 24e-9)])
    assert worst == pytest.approx(want, abs=0.01)

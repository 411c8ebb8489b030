###############################################################################
# measure.py  Figures of the measurement definitions
###############################################################################
# A tone's complex amplitude A stands for Re(A exp(j 2 pi f t)), with t the record's absolute
# time, so phases from different windows of one record compare. ngspice's i(Vsupply) flows into
# the source's + terminal, so it is negated to give the current drawn.

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

STEP_DEG = 5.625            # phase step of one code: 360 deg / 64
N_STATES = 64               # codes 0..63
BAND_HZ = (8e9, 11e9)       # the band of the phase and amplitude rows
MAX_GRID_STEP_HZ = 0.1e9    # coarsest frequency grid that may stand for the band
GRID_TOL = 1e-6             # relative tolerance on grid edges and spacing (printed frequencies)
PTS_PER_PERIOD = 64         # uniform resampling density for tone extraction (highest tone)
STEP_RESIDUAL_MAX = 0.003   # envelope residual, of the carrier, that marks a step (0.026 dB)


class MeasurementError(ValueError):
    """A record that cannot give the asked figure. Never caught inside this module."""


#---- small helpers -----------------------------------------------------------

def wrap_deg(x):
    """Wrap an angle in degrees into (-180, 180]: x - 360 * ceil((x - 180) / 360)."""
    x = np.asarray(x, dtype=float)
    return x - 360.0 * np.ceil((x - 180.0) / 360.0)


def _finite(name, x, complex_ok=True):
    a = np.asarray(x)
    if a.dtype == object:
        raise MeasurementError(f"{name}: not a numeric array")
    if not complex_ok and np.iscomplexobj(a):
        raise MeasurementError(f"{name}: must be real")
    if a.size == 0:
        raise MeasurementError(f"{name}: empty")
    if not np.all(np.isfinite(a)):
        bad = np.flatnonzero(~np.isfinite(a.ravel()))
        raise MeasurementError(f"{name}: {bad.size} non-finite value(s) (NaN or inf), first at "
                               f"flat index {bad[0]}")
    return a


def _time_record(t, v, name="v"):
    t = _finite("t", t, complex_ok=False).astype(float)
    v = _finite(name, v, complex_ok=False).astype(float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError(f"t and {name} must be 1-D of equal length, got {t.shape} and "
                               f"{v.shape}")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("t is not non-decreasing: not a transient record")
    keep = np.concatenate([np.diff(t) > 0, [True]])   # ngspice may repeat a breakpoint time
    return t[keep], v[keep]


def _tones(t, v, freqs, ta, tb, multiple_of=1):
    """Complex amplitudes of tones at freqs over [ta, tb] (a whole number of periods of each).

    A_f = (2 / T) * integral over [ta, tb] of v(t) exp(-j 2 pi f t) dt, evaluated on a uniform
    grid (cubic spline of the record; PTS_PER_PERIOD points per period of the highest tone),
    where the rectangle rule is exact for tones periodic in T.
    """
    span = tb - ta
    fmax = max(freqs)
    m = int(math.ceil(span * fmax * PTS_PER_PERIOD / multiple_of - 1e-6)) * multiple_of
    dt = span / m
    if t[0] > ta + 1e-3 * dt or t[-1] < tb - 1e-3 * dt:
        raise MeasurementError(f"record [{t[0]:.4g}, {t[-1]:.4g}] s does not cover the window "
                               f"[{ta:.4g}, {tb:.4g}] s")
    i0 = max(int(np.searchsorted(t, ta, side="right")) - 3, 0)
    i1 = min(int(np.searchsorted(t, tb, side="left")) + 3, t.size)
    if i1 - i0 < 4:
        raise MeasurementError(f"only {i1 - i0} samples around [{ta:.4g}, {tb:.4g}] s")
    tu = ta + dt * np.arange(m)
    vu = CubicSpline(t[i0:i1], v[i0:i1])(tu)
    return np.array([2.0 * np.mean(vu * np.exp(-2j * np.pi * f * tu)) for f in freqs]), tu, vu


def _mean_over(t, x, t0, t1):
    """Time average of x over [t0, t1] (trapezoid on the record's own samples)."""
    if not t1 > t0:
        raise MeasurementError(f"empty window [{t0}, {t1}]")
    if t[0] > t0 or t[-1] < t1:
        raise MeasurementError(f"record [{t[0]:.4g}, {t[-1]:.4g}] s does not cover the window "
                               f"[{t0:.4g}, {t1:.4g}] s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    xx = np.concatenate([[np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]])
    return float(np.trapezoid(xx, tt) / (t1 - t0))


#---- S21 and the 64-state errors ---------------------------------------------

def s21(v_out_p, v_out_n, v_source):
    """S21 of a state (specification, section 5).

    The power wave ratio from the 50 ohm source, through the bench balun, into the modelled
    100 ohm differential next-stage input:
        S21 = sqrt(2) * (V_out,p - V_out,n) / V_source,
    V_source being the source's open-circuit voltage (phasors, or AC solutions with the source's
    AC magnitude). The sqrt(2): available power |Vs|^2 / (8 * 50) against delivered
    |Vdiff|^2 / (2 * 100).
    """
    vp = _finite("v_out_p", v_out_p)
    vn = _finite("v_out_n", v_out_n)
    vs = _finite("v_source", v_source)
    if np.any(np.abs(vs) == 0):
        raise MeasurementError("v_source is zero: no source, no S21")
    return math.sqrt(2.0) * (vp - vn) / vs


def amplitude_db(s):
    """A = 20 log10 |S21| in dB; a zero S21 is refused (a dead state has no amplitude)."""
    s = _finite("s21", s)
    mag = np.abs(s)
    if np.any(mag == 0):
        raise MeasurementError("S21 is exactly zero for some state: no amplitude or phase")
    return 20.0 * np.log10(mag)


@dataclass(frozen=True)
class StateErrors:
    e_deg: np.ndarray        # e_k for k = 0..63 (e_0 = 0 by definition)
    a_db: np.ndarray         # A_k = 20 log10 |S21_k|
    rms_phase_deg: float
    rms_amp_db: float
    mean_s21_db: float


def _states(s21_states):
    s = _finite("s21_states", s21_states)
    if s.ndim != 1 or s.size != N_STATES:
        raise MeasurementError(f"expected {N_STATES} states (codes 0..63), got shape {s.shape}")
    return s.astype(complex)


def phase_errors(s21_states):
    """Relative phase errors, RMS phase and amplitude error and mean S21 of the 64 states at one
    frequency (specification, section 5).

    phi_k = arg S21_k;  e_k = wrap(phi_k - phi_0 - k * 5.625 deg) into (-180, 180]; state 0 is
    the reference (the phase rises with the code).
    RMS phase error = sqrt( sum_{k=1..63} e_k^2 / 63 ).
    A_k = 20 log10 |S21_k|;  RMS amplitude error = sqrt( sum_{k=0..63} (A_k - mean A)^2 / 64 ).
    Mean S21 = mean of A_k over the 64 states (in dB).
    """
    return _errors(np.arange(N_STATES), _states(s21_states))


def code_errors(codes, s21_states):
    """The figures of phase_errors over some of the codes only (the trim procedure's eight
    states, say): e_k and A_k for k in codes, RMS phase error over the codes but code 0, RMS
    amplitude error and mean S21 over all of them. The codes must begin with 0, the reference."""
    k = np.asarray(codes)
    if k.ndim != 1 or k.size < 2 or k[0] != 0 or np.unique(k).size != k.size \
            or np.any((k < 0) | (k >= N_STATES)):
        raise MeasurementError(f"codes {list(k)}: need two or more distinct codes 0..63, code 0 "
                               f"first")
    s = _finite("s21_states", s21_states)
    if s.shape != k.shape:
        raise MeasurementError(f"{s.size} S21 values for {k.size} codes")
    return _errors(k, s.astype(complex))


def _errors(k, s):
    a = amplitude_db(s)
    phi = np.degrees(np.angle(s))
    e = wrap_deg(phi - phi[0] - k * STEP_DEG)
    e[0] = 0.0
    rms_phase = math.sqrt(float(np.sum(e[1:] ** 2)) / (k.size - 1))
    rms_amp = math.sqrt(float(np.sum((a - a.mean()) ** 2)) / k.size)
    return StateErrors(e_deg=e, a_db=a, rms_phase_deg=rms_phase, rms_amp_db=rms_amp,
                       mean_s21_db=float(a.mean()))


def mean_s21_db(s21_states):
    """Mean S21 (at 10 GHz in the row): the mean over the 64 states of A_k = 20 log10 |S21_k|."""
    return phase_errors(s21_states).mean_s21_db


def band_points(freqs):
    """Indices of the grid points that stand for "over 8 to 11 GHz" (specification, section 5).

    The band is judged on a grid of at most 0.1 GHz spacing that includes both 8 and 11 GHz;
    any other grid is refused. Points outside the band are not part of the figure.
    """
    f = _finite("freqs", freqs, complex_ok=False).astype(float)
    if f.ndim != 1:
        raise MeasurementError(f"freqs must be 1-D, got shape {f.shape}")
    if np.any(np.diff(f) <= 0):
        raise MeasurementError("freqs is not strictly increasing")
    lo, hi = BAND_HZ
    tol = GRID_TOL * hi
    idx = np.flatnonzero((f >= lo - tol) & (f <= hi + tol))
    if idx.size == 0 or abs(f[idx[0]] - lo) > tol or abs(f[idx[-1]] - hi) > tol:
        have = f"{f[idx[0]]:.6g} to {f[idx[-1]]:.6g} Hz" if idx.size else "no point"
        raise MeasurementError(f"frequency grid must include both 8 GHz and 11 GHz; in band it "
                               f"has {have}")
    step = float(np.max(np.diff(f[idx]))) if idx.size > 1 else hi - lo
    if step > MAX_GRID_STEP_HZ * (1 + GRID_TOL):
        raise MeasurementError(f"frequency grid spacing {step / 1e9:.4g} GHz exceeds 0.1 GHz")
    return idx


@dataclass(frozen=True)
class BandErrors:
    freqs: np.ndarray            # the in-band grid
    rms_phase_deg: np.ndarray    # per frequency
    rms_amp_db: np.ndarray
    worst_phase_deg: float
    worst_phase_hz: float
    worst_amp_db: float
    worst_amp_hz: float


def band_errors(freqs, s21_by_freq):
    """RMS phase and amplitude error over 8 to 11 GHz: the worst value over a grid of at most
    0.1 GHz that includes both ends (specification, section 5).

    s21_by_freq has shape (n_freqs, 64): S21 of every state at every grid frequency.
    """
    idx = band_points(freqs)
    s = _finite("s21_by_freq", s21_by_freq)
    f = np.asarray(freqs, dtype=float)
    if s.ndim != 2 or s.shape != (f.size, N_STATES):
        raise MeasurementError(f"s21_by_freq must have shape ({f.size}, {N_STATES}), got "
                               f"{s.shape}")
    per = [phase_errors(s[i]) for i in idx]
    ph = np.array([p.rms_phase_deg for p in per])
    am = np.array([p.rms_amp_db for p in per])
    ip, ia = int(np.argmax(ph)), int(np.argmax(am))
    return BandErrors(freqs=f[idx], rms_phase_deg=ph, rms_amp_db=am,
                      worst_phase_deg=float(ph[ip]), worst_phase_hz=float(f[idx][ip]),
                      worst_amp_db=float(am[ia]), worst_amp_hz=float(f[idx][ia]))


#---- S11 ---------------------------------------------------------------------

def s11_db(v_in, i_in, z0=50.0):
    """Input reflection in dB from the input node's voltage and the current into it.

    Z_in = V_in / I_in;  Gamma = (Z_in - z0) / (Z_in + z0) = (V_in - z0 I_in) / (V_in + z0 I_in);
    S11 = 20 log10 |Gamma|. I_in flows into the port; ngspice's i(Vsource) of a source whose
    + terminal drives the port is -I_in.
    """
    v = _finite("v_in", v_in)
    i = _finite("i_in", i_in)
    if v.shape != i.shape:
        raise MeasurementError(f"v_in and i_in shapes differ: {v.shape} and {i.shape}")
    den = v + z0 * i
    if np.any(np.abs(den) == 0):
        raise MeasurementError("V_in + z0 I_in is zero: the port current sign is wrong or the "
                               "port is a short to the reference")
    g = np.abs((v - z0 * i) / den)
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(g)              # a perfect match is -inf dB


def s11_worst_db(freqs, v_in, i_in, z0=50.0):
    """S11 row: the worst (largest) input reflection over the 64 states and over 8 to 11 GHz
    (grid of at most 0.1 GHz including both ends), 50 ohm reference.

    v_in and i_in have shape (n_freqs, 64).
    """
    idx = band_points(freqs)
    v = _finite("v_in", v_in)
    f = np.asarray(freqs, dtype=float)
    if v.ndim != 2 or v.shape != (f.size, N_STATES):
        raise MeasurementError(f"v_in must have shape ({f.size}, {N_STATES}), got {v.shape}")
    return float(np.max(s11_db(v, i_in, z0)[idx]))


#---- transient figures -------------------------------------------------------

def fundamental(t, v, f0, t0, t1):
    """Complex fundamental of a record over a whole number of periods.

    Takes the last n = floor((t1 - t0) f0) whole periods of [t0, t1], i.e. [t1 - n / f0, t1],
    and returns A = (2 / T) * integral v(t) exp(-j 2 pi f0 t) dt over them, so that
    v(t) ~ Re(A exp(j 2 pi f0 t)): |A| is the peak amplitude, arg A the phase against the
    absolute time origin.
    """
    t, v = _time_record(t, v)
    n = int(math.floor((t1 - t0) * f0 + 1e-6))
    if n < 1:
        raise MeasurementError(f"window [{t0:.4g}, {t1:.4g}] s is shorter than one period of "
                               f"{f0:.4g} Hz")
    tones, _, _ = _tones(t, v, [f0], t1 - n / f0, t1)
    return complex(tones[0])


def p_avail_dbm(v_source_peak, r_source=50.0):
    """Available power of a source of open-circuit peak voltage Vs and resistance R:
    P = Vs^2 / (8 R), in dBm."""
    vs = _finite("v_source_peak", v_source_peak, complex_ok=False)
    if np.any(vs <= 0):
        raise MeasurementError("source amplitude must be positive")
    return 10.0 * np.log10(vs ** 2 / (8.0 * r_source) / 1e-3)


def ip1db_dbm(p_avail, fund_amps):
    """IP1dB (specification, section 5): the available source power at which |S21| of state 0
    has fallen 1 dB below its small-signal value.

    p_avail: the available source power of each settled step, dBm, rising.
    fund_amps: the output fundamental of each step (complex or magnitude, any fixed unit).
    Gain of step i: G_i = 20 log10 |fund_i| - p_avail_i (dB, up to a constant). The
    small-signal value is G_0 of the lowest step; the second step must agree with it within
    0.1 dB, or the record does not start in small signal and is refused. The 1 dB point is
    interpolated linearly (G against p_avail) between the last step above G_0 - 1 dB and the
    first step at or below it; a record that never compresses by 1 dB is refused.
    """
    p = _finite("p_avail", p_avail, complex_ok=False).astype(float)
    a = np.abs(_finite("fund_amps", fund_amps))
    if p.ndim != 1 or a.shape != p.shape:
        raise MeasurementError(f"p_avail and fund_amps must be 1-D of equal length, got "
                               f"{p.shape} and {a.shape}")
    if p.size < 3:
        raise MeasurementError(f"only {p.size} power steps: need at least 3")
    if np.any(np.diff(p) <= 0):
        raise MeasurementError("p_avail steps are not strictly rising")
    if np.any(a == 0):
        raise MeasurementError("a step has zero output fundamental")
    g = 20.0 * np.log10(a) - p
    if abs(g[1] - g[0]) > 0.1:
        raise MeasurementError(f"the two lowest steps differ in gain by {g[1] - g[0]:+.3f} dB: "
                               "the record does not start in small signal")
    target = g[0] - 1.0
    below = np.flatnonzero(g <= target)
    if below.size == 0:
        raise MeasurementError(f"gain never falls 1 dB below small signal up to "
                               f"{p[-1]:.2f} dBm (least {g.min() - g[0]:+.3f} dB): extend the "
                               "power steps")
    i = int(below[0])
    return float(p[i - 1] + (target - g[i - 1]) * (p[i] - p[i - 1]) / (g[i] - g[i - 1]))


def _ripple_subwindows(n_carrier_per_ripple):
    """Number of envelope sub-windows per ripple period: the largest divisor of the carrier
    periods per ripple period that is at most 20."""
    return max(d for d in range(1, 21) if n_carrier_per_ripple % d == 0)


def sideband_dbc(t, v, f0=10e9, fm=50e6, *, windows):
    """Carrier sideband (specification, section 5, and the design review, R7).

    In each window (t0, t1), which holds one code, the last whole number n >= 1 of ripple
    periods 1 / fm ending at t1 is analysed: tones A(f0), A(f0 + fm), A(f0 - fm) over it, and
    sideband = 20 log10( max(|A(f0 + fm)|, |A(f0 - fm)|) / |A(f0)| ) in dBc. The figure is the
    worst (largest) over the windows; the per-window values are returned beside it.

    A window that holds a code step is refused, never averaged in: the carrier's complex
    envelope, taken on sub-windows of whole carrier periods, must be a constant plus the
    ripple's modulation at +-fm and +-2 fm; a residual above STEP_RESIDUAL_MAX of the carrier
    (a phase or amplitude jump, or a code still settling) raises. The smallest code step
    (5.625 deg, a 10 % vector change) leaves 0.7 % or more anywhere in the window; a smooth
    ripple response leaves none.

    Returns (worst_dbc, [dbc per window]).
    """
    t, v = _time_record(t, v)
    ratio = f0 / fm
    nr = int(round(ratio))
    if nr < 2 or abs(ratio - nr) > 1e-9 * ratio:
        raise MeasurementError(f"f0 / fm = {ratio} is not a whole number: the tones are not "
                               "orthogonal over a ripple period")
    windows = list(windows)
    if not windows:
        raise MeasurementError("no window given")
    nsub_per = _ripple_subwindows(nr)
    out = []
    for w, (t0, t1) in enumerate(windows):
        n = int(math.floor((t1 - t0) * fm + 1e-6))
        if n < 1:
            raise MeasurementError(f"window {w} [{t0:.4g}, {t1:.4g}] s is shorter than one "
                                   f"ripple period ({1 / fm:.4g} s)")
        ta = t1 - n / fm
        nsub = n * nsub_per
        (c, up, lo), tu, vu = _tones(t, v, [f0, f0 + fm, f0 - fm], ta, t1, multiple_of=nsub)
        if abs(c) == 0:
            raise MeasurementError(f"window {w}: no carrier")
        # carrier envelope on nsub sub-windows, fitted by the ripple's own modulation:
        # c0 + sum over h = +-1, +-2 of c_h exp(j h wm t)
        env = (2.0 * (vu * np.exp(-2j * np.pi * f0 * tu))).reshape(nsub, -1).mean(axis=1)
        tc = tu.reshape(nsub, -1).mean(axis=1)
        basis = np.stack([np.exp(2j * np.pi * h * fm * tc) for h in (0, 1, -1, 2, -2)], axis=1)
        coef, *_ = np.linalg.lstsq(basis, env, rcond=None)
        resid = float(np.max(np.abs(env - basis @ coef)) / abs(c))
        if resid > STEP_RESIDUAL_MAX:
            raise MeasurementError(f"window {w} [{ta:.4g}, {t1:.4g}] s holds a carrier step "
                                   f"(envelope residual {100 * resid:.3g} % of the carrier): a "
                                   "code change or unsettled code inside the window is refused")
        out.append(float(20.0 * np.log10(max(abs(up), abs(lo)) / abs(c))))
    return max(out), out


def slot_phase_errors(t, v_diff, slot_ends, codes, f0=10e9, tmeas=1e-9):
    """Step and crossing errors (specification, section 5).

    The output phase of each code's slot is the phase of the fundamental over the last tmeas
    (whole carrier periods) of the slot, [end - tmeas, end]. The error of slot i is
        e_i = wrap(phi_i - phi_0 - code_i * 5.625 deg) into (-180, 180],
    relative to slot 0, which must hold code 0 (it opens the sequence). The figure is the
    worst |e_i| over the other slots.

    Returns (worst_abs_deg, [e_i for every slot, e_0 = 0]).
    """
    t, v = _time_record(t, v_diff, "v_diff")
    ends = _finite("slot_ends", slot_ends, complex_ok=False).astype(float)
    codes = list(codes)
    if ends.ndim != 1 or ends.size != len(codes):
        raise MeasurementError(f"{ends.size} slot ends for {len(codes)} codes")
    if len(codes) < 2:
        raise MeasurementError("need the code-0 slot and at least one other")
    if any(int(c) != c or not 0 <= c < N_STATES for c in codes):
        raise MeasurementError(f"codes must be integers 0..63: {codes}")
    if codes[0] != 0:
        raise MeasurementError(f"the sequence must open with code 0, got {codes[0]}")
    if np.any(np.diff(ends) < tmeas):
        raise MeasurementError("slot ends must rise by at least tmeas")
    ph = np.array([np.degrees(np.angle(fundamental(t, v, f0, e - tmeas, e))) for e in ends])
    err = wrap_deg(ph - ph[0] - np.array(codes, dtype=float) * STEP_DEG)
    err[0] = 0.0
    return float(np.max(np.abs(err[1:]))), [float(x) for x in err]


def power_mw(t, i_vdd, vdd, i_vdd_logic, vdd_logic, t0, t1):
    """Power (specification, section 5): the mean over a settled window [t0, t1] of the currents
    drawn from the 2.5 V and 1.2 V supplies times their voltages,
        P = <i_vdd * vdd> + <i_vdd_logic * vdd_logic>, in mW.
    Currents are the currents drawn (positive into the circuit); a supply whose mean power comes
    out negative has its current sign swapped and is refused. Voltages may be constants or
    records on the same time base.
    """
    t = _finite("t", t, complex_ok=False).astype(float)
    total = 0.0
    for name, i, u in (("vdd", i_vdd, vdd), ("vdd_logic", i_vdd_logic, vdd_logic)):
        i = _finite(f"i_{name}", i, complex_ok=False).astype(float)
        u = _finite(name, u, complex_ok=False).astype(float)
        if i.shape != t.shape or (u.ndim and u.shape != t.shape):
            raise MeasurementError(f"i_{name} / {name} do not match the time base")
        p = _mean_over(*_time_record(t, i * u, f"p_{name}"), t0, t1)
        if p < 0:
            raise MeasurementError(f"mean power from {name} is negative ({1e3 * p:.4g} mW): "
                                   "give the current drawn, not ngspice's source current")
        total += p
    return 1e3 * total


#---- ngspice wrdata ----------------------------------------------------------

def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


def read_wrdata(path, names, states=None):
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    Layout: a header line of vector names (the scale first, e.g. `time` or `frequency`), then
    one line of numbers per point. A complex vector has two adjacent columns of the same name
    (real, imaginary) and is returned complex. With `set appendwrite` every run adds a block
    that repeats the header; `states` is then the number of blocks expected (one per state) and
    each vector comes back with shape (states, points), all blocks on the same scale.
    Lines starting with '#' before the header are notes and are skipped.

    Raises MeasurementError for a missing or empty file, a file that does not end in a newline
    (truncated), a line with the wrong number of fields or a field that is not a number, a NaN
    or inf, a name that is not in the header, or a block count other than `states`.
    Returns {name: array} for the scale and every asked name (names match without case).
    """
    p = Path(path)
    if not p.is_file():
        raise MeasurementError(f"{p}: no such file (did the bench write it?)")
    text = p.read_text(errors="replace")
    if not text.strip():
        raise MeasurementError(f"{p}: empty file")
    if not text.endswith("\n"):
        raise MeasurementError(f"{p}: does not end in a newline: truncated")
    header = None
    blocks = []
    for ln, line in enumerate(text.splitlines(), start=1):
        tok = line.split()
        if not tok:
            continue
        if header is None and tok[0].startswith("#"):
            continue
        if not _is_number(tok[0]):
            if header is not None and [x.lower() for x in tok] != header:
                raise MeasurementError(f"{p}:{ln}: header differs from the first one")
            header = [x.lower() for x in tok]
            blocks.append([])
            continue
        if header is None:
            raise MeasurementError(f"{p}:{ln}: numbers before any header (write with "
                                   "`set wr_vecnames`)")
        if len(tok) != len(header):
            raise MeasurementError(f"{p}:{ln}: {len(tok)} fields, header has {len(header)}: "
                                   "truncated or garbled line")
        try:
            row = [float(x) for x in tok]
        except ValueError:
            raise MeasurementError(f"{p}:{ln}: a field is not a number: {line.strip()!r}") \
                from None
        if not all(math.isfinite(x) for x in row):
            raise MeasurementError(f"{p}:{ln}: NaN or inf in the data: {line.strip()!r}")
        blocks[-1].append(row)
    if header is None:
        raise MeasurementError(f"{p}: no header line")
    for b, rows in enumerate(blocks):
        if not rows:
            raise MeasurementError(f"{p}: block {b} has no data rows: truncated")
    if header.count(header[0]) != 1:
        raise MeasurementError(f"{p}: the scale '{header[0]}' repeats: write with "
                               "`set wr_singlescale`")
    nb = len(blocks)
    if states is None and nb != 1:
        raise MeasurementError(f"{p}: {nb} blocks; give the expected state count")
    if states is not None and nb != states:
        raise MeasurementError(f"{p}: {nb} blocks, expected {states} states")
    lens = {len(rows) for rows in blocks}
    if len(lens) != 1:
        raise MeasurementError(f"{p}: blocks have different lengths {sorted(lens)}: truncated")
    data = np.array(blocks, dtype=float)            # (blocks, points, columns)
    if nb > 1 and not np.all(data[:, :, 0] == data[0, :, 0]):
        raise MeasurementError(f"{p}: blocks are not on the same {header[0]} points")
    out = {header[0]: data[0, :, 0]}
    for name in names:
        key = name.lower()
        cols = [c for c, h in enumerate(header) if h == key]
        if not cols:
            raise MeasurementError(f"{p}: no column '{name}' (have {', '.join(header)})")
        if len(cols) == 1:
            arr = data[:, :, cols[0]]
        elif len(cols) == 2 and cols[1] == cols[0] + 1:
            arr = data[:, :, cols[0]] + 1j * data[:, :, cols[1]]
        else:
            raise MeasurementError(f"{p}: column '{name}' appears {len(cols)} times")
        out[name] = arr[0] if states is None else arr
    return out

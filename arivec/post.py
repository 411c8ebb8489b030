###############################################################################
# post.py  Post scripts of the transient benches
###############################################################################

import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from arivec import measure

SEQUENCES = {   # the function benches' code sequences (specification, section 5)
    "step": [0, 36, 8, 44, 16, 52, 24, 60, 32, 4, 40, 12, 48, 20, 56, 28],
    "crossings": [0, 8, 40, 24, 56],
}
FIRST_SLOT_END = 12.5e-9   # code n drives the VGAs from 7.5 + 5 n to 12.5 + 5 n ns
SLOT = 5e-9
SETTLE_AMP_DB = 0.1
SETTLE_PHASE_DEG = 1.0


class PostError(RuntimeError):
    pass


def _env(name):
    v = os.environ.get(name)
    if not v:
        raise PostError(f"${name} is not set: run this as the bench's post script under signoff")
    return v


def _folder():
    return Path(_env("SIGNOFF_DIR"))


def slot_errors(name, data):
    """Worst phase error over the slots of a code sequence, and the per-slot errors."""
    codes = SEQUENCES[name]
    ends = FIRST_SLOT_END + SLOT * np.arange(len(codes))
    t = data["time"]
    if t[-1] < ends[-1] - 1e-12:
        raise PostError(f"the record ends at {t[-1] * 1e9:.3f} ns, before the last slot's end "
                        f"at {ends[-1] * 1e9:.3f} ns")
    return measure.slot_phase_errors(t, data["vd"], ends, codes)


def slot_settling(t, v, launches, ends, f0=10e9, amp_db=SETTLE_AMP_DB, phase_deg=SETTLE_PHASE_DEG):
    """Amplitude and phase settling of each slot, from the clock edge that launches its code.

    The carrier's envelope is the fundamental over a sliding window of one period (resampled
    at measure.PTS_PER_PERIOD points a period), from the launch edge t0 to the slot's end t1.
    The final value is the window that ends at t1. A slot has settled in amplitude (phase) at
    the end of the last window whose amplitude (phase) lies more than amp_db (phase_deg) from
    the final value, counted from t0; one period when no window does. The first window after
    t0 must still differ in phase from the final value, or the code did not arrive through
    this edge, and the slot is refused.

    Returns ([amplitude settling, s], [phase settling, s], [amplitude change over the last
    2 ns, dB]), one entry a slot.
    """
    t, v = measure._time_record(t, v, "vd")
    period = 1.0 / f0
    n = measure.PTS_PER_PERIOD
    amp_ts, phase_ts, drift = [], [], []
    for t0, t1 in zip(launches, ends):
        periods = (t1 - t0) * f0
        if abs(periods - round(periods)) > 1e-6 or round(periods) < 21:
            raise PostError(f"slot [{t0 * 1e9:.3f}, {t1 * 1e9:.3f}] ns is not a whole number of "
                            f"carrier periods over 2 ns")
        if t[0] > t0 or t[-1] < t1 - 1e-15:
            raise PostError(f"the record [{t[0] * 1e9:.3f}, {t[-1] * 1e9:.3f}] ns does not cover "
                            f"the slot [{t0 * 1e9:.3f}, {t1 * 1e9:.3f}] ns")
        grid = t0 + np.arange(round(periods) * n + 1) * (period / n)
        grid[-1] = min(grid[-1], t[-1])
        i0 = max(int(np.searchsorted(t, t0, side="right")) - 3, 0)
        i1 = min(int(np.searchsorted(t, t1, side="left")) + 3, t.size)
        z = CubicSpline(t[i0:i1], v[i0:i1])(grid) * np.exp(-2j * np.pi * f0 * grid)
        c = np.concatenate([[0.0], np.cumsum(z[:-1])])
        env = 2.0 * (c[n:] - c[:-n]) / n          # window k: samples k .. k + n - 1
        tend = grid[n:]
        if np.any(np.abs(env) == 0.0):
            raise PostError(f"no carrier in the slot from {t0 * 1e9:.3f} ns")
        amp = 20.0 * np.log10(np.abs(env))
        ph = np.degrees(np.angle(env))
        amp_out = np.abs(amp - amp[-1]) > amp_db
        ph_out = np.abs(measure.wrap_deg(ph - ph[-1])) > phase_deg
        if not ph_out[0]:
            raise PostError(f"the slot launched at {t0 * 1e9:.3f} ns already holds its final "
                            f"phase one period after its edge: its code came before the edge")
        amp_ts.append(tend[np.flatnonzero(amp_out)[-1]] - t0 if amp_out.any() else period)
        phase_ts.append(tend[np.flatnonzero(ph_out)[-1]] - t0)
        drift.append(float(amp[-1] - np.interp(t1 - 2e-9, tend, amp)))
    return amp_ts, phase_ts, drift


def cmd_step():
    d = measure.read_wrdata(_folder() / "step.data", ["vd", "ivdd", "ivddl"])
    worst, errs = slot_errors("step", d)
    # settling: slot 0 holds code 0, as the outputs do from reset, so the others only
    codes = SEQUENCES["step"]
    ends = FIRST_SLOT_END + SLOT * np.arange(1, len(codes))
    amp_ts, phase_ts, drift = slot_settling(d["time"], d["vd"], ends - SLOT, ends)
    vdd, vdl = float(_env("SIGNOFF_VDD")), float(_env("SIGNOFF_VDD_LOGIC"))
    # settled window with the clock running: from the first measured slot to the last
    p = measure.power_mw(d["time"], d["ivdd"], vdd, d["ivddl"], vdl, 7.5e-9, 87.5e-9)
    print("# slot errors (deg): " + " ".join(f"{c}:{e:+.2f}" for c, e in
                                            zip(SEQUENCES["step"], errs)))
    print("# slot settling from the launch edge, amplitude / phase (ns), and the amplitude's "
          "change over the last 2 ns (dB): " + " ".join(
              f"{c}:{a * 1e9:.3f}/{f * 1e9:.3f}/{m:+.3f}"
              for c, a, f, m in zip(codes[1:], amp_ts, phase_ts, drift)))
    print(f"step_err_deg = {worst:.4f}")
    print(f"power_mw = {p:.4f}")
    print(f"settle_amp_ns = {max(amp_ts) * 1e9:.4f}")
    print(f"settle_phase_ns = {max(phase_ts) * 1e9:.4f}")
    return 0


def soa_count(log_text):
    """ngspice's safe-operating-area warnings in a run log: with `.option warn=1` each device
    past one of its model's *_max limits prints, at each time point, a line such as
    'Instance: q.x... Model: ... Time: 2e-15 |Vce|=2.2 has exceeded Vce_max=1.6'."""
    return len(re.findall(r"has exceeded \w+_max=", log_text))


def cmd_crossings():
    folder = _folder()
    d = measure.read_wrdata(folder / "crossings.data", ["vd"])
    worst, errs = slot_errors("crossings", d)
    log = folder / "run.log"
    if not log.is_file():
        raise PostError(f"{log}: no run log to count SOA warnings in")
    print("# slot errors (deg): " + " ".join(f"{c}:{e:+.2f}" for c, e in
                                            zip(SEQUENCES["crossings"], errs)))
    print(f"cross_err_deg = {worst:.4f}")
    print(f"soa_warnings = {soa_count(log.read_text(errors='replace'))}")
    return 0


def cmd_ripple():
    """supply_sideband row (benches/ripple.spice): the carrier sideband from a 20 mVpp, 50 MHz
    ripple on the 1.2 V supply, worst of the four quadrant codes (specification, section 5,
    carrier sideband; design review R7), by measure.sideband_dbc.

    The deck holds code 0 on the VGAs from reset and launches codes 16, 32 and 48 at the clock
    edges of 32.5, 67.5 and 102.5 ns (each held 35 ns). Each code's window is the one whole ripple
    period (20 ns) that ends at the edge launching the next code (the last at 137.5 ns), so no
    code change falls inside it; sideband_dbc refuses a window whose carrier envelope steps.
    The record's logic supply must carry the ripple, or the figure would judge nothing: over
    each window its mean must be $SIGNOFF_VDD_LOGIC within 1 mV and its 50 MHz tone 10 mV
    peak within 2 %.
    """
    codes = [0, 16, 32, 48]
    ends = [32.5e-9, 67.5e-9, 102.5e-9, 137.5e-9]
    f0, fm, ripple_peak = 10e9, 50e6, 10e-3
    d = measure.read_wrdata(_folder() / "ripple.data", ["vd", "vlogic"])
    t = d["time"]
    vdl = float(_env("SIGNOFF_VDD_LOGIC"))
    windows = [(e - 1.0 / fm, e) for e in ends]
    for c, (t0, t1) in zip(codes, windows):
        if t[0] > t0 or t[-1] < t1:
            raise PostError(f"the record [{t[0] * 1e9:.3f}, {t[-1] * 1e9:.3f}] ns does not "
                            f"cover code {c}'s window [{t0 * 1e9:.1f}, {t1 * 1e9:.1f}] ns")
        inside = (t >= t0) & (t <= t1)
        mean = float(np.trapezoid(d["vlogic"][inside], t[inside]) / (t[inside][-1] - t[inside][0]))
        tone = abs(measure.fundamental(t, d["vlogic"], fm, t0, t1))
        if abs(mean - vdl) > 1e-3 or abs(tone / ripple_peak - 1.0) > 0.02:
            raise PostError(f"code {c}'s window: the logic supply has mean {mean:.4f} V and a "
                            f"{tone * 1e3:.3f} mV peak 50 MHz tone, not {vdl:.4f} V and "
                            f"{ripple_peak * 1e3:.0f} mV: the ripple is not what the row asks")
    worst, per = measure.sideband_dbc(t, d["vd"], f0, fm, windows=windows)
    print("# sideband per code window (dBc): " + " ".join(f"{c}:{s:.2f}" for c, s in
                                                           zip(codes, per)))
    print(f"sideband_dbc = {worst:.4f}")
    return 0


def cmd_ip1db():
    """ip1db row (benches/ip1db.spice): input 1 dB compression at 10 GHz in state 0
    (specification, section 5, IP1dB), by measure.ip1db_dbm.

    The deck steps the available power in 18 steps of 2 ns (step k from 2 k to 2 (k + 1) ns,
    rising); each step's analysed window is its last nanosecond (ten carrier periods). For each
    step: Vs = |fundamental of the source's open-circuit voltage vsrc|, P_avail = Vs^2 / (8 x
    50 ohm) by measure.p_avail_dbm, and the output fundamental of vd. A step is refused if the
    source amplitude is not flat over its window (the deck's steps are not where this function
    looks: 0.001 dB between the window's halves) or if the output has not settled (0.02 dB
    between the halves). Prints each step's P_avail and |S21| as comments, then ip1db_dbm.
    """
    n_steps, hold, tmeas, f0 = 18, 2e-9, 1e-9, 10e9
    src_flat_db, settle_db = 0.001, 0.02
    d = measure.read_wrdata(_folder() / "ip1db.data", ["vd", "vsrc"])
    t = d["time"]
    if t[-1] < n_steps * hold - 1e-12:
        raise PostError(f"the record ends at {t[-1] * 1e9:.3f} ns, before the last step's end "
                        f"at {n_steps * hold * 1e9:.3f} ns")

    def halves_db(v, t0, t1):
        tm = 0.5 * (t0 + t1)
        a = abs(measure.fundamental(t, v, f0, t0, tm))
        b = abs(measure.fundamental(t, v, f0, tm, t1))
        if a == 0 or b == 0:
            raise PostError(f"no 10 GHz tone in [{t0 * 1e9:.3f}, {t1 * 1e9:.3f}] ns")
        return 20.0 * np.log10(b / a)

    p_avail, fund, s21_db = [], [], []
    for k in range(n_steps):
        t1 = hold * (k + 1)
        t0 = t1 - tmeas
        vs = measure.fundamental(t, d["vsrc"], f0, t0, t1)
        vo = measure.fundamental(t, d["vd"], f0, t0, t1)
        ds = halves_db(d["vsrc"], t0, t1)
        if abs(ds) > src_flat_db:
            raise PostError(f"step {k}: the source amplitude moves {ds:+.4f} dB inside "
                            f"[{t0 * 1e9:.2f}, {t1 * 1e9:.2f}] ns: the deck's steps are not the "
                            f"{hold * 1e9:.0f} ns steps that this script reads")
        do = halves_db(d["vd"], t0, t1)
        if abs(do) > settle_db:
            raise PostError(f"step {k}: the output moves {do:+.4f} dB inside "
                            f"[{t0 * 1e9:.2f}, {t1 * 1e9:.2f}] ns: not settled")
        p_avail.append(float(measure.p_avail_dbm(abs(vs))))
        fund.append(vo)
        s21_db.append(float(measure.amplitude_db(measure.s21(vo, 0.0, vs))))
    ip = measure.ip1db_dbm(np.array(p_avail), np.array(fund))
    print("# step P_avail (dBm) : |S21| (dB): " + " ".join(f"{p:.2f}:{s:.3f}" for p, s in
                                                           zip(p_avail, s21_db)))
    print(f"ip1db_dbm = {ip:.4f}")
    return 0


def main(argv):
    cmds = {"step": cmd_step, "crossings": cmd_crossings, "ripple": cmd_ripple,
            "ip1db": cmd_ip1db}
    if len(argv) != 1 or argv[0] not in cmds:
        print(f"usage: python3 -m arivec.post {{{'|'.join(cmds)}}}", file=sys.stderr)
        return 2
    try:
        return cmds[argv[0]]()
    except (PostError, measure.MeasurementError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

###############################################################################
# test_post.py  Tests of the transient post scripts
###############################################################################

import math

import numpy as np
import pytest

from arivec import post

F0 = 10e9
FM = 50e6
RIPPLE_ENDS = [32.5e-9, 67.5e-9, 102.5e-9, 137.5e-9]    # benches/ripple.spice
RIPPLE_CODES = [0, 16, 32, 48]
IP_STEPS = np.concatenate([[-30.0, -28.0, -20.0, -14.0, -10.0], np.arange(-9.0, 4.0, 1.0)])
IP_HOLD = 2e-9                                            # benches/ip1db.spice


def jittered_time(t_end, h=2e-12, seed=5):
    """A transient time base like ngspice's: steps of 1 to 3 ps, ending exactly at t_end."""
    rng = np.random.default_rng(seed)
    dt = h * (0.5 + rng.random(int(1.2 * t_end / h) + 10))
    t = np.concatenate([[0.0], np.cumsum(dt)])
    return np.append(t[t < t_end], t_end)


def write(folder, name, cols):
    """wrdata layout with wr_singlescale and wr_vecnames: a header of names, then numbers."""
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(folder / name, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data, fmt="%.12e")


def run(monkeypatch, capsys, folder, cmd, vdd_logic="1.2"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", vdd_logic)
    rc = post.main([cmd])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        if "=" in line and not line.startswith("#"):
            k, v = line.split("=")
            figures[k.strip()] = float(v)
    return rc, figures, out, err


#---- ripple ------------------------------------------------------------------

def ripple_record(sidebands, t_end=137.6e-9, change_at=None, step_in=None, ripple=10e-3,
                  vdd_logic=1.2, seed=5):
    """Carrier 0.1 V at F0 whose phase follows the code (5.625 deg a code) from each code's
    launch (0.8 ns after the clock edge, the logic's and shifters' delay), with upper and lower
    sidebands at F0 +- FM of (dBc up, dBc low) per code; step_in = (time, deg) adds a phase
    step there."""
    t = jittered_time(t_end, seed=seed)
    change_at = change_at or [e + 0.8e-9 for e in RIPPLE_ENDS[:3]]
    env = np.zeros(t.size, complex)
    starts = [0.0] + list(change_at)
    for i, (t_from, (up, lo)) in enumerate(zip(starts, sidebands)):
        sel = t >= t_from
        ph = np.radians(RIPPLE_CODES[i] * 5.625)
        env[sel] = 0.1 * np.exp(1j * ph) * (
            1 + 10 ** (up / 20) * np.exp(1j * (2 * np.pi * FM * t[sel] + 0.4))
            + 10 ** (lo / 20) * np.exp(-1j * (2 * np.pi * FM * t[sel] + 2.1)))
    if step_in:
        env[t >= step_in[0]] *= np.exp(1j * np.radians(step_in[1]))
    vd = np.real(env * np.exp(2j * np.pi * F0 * t))
    vlogic = vdd_logic + ripple * np.sin(2 * np.pi * FM * t)
    return {"time": t, "vd": vd, "vlogic": vlogic}


@pytest.mark.parametrize("worst", [0, 3])
def test_ripple_prints_the_worst_window_in_both_orders(tmp_path, monkeypatch, capsys, worst):
    sb = [(-60.0, -62.0)] * 4
    sb[worst] = (-47.0, -41.5)          # the lower sideband is the larger one here
    sb[3 - worst] = (-44.0, -50.0)
    write(tmp_path, "ripple.data", ripple_record(sb))
    rc, fig, out, _ = run(monkeypatch, capsys, tmp_path, "ripple")
    assert rc == 0
    assert fig["sideband_dbc"] == pytest.approx(-41.5, abs=0.01)
    # the per-window comment line carries all four, in code order
    line = next(ln for ln in out.splitlines() if ln.startswith("# sideband"))
    vals = [float(x.split(":")[1]) for x in line.split(": ", 1)[1].split()]
    want = [-60.0, -60.0, -60.0, -60.0]
    want[worst], want[3 - worst] = -41.5, -44.0
    assert vals == pytest.approx(want, abs=0.01)


def test_ripple_at_the_limit_reads_minus_40(tmp_path, monkeypatch, capsys):
    write(tmp_path, "ripple.data", ripple_record([(-40.0, -46.0)] * 4))
    rc, fig, _, _ = run(monkeypatch, capsys, tmp_path, "ripple")
    assert rc == 0
    assert fig["sideband_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_ripple_refuses_a_code_step_inside_a_window(tmp_path, monkeypatch, capsys):
    # the smallest code step (5.625 deg) in the middle of code 32's window
    write(tmp_path, "ripple.data", ripple_record([(-60.0, -60.0)] * 4, step_in=(92.5e-9, 5.625)))
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "ripple")
    assert rc == 1 and not fig
    assert "carrier step" in err


def test_ripple_refuses_codes_launched_early(tmp_path, monkeypatch, capsys):
    # a deck whose codes change a clock early (27.5 ns ...) puts each change inside a window
    early = [e - 5e-9 + 0.8e-9 for e in RIPPLE_ENDS[:3]]
    write(tmp_path, "ripple.data", ripple_record([(-60.0, -60.0)] * 4, change_at=early))
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "ripple")
    assert rc == 1 and not fig
    assert "carrier step" in err


@pytest.mark.parametrize("kw, vdd_logic, msg", [
    ({"ripple": 0.0}, "1.2", "ripple is not what the row asks"),          # no ripple applied
    ({"ripple": 20e-3}, "1.2", "ripple is not what the row asks"),        # 20 mV peak, not pp
    ({"vdd_logic": 1.2}, "1.08", "ripple is not what the row asks"),      # wrong supply level
])
def test_ripple_refuses_a_supply_without_the_asked_ripple(tmp_path, monkeypatch, capsys, kw,
                                                          vdd_logic, msg):
    write(tmp_path, "ripple.data", ripple_record([(-60.0, -60.0)] * 4, **kw))
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "ripple", vdd_logic=vdd_logic)
    assert rc == 1 and not fig
    assert msg in err


def test_ripple_refuses_short_missing_and_garbled_records(tmp_path, monkeypatch, capsys):
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "ripple")
    assert rc == 1 and not fig and "no such file" in err
    rec = ripple_record([(-60.0, -60.0)] * 4, t_end=110e-9)
    write(tmp_path, "ripple.data", rec)
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "ripple")
    assert rc == 1 and not fig and "does not cover code 48" in err
    rec = ripple_record([(-60.0, -60.0)] * 4)
    write(tmp_path, "ripple.data", {"time": rec["time"], "vd": rec["vd"]})
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "ripple")
    assert rc == 1 and not fig and "no column 'vlogic'" in err
    write(tmp_path, "ripple.data", rec)
    text = (tmp_path / "ripple.data").read_text().splitlines()
    tok = text[20000].split()
    tok[1] = tok[1].replace("e", "x")
    text[20000] = " ".join(tok)
    (tmp_path / "ripple.data").write_text("\n".join(text) + "\n")
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "ripple")
    assert rc == 1 and not fig and "not a number" in err


#---- ip1db -------------------------------------------------------------------

def vs_of(p_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (p_dbm / 10))


def ip1db_record(compression, steps=IP_STEPS, shift=0.0, err=0.05, tau=0.3e-9, t_end=None,
                 seed=5):
    """The deck's source: 10 GHz, Vs stepped every IP_HOLD (ramped over 0.1 ns in dB), and an
    output vd = sqrt(2)/2 x 10^(-c/20) x vs shifted by 40 deg, c = compression(P) dB, reached
    with a settling error of err x exp(-(t - step start) / tau) at each step."""
    t_end = t_end or steps.size * IP_HOLD + 0.05e-9
    t = jittered_time(t_end, seed=seed)
    k = np.clip(np.floor((t - shift) / IP_HOLD).astype(int), 0, steps.size - 1)
    into = t - shift - k * IP_HOLD
    prev = steps[np.maximum(k - 1, 0)]
    pw = np.where((into < 0.1e-9) & (k > 0), prev + (steps[k] - prev) * into / 0.1e-9, steps[k])
    vs = np.sqrt(0.4 * 10 ** (pw / 10))
    w = 2 * np.pi * F0
    vsrc = vs * np.sin(w * t)
    g = 10 ** (-np.array([compression(p) for p in steps]) / 20)[k]
    g = g * (1 + err * np.exp(-np.maximum(into, 0) / tau))
    vd = math.sqrt(0.5) * g * vs * np.sin(w * t + np.radians(40))
    return {"time": t, "vd": vd, "vsrc": vsrc}


def knee(p0, slope):
    """Compression 0 dB up to p0 dBm, then slope dB per dB: 1 dB at p0 + 1 / slope, and linear
    between the steps there, so that the interpolated answer is exact."""
    return lambda p: max(0.0, slope * (p - p0))


def test_ip1db_known_answer(tmp_path, monkeypatch, capsys):
    write(tmp_path, "ip1db.data", ip1db_record(knee(-10.0, 0.3)))
    rc, fig, out, _ = run(monkeypatch, capsys, tmp_path, "ip1db")
    assert rc == 0
    assert fig["ip1db_dbm"] == pytest.approx(-10.0 + 1 / 0.3, abs=0.01)
    # the comment line: each step's available power and |S21| (0 dB in small signal here,
    # since vd = Vs / sqrt(2) is the matched transformer's output)
    line = next(ln for ln in out.splitlines() if ln.startswith("# step"))
    pairs = [tuple(float(x) for x in s.split(":")) for s in line.split("(dB): ", 1)[1].split()]
    assert [p for p, _ in pairs] == pytest.approx(list(IP_STEPS), abs=0.005)
    assert pairs[0][1] == pytest.approx(0.0, abs=0.005)
    assert pairs[-1][1] == pytest.approx(-0.3 * (IP_STEPS[-1] + 10.0), abs=0.005)


def test_ip1db_known_answer_later_knee(tmp_path, monkeypatch, capsys):
    # a knee 6 dB later: the figure follows it (catches a fixed or swapped step index)
    write(tmp_path, "ip1db.data", ip1db_record(knee(-4.0, 0.5)))
    rc, fig, _, _ = run(monkeypatch, capsys, tmp_path, "ip1db")
    assert rc == 0
    assert fig["ip1db_dbm"] == pytest.approx(-2.0, abs=0.01)


def test_ip1db_refuses_an_unsettled_step(tmp_path, monkeypatch, capsys):
    # 20 % settling with a 1 ns time constant leaves 0.8 % (0.07 dB) between the halves of
    # the analysed nanosecond; the 5 %, 0.3 ns of the other records leaves 0.0001 dB
    write(tmp_path, "ip1db.data", ip1db_record(knee(-10.0, 0.3), err=0.2, tau=1e-9))
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "ip1db")
    assert rc == 1 and not fig
    assert "not settled" in err


@pytest.mark.parametrize("shift", [-0.5e-9, -0.05e-9])
def test_ip1db_refuses_steps_that_are_not_where_it_looks(tmp_path, monkeypatch, capsys, shift):
    # the deck's steps early by half a nanosecond (each window holds the next step's ramp) or
    # by half a ramp (the last 50 ps of each window holds the first half of the next ramp)
    write(tmp_path, "ip1db.data", ip1db_record(knee(-10.0, 0.3), shift=shift))
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "ip1db")
    assert rc == 1 and not fig
    assert "source amplitude moves" in err


def test_ip1db_refuses_a_record_that_does_not_compress(tmp_path, monkeypatch, capsys):
    write(tmp_path, "ip1db.data", ip1db_record(lambda p: 0.0))
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "ip1db")
    assert rc == 1 and not fig
    assert "never falls 1 dB" in err


def test_ip1db_refuses_short_missing_and_garbled_records(tmp_path, monkeypatch, capsys):
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "ip1db")
    assert rc == 1 and not fig and "no such file" in err
    rec = ip1db_record(knee(-10.0, 0.3), t_end=IP_STEPS.size * IP_HOLD - 6e-9)
    write(tmp_path, "ip1db.data", rec)
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "ip1db")
    assert rc == 1 and not fig and "before the last step's end" in err
    rec = ip1db_record(knee(-10.0, 0.3))
    write(tmp_path, "ip1db.data", {"time": rec["time"], "vd": rec["vd"]})
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "ip1db")
    assert rc == 1 and not fig and "no column 'vsrc'" in err
    rec["vd"][12345] = np.nan
    write(tmp_path, "ip1db.data", rec)
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "ip1db")
    assert rc == 1 and not fig and "NaN" in err


#---- step --------------------------------------------------------------------

STEP_CODES = post.SEQUENCES["step"]
STEP_LAUNCH = [7.5e-9 + 5e-9 * k for k in range(len(STEP_CODES))]     # benches/step.spice


def step_record(slow_slot=None, overshoot=0.06, delay=0.8e-9, tau_amp=0.3e-9, tau_phase=0.1e-9,
                early=0.0, t_end=87.6e-9, seed=5):
    """Carrier at F0 whose phase follows the step sequence (5.625 deg a code, plus 40 deg) and
    whose amplitude overshoots by the factor (1 + overshoot) at each code, both decaying
    exponentially from delay after each launch edge (less early). The slot slow_slot decays
    with 1.5 ns in amplitude; a negative overshoot steps down instead."""
    t = jittered_time(t_end, seed=seed)
    ph = np.full(t.size, np.radians(40.0))
    amp = np.full(t.size, 0.1)
    for k in range(1, len(STEP_CODES)):
        start = STEP_LAUNCH[k] + delay - early
        sel = t >= start
        x = t[sel] - start
        old = np.radians(40.0 + STEP_CODES[k - 1] * 5.625)
        new = np.radians(40.0 + STEP_CODES[k] * 5.625)
        diff = np.angle(np.exp(1j * (old - new)))
        ph[sel] = new + diff * np.exp(-x / tau_phase)
        tau = 1.5e-9 if k == slow_slot else tau_amp
        amp[sel] = 0.1 * (1 + overshoot * np.exp(-x / tau))
    vd = amp * np.cos(2 * np.pi * F0 * t + ph)
    return {"time": t, "vd": vd, "ivdd": np.full(t.size, 0.038), "ivddl": np.full(t.size, 1e-3)}


def settle_ns(delay, tau, excess):
    """Time from the edge to where an exponential of initial size excess (over the band it must
    fall into) reaches the band, plus half the one-period window that the post script's
    envelope averages over."""
    return (delay + tau * math.log(excess) + 0.5 / F0) * 1e9


def amp_settle_ns(delay, tau, overshoot):
    """The same for the amplitude 1 + overshoot exp(-x / tau), whose final value (the window
    at the slot's end) still holds a little of the decay."""
    final = 1 + overshoot * math.exp(-(5e-9 - delay - 0.5 / F0) / tau)
    edge = final * 10 ** (math.copysign(0.1, overshoot) / 20) - 1
    return settle_ns(delay, tau, overshoot / edge)


@pytest.mark.parametrize("slow_slot", [1, 15])
@pytest.mark.parametrize("overshoot", [0.06, -0.06])
def test_step_settling_known_answer(tmp_path, monkeypatch, capsys, slow_slot, overshoot):
    write(tmp_path, "step.data", step_record(slow_slot=slow_slot, overshoot=overshoot))
    rc, fig, out, _ = run(monkeypatch, capsys, tmp_path, "step")
    assert rc == 0
    want_amp = amp_settle_ns(0.8e-9, 1.5e-9, overshoot)
    assert fig["settle_amp_ns"] == pytest.approx(want_amp, abs=0.03)
    # the largest phase step of the sequence (202.5 deg, wrapped to 157.5) sets the phase figure
    assert fig["settle_phase_ns"] == pytest.approx(settle_ns(0.8e-9, 0.1e-9, 157.5), abs=0.03)
    assert fig["step_err_deg"] < 0.05
    assert fig["power_mw"] == pytest.approx(0.038 * 2500 + 1.2, abs=1e-3)
    # the per-slot comment names the slow slot's code with its amplitude settling
    line = next(ln for ln in out.splitlines() if ln.startswith("# slot settling"))
    per = dict(x.split(":") for x in line.split("(dB): ", 1)[1].split())
    assert float(per[str(STEP_CODES[slow_slot])].split("/")[0]) == pytest.approx(want_amp, abs=0.03)


def test_step_refuses_codes_launched_early(tmp_path, monkeypatch, capsys):
    # codes that reach the output a clock early hold their final phase at their own edge
    write(tmp_path, "step.data", step_record(early=5e-9, delay=0.8e-9))
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "step")
    assert rc == 1 and not fig
    assert "came before the edge" in err


def test_step_refuses_short_missing_and_garbled_records(tmp_path, monkeypatch, capsys):
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "step")
    assert rc == 1 and not fig and "no such file" in err
    write(tmp_path, "step.data", step_record(t_end=85e-9))
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "step")
    assert rc == 1 and not fig and "before the last slot's end" in err
    rec = step_record()
    rec["vd"][23456] = np.nan
    write(tmp_path, "step.data", rec)
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "step")
    assert rc == 1 and not fig and "NaN" in err
    rec = step_record()
    write(tmp_path, "step.data", {"time": rec["time"], "vd": rec["vd"], "ivdd": rec["ivdd"]})
    rc, fig, _, err = run(monkeypatch, capsys, tmp_path, "step")
    assert rc == 1 and not fig and "no column 'ivddl'" in err

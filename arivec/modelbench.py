###############################################################################
# modelbench.py  Verilog-A model fitted and set against the transistors
###############################################################################

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from arivec import acbench, measure, table, trimproc
from arivec.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "arivec.va"
OSDI = ROOT / "build" / "model" / "arivec.osdi"

F_TRIM = acbench.F_TRIM
F_BAND = acbench.F_BAND
OMEGA = 2.0 * math.pi * F_TRIM
N_STATES = measure.N_STATES
W_FULL = 31
WORD0 = trimproc.WORD0

LOAD_R = 100.0                 # benches/parts/load100.spice
LOAD_C = 30e-15
TAIL_V = 0.55                  # tail node of a conducting VGA
LINE_R = 1500.0                # base drivers' vhi switch a unit of bit weight, about
DIAG_WORDS = (22, 22)          # state 8, the most current into the summing nodes
SWEEP_V = (-0.4, 0.4, 0.02)    # differential base voltage of the DC transfer

PPF_NODES = ("cm", "s1_0", "s1_1", "s1_2", "s1_3", "ip", "in", "qp", "qn")
PPF_OUT = ("ip", "in", "qp", "qn")

# circuits/ppf.spice branch by branch, and the resistor bodies at each node
PPF_BRANCHES = (
    ("r1_0",   "r", "inp",  "s1_0"), ("r1_1",   "r", "cm",   "s1_1"),
    ("r1_2",   "r", "inn",  "s1_2"), ("r1_3",   "r", "cm",   "s1_3"),
    ("c1_0",   "c", "cm",   "s1_0"), ("c1_1",   "c", "inn",  "s1_1"),
    ("c1_2",   "c", "cm",   "s1_2"), ("c1_3",   "c", "inp",  "s1_3"),
    ("r2_0",   "r", "s1_0", "ip"),   ("r2_1",   "r", "s1_1", "qn"),
    ("r2_2",   "r", "s1_2", "in"),   ("r2_3",   "r", "s1_3", "qp"),
    ("c2_0",   "c", "s1_1", "ip"),   ("c2_1",   "c", "s1_2", "qn"),
    ("c2_2",   "c", "s1_3", "in"),   ("c2_3",   "c", "s1_0", "qp"),
    ("rcm_p",  "r", "inp",  "cm"),   ("rcm_n",  "r", "inn",  "cm"),
    ("cw_ip",  "c", "ip",   "0"),    ("cw_in",  "c", "in",   "0"),
    ("cw_qp",  "c", "qp",   "0"),    ("cw_qn",  "c", "qn",   "0"),
    ("cp_inp", "c", "inp",  "0"),    ("cp_inn", "c", "inn",  "0"),
    ("cp_cm",  "c", "cm",   "0"),    ("cp_s0",  "c", "s1_0", "0"),
    ("cp_s1",  "c", "s1_1", "0"),    ("cp_s2",  "c", "s1_2", "0"),
    ("cp_s3",  "c", "s1_3", "0"),
)

BASE_LINES = tuple(f"{kind}_{path}{b}" for path in "iq" for kind in ("bon", "boff")
                   for b in range(4, -1, -1))

STATES_HEADER = ("code wi wq sel_i sel_q err_model_deg err_transistors_deg amp_model_db "
                 "amp_transistors_db")


class BenchError(RuntimeError):
    """A simulation that failed or left no usable output."""


#---- fits --------------------------------------------------------------------

def word_bits(w):
    """The five bits of a word, bit 0 first."""
    return np.array([(int(w) >> b) & 1 for b in range(5)], dtype=float)


def fit_trim(t_q, t_i):
    """Trim-cell units at the 32 trim words as a pedestal and one weight a DAC bit, the I side
    on the complement word. Returns (parameters, worst residual in units)."""
    t_q = np.asarray(t_q, dtype=float)
    t_i = np.asarray(t_i, dtype=float)
    if t_q.shape != (32,) or t_i.shape != (32,):
        raise MeasurementError(f"trim units: 32 words a side, got {t_q.shape} and {t_i.shape}")
    if not (np.all(np.isfinite(t_q)) and np.all(np.isfinite(t_i))):
        raise MeasurementError("trim units: NaN or inf")
    if np.any(t_q <= 0) or np.any(t_i <= 0):
        raise MeasurementError("trim units: a trim cell carries no current")
    bits = np.array([word_bits(w) for w in range(32)])
    out, worst = {}, 0.0
    for side, t, b in (("tq", t_q, bits), ("ti", t_i, 1.0 - bits)):
        a = np.column_stack([np.ones(32), b])
        coef, *_ = np.linalg.lstsq(a, t, rcond=None)
        worst = max(worst, float(np.max(np.abs(a @ coef - t))))
        out[f"{side}_ped"] = float(coef[0])
        out.update({f"{side}_b{k}": float(coef[k + 1]) for k in range(5)})
    return out, worst


def fit_bits(g_words, omega=OMEGA):
    """Bit transconductances and poles from the 32 words of one path at one frequency:
    g(w) = leak + the sum of y_k over the set bits, and y_k = g_k / (1 + j omega tau_k).
    Returns (parameters, leak, worst residual over word 31)."""
    g = np.asarray(g_words)
    if g.shape != (32,) or not np.all(np.isfinite(g)):
        raise MeasurementError(f"words: 32 finite values needed, got shape {g.shape}")
    if abs(g[W_FULL]) == 0:
        raise MeasurementError("words: word 31 has no gain")
    a = np.column_stack([np.ones(32), np.array([word_bits(w) for w in range(32)])])
    y, *_ = np.linalg.lstsq(a.astype(complex), g.astype(complex), rcond=None)
    resid = float(np.max(np.abs(a @ y - g)) / abs(g[W_FULL]))
    out = {}
    for k in range(5):
        phase = float(np.angle(y[k + 1]))
        if abs(y[k + 1]) == 0 or phase > 0:
            raise MeasurementError(f"bit {k} is dead or leads its input "
                                   f"({math.degrees(phase):+.2f} deg): no pole holds it")
        tau = math.tan(-phase) / omega
        out[f"g{k}"] = float(abs(y[k + 1]) * math.hypot(1.0, omega * tau))
        out[f"tau{k}"] = tau
    return out, complex(y[0]), resid


def fit_tanh(v, i):
    """i = i_max tanh(v / vlim) over a DC transfer sweep. Returns (i_max, vlim, worst residual
    over the largest current)."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape or v.size < 5:
        raise MeasurementError(f"DC transfer: matching 1-D records needed, got {v.shape} and "
                               f"{i.shape}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasurementError("DC transfer: NaN or inf")
    small = np.abs(v) <= np.max(np.abs(v)) / 8
    slope = np.polyfit(v[small], i[small], 1)[0] if np.count_nonzero(small) > 1 else 0.0
    scale = float(np.max(np.abs(i)))
    if slope <= 0 or scale == 0:
        raise MeasurementError("DC transfer: the output current does not rise with the input")
    r = least_squares(lambda p: (p[0] * np.tanh(v / p[1]) - i) / scale, [scale, scale / slope],
                      bounds=([0.0, 1e-4], [10.0 * scale, 10.0]))
    return float(r.x[0]), float(r.x[1]), float(np.max(np.abs(r.fun)))


def load_z(f, rl, ll, csum):
    """One summing node: rl in series with ll, across csum."""
    w = 2.0 * np.pi * np.asarray(f)
    return 1.0 / (1j * w * csum + 1.0 / (rl + 1j * w * ll))


def follower_z(f, rout, lout, cout):
    """One follower's output: rout in series with lout, across cout."""
    w = 2.0 * np.pi * np.asarray(f)
    return 1.0 / (1j * w * cout + 1.0 / (rout + 1j * w * lout))


def follower_h(f, aef, tau_ef, rout, lout, cout):
    """One follower from its base to the next stage's half (50 ohm and LOAD_C)."""
    w = 2.0 * np.pi * np.asarray(f)
    zl = 1.0 / (2.0 / LOAD_R + 1j * w * (LOAD_C + cout))
    return aef / (1.0 + 1j * w * tau_ef) * zl / (zl + rout + 1j * w * lout)


def fit_load(f, z):
    """rl, ll and csum from one summing node's impedance over the band. Returns (parameters,
    worst residual over |z|)."""
    f, z = _band_record("summing node", f, z)
    p, resid = _fit_complex(lambda p: load_z(f, p[0], p[1] * 1e-12, p[2] * 1e-15), z,
                            [30.0, 283.0, 100.0], ([1.0, 0.0, 0.0], [1e3, 1e4, 1e4]))
    return {"rl": p[0], "ll": p[1] * 1e-12, "csum": p[2] * 1e-15}, resid


def fit_follower(f, h, z_out):
    """The follower from its transfer and its output impedance (one side, the next stage
    taken off): rout, lout and cout from z_out, then aef and tau_ef from h. Returns
    (parameters, worst residual of either over its magnitude)."""
    f, h = _band_record("follower", f, h)
    f, z_out = _band_record("follower output", f, z_out)
    (rout, lout, cout), resid_z = _fit_complex(
        lambda p: follower_z(f, p[0], p[1] * 1e-12, p[2] * 1e-15), z_out,
        [6.0, 10.0, 20.0], ([0.0, 0.0, 0.0], [1e3, 1e4, 1e4]))
    lout, cout = lout * 1e-12, cout * 1e-15
    (aef, tau_ef), resid_h = _fit_complex(
        lambda p: follower_h(f, p[0], p[1] * 1e-12, rout, lout, cout), h,
        [1.0, 1.0], ([0.1, 0.0], [2.0, 1e3]))
    return ({"aef": aef, "tau_ef": tau_ef * 1e-12, "rout": rout, "lout": lout, "cout": cout},
            max(resid_z, resid_h))


def _fit_complex(model, data, start, bounds):
    scale = np.abs(data)
    r = least_squares(lambda p: np.concatenate([((model(p) - data) / scale).real,
                                                ((model(p) - data) / scale).imag]),
                      start, bounds=bounds)
    return [float(x) for x in r.x], float(np.max(np.abs(model(r.x) - data) / scale))


def _band_record(name, f, x):
    f = np.asarray(f, dtype=float)
    x = np.asarray(x)
    if f.ndim != 1 or x.shape != f.shape or f.size < 4:
        raise MeasurementError(f"{name}: matching 1-D records over the band needed, got "
                               f"{f.shape} and {x.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(x))) or np.any(np.abs(x) == 0):
        raise MeasurementError(f"{name}: NaN, inf or zero in the record")
    return f, x


def ppf_solve(f, params, v_in, rin, cin):
    """Node voltages of the PPF model for the input voltages v_in = (V(inp), V(inn)), with
    rin || cin from each output to AC ground: {node: complex array over f}."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    idx = {n: k for k, n in enumerate(PPF_NODES)}
    known = {"inp": v_in[0], "inn": v_in[1], "0": 0.0}
    out = {n: np.zeros(f.size, complex) for n in PPF_NODES}
    for m, fm in enumerate(f):
        w = 2.0 * np.pi * fm
        branches = [(1.0 / params[p] if kind == "r" else 1j * w * params[p], a, b)
                    for p, kind, a, b in PPF_BRANCHES]
        branches += [(1.0 / rin + 1j * w * cin, n, "0") for n in PPF_OUT]
        y = np.zeros((len(PPF_NODES), len(PPF_NODES)), complex)
        rhs = np.zeros(len(PPF_NODES), complex)
        for adm, a, b in branches:
            for x, other in ((a, b), (b, a)):
                if x not in idx:
                    continue
                y[idx[x], idx[x]] += adm
                if other in idx:
                    y[idx[x], idx[other]] -= adm
                else:
                    rhs[idx[x]] += adm * known[other]
        v = np.linalg.solve(y, rhs)
        for n, k in idx.items():
            out[n][m] = v[k]
    return out


def fit_ppf(f, runs, rin, cin):
    """Every PPF branch from its node voltages and input currents, by least squares on
    Kirchhoff's current law, which is linear in the conductances and capacitances.

    runs: a dict an excitation, of complex records over f for inp, inn, each node of PPF_NODES
    and the currents i_inp, i_inn into the inputs. Returns (parameters, worst current residual
    over the largest input current)."""
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 2 or not runs:
        raise MeasurementError("PPF: a frequency grid and at least one excitation needed")
    w = 2.0 * np.pi * f
    rows, rhs, scale = [], [], 0.0
    for run in runs:
        for key in ("inp", "inn", "i_inp", "i_inn") + PPF_NODES:
            if key not in run or np.shape(run[key]) != f.shape or not np.all(np.isfinite(run[key])):
                raise MeasurementError(f"PPF: '{key}' missing or not finite over the grid")
        v = dict(run, **{"0": np.zeros(f.size)})
        scale = max(scale, float(np.max(np.abs(run["i_inp"]))), float(np.max(np.abs(run["i_inn"]))))
        for node in PPF_NODES + ("inp", "inn"):
            row = np.zeros((f.size, len(PPF_BRANCHES)), complex)
            for k, (_, kind, a, b) in enumerate(PPF_BRANCHES):
                if node in (a, b):
                    dv = v[node] - v[b if node == a else a]
                    row[:, k] = dv if kind == "r" else 1j * w * dv
            known = np.zeros(f.size, complex)
            if node in PPF_OUT:
                known -= (1.0 / rin + 1j * w * cin) * v[node]
            if node in ("inp", "inn"):
                known += run["i_" + node]
            rows.append(row)
            rhs.append(known)
    a = np.concatenate(rows)
    b = np.concatenate(rhs)
    a = np.concatenate([a.real, a.imag])
    b = np.concatenate([b.real, b.imag])
    norm = np.linalg.norm(a, axis=0)
    if np.any(norm == 0) or scale == 0:
        raise MeasurementError("PPF: a branch carries no voltage, or no input current flows")
    x, *_ = np.linalg.lstsq(a / norm, b, rcond=None)
    x = x / norm
    params = {}
    for (p, kind, _, _), val in zip(PPF_BRANCHES, x):
        if val <= 0:
            raise MeasurementError(f"PPF: branch {p} fits to {val:.4g}, not a positive value")
        params[p] = float(1.0 / val if kind == "r" else val)
    return params, float(np.max(np.abs(a @ x - b)) / scale)


#---- comparison --------------------------------------------------------------

def compare(s21_model, s21_transistors):
    """Both sides' 64 states at one frequency: model_err_deg, the difference of their RMS phase
    errors, and the worst differences state by state of the phase error and of the amplitude
    about its mean."""
    m = measure.phase_errors(s21_model)
    t = measure.phase_errors(s21_transistors)
    d_phase = measure.wrap_deg(m.e_deg - t.e_deg)
    d_amp = (m.a_db - m.a_db.mean()) - (t.a_db - t.a_db.mean())
    kp, ka = int(np.argmax(np.abs(d_phase))), int(np.argmax(np.abs(d_amp)))
    return {"model": m, "transistors": t,
            "model_err_deg": abs(m.rms_phase_deg - t.rms_phase_deg),
            "phase_diff_max_deg": float(abs(d_phase[kp])), "phase_diff_state": kp,
            "amp_diff_max_db": float(abs(d_amp[ka])), "amp_diff_state": ka}


def states_rows(cmp):
    rows = []
    for k in range(N_STATES):
        wi, wq, sel_i, sel_q = table.words(k)
        rows.append((k, wi, wq, sel_i, sel_q, cmp["model"].e_deg[k], cmp["transistors"].e_deg[k],
                     cmp["model"].a_db[k], cmp["transistors"].a_db[k]))
    return rows


def read_states(path):
    """The bench's model_states.txt: the codes 0..63 in order, nine numbers a row."""
    p = Path(path)
    if not p.is_file():
        raise MeasurementError(f"{p}: no such file (run the model bench first)")
    rows = []
    for ln, line in enumerate(p.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            vals = [float(x) for x in line.split()]
        except ValueError:
            raise MeasurementError(f"{p}:{ln}: not a row of numbers: {line.strip()!r}") from None
        if len(vals) != 9 or not all(math.isfinite(x) for x in vals):
            raise MeasurementError(f"{p}:{ln}: nine finite numbers expected")
        rows.append(vals)
    if [r[0] for r in rows] != list(range(N_STATES)):
        raise MeasurementError(f"{p}: the codes 0..63 in order expected")
    return rows


#---- ngspice -----------------------------------------------------------------

def header_params(path):
    """The supplies that a sign-off header sets (.param vdd, vdd_logic)."""
    out = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if m:
            try:
                out[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: .param {m.group(1)} is not a number") from None
    missing = [n for n in ("vdd", "vdd_logic") if n not in out]
    if missing:
        raise MeasurementError(f"{path}: no .param {', '.join(missing)}")
    return out


def read_echo(text, names):
    """Values echoed as 'name = number', each exactly once."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not m or m.group(1) not in names:
            continue
        if m.group(1) in out:
            raise MeasurementError(f"'{m.group(1)}' is echoed twice")
        try:
            val = float(m.group(2))
        except ValueError:
            raise MeasurementError(f"'{m.group(1)}' is not a number: {m.group(2)!r}") from None
        if not math.isfinite(val):
            raise MeasurementError(f"'{m.group(1)}' is not finite")
        out[m.group(1)] = val
    missing = [n for n in names if n not in out]
    if missing:
        raise MeasurementError(f"no value echoed for {', '.join(missing)}")
    return out


def run_deck(folder, name, text, outputs=()):
    """Write and run one deck. The decks append to their outputs, so those are removed first."""
    for out in outputs:
        (folder / out).unlink(missing_ok=True)
    return acbench.run_deck(folder, name, text)


def _deck_head(title):
    return [f"* arivec model: {title} (generated by arivec/modelbench.py)",
            f".include {acbench._env_path('SIGNOFF_HEADER')}",
            f".include {acbench._env_path('SIGNOFF_NETLIST')}"]


def _band_ac():
    return f"ac lin {F_BAND[2]} {F_BAND[0]:g} {F_BAND[1]:g}"


def _spot_ac():
    return f"ac lin 1 {F_TRIM:g} {F_TRIM:g}"


def _one_point(name, f):
    if f.size != 1 or abs(f[0] - F_TRIM) > 1e6:
        raise MeasurementError(f"{name}: one point at 10 GHz expected, got {f}")


#---- block benches -----------------------------------------------------------

def bias_bench(folder):
    """The bias tree swept over the 32 trim words, with two steering-node replicas on each trim
    line (as many sides as conduct in the core). A replica holds the word's 31 units at vhi and
    a trim cell of 12 at btrim over half a tail, so T = 31 I_trim / I_word. Returns (T_Q, T_I,
    the levels at the 0 dB word)."""
    lines = _deck_head("trim cells and bias tree") + [
        "XBIAS iref vdd 0 vcm tail_i tail_q ibias_ef vcas vhi vlo th4 th3 th2 th1 th0 "
        "thb4 thb3 thb2 thb1 thb0 btrim_i btrim_q bias",
        "VDD vdd 0 {vdd}",
        "IREF iref 0 100u",
        "RREF iref 0 1meg",
        f"VTI tail_i 0 {TAIL_V}",
        f"VTQ tail_q 0 {TAIL_V}",
        ".subckt steer_replica s vhi bt cw ct",
        "XW1 cw vhi s 0 npn13G2 Nx=8 selft=0",
        "XW2 cw vhi s 0 npn13G2 Nx=8 selft=0",
        "XW3 cw vhi s 0 npn13G2 Nx=8 selft=0",
        "XW4 cw vhi s 0 npn13G2 Nx=4 selft=0",
        "XW5 cw vhi s 0 npn13G2 Nx=2 selft=0",
        "XW6 cw vhi s 0 npn13G2 Nx=1 selft=0",
        "XT1 ct bt s 0 npn13G2 Nx=3 selft=0",
        "XT2 ct bt s 0 npn13G2 Nx=3 selft=0",
        "XT3 ct bt s 0 npn13G2 Nx=3 selft=0",
        "XT4 ct bt s 0 npn13G2 Nx=3 selft=0",
        ".ends steer_replica",
    ]
    for side, line, tail in (("q", "btrim_q", "VTQ"), ("i", "btrim_i", "VTI")):
        for k in (1, 2):
            lines += [f"XR{side}{k} s{side}{k} vhi {line} cw{side}{k} ct{side}{k} steer_replica",
                      f"VCW{side}{k} vdd cw{side}{k} 0",
                      f"VCT{side}{k} vdd ct{side}{k} 0",
                      f"F{side}{k} s{side}{k} 0 {tail} -0.5"]
    lines.append("VW word 0 0")
    for k in range(5):
        bit = f"(floor(v(word)/{2 ** k}+0.01) - 2*floor(v(word)/{2 ** (k + 1)}+0.01))"
        lines += [f"BH{k} th{k} 0 V = {{vdd}} * {bit}",
                  f"BL{k} thb{k} 0 V = {{vdd}} * (1 - {bit})"]
    levels = ["v(vhi)", "v(vlo)", "v(btrim_i)", "v(btrim_q)", "v(vcm)", "v(ibias_ef)", "v(vcas)",
              "itail_i", "itail_q"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option noinit",
              "dc VW 0 31 1",
              "let iwq = vcwq1#branch", "let itq = vctq1#branch",
              "let iwi = vcwi1#branch", "let iti = vcti1#branch",
              "let itail_i = -vti#branch", "let itail_q = -vtq#branch",
              "wrdata bias.data iwq itq iwi iti " + " ".join(levels),
              "quit", ".endc", ".end"]
    run_deck(folder, "bias", "\n".join(lines) + "\n", ["bias.data"])
    d = measure.read_wrdata(folder / "bias.data", ["iwq", "itq", "iwi", "iti"] + levels)
    return bias_figures(d, levels)


def bias_figures(d, levels):
    words = np.asarray(d[next(iter(d))])
    if words.shape != (32,) or not np.allclose(words, np.arange(32)):
        raise MeasurementError(f"bias sweep: the trim words 0..31 expected, got {words}")
    for key in ("iwq", "iwi"):
        if np.any(np.asarray(d[key]) <= 0):
            raise MeasurementError(f"bias sweep: {key}, the word's current, is not positive")
    t_q = W_FULL * np.asarray(d["itq"]) / np.asarray(d["iwq"])
    t_i = W_FULL * np.asarray(d["iti"]) / np.asarray(d["iwi"])
    at_word0 = {k: float(np.asarray(d[k])[WORD0]) for k in levels}
    for k in ("itail_i", "itail_q"):
        if at_word0[k] <= 0:
            raise MeasurementError(f"bias sweep: {k} is not a sink current")
    return t_q, t_i, at_word0


def combiner_bench(folder, levels, i_quiescent):
    """The combiner and the next stage, fed the core's quiescent current: a differential AC
    current into the summing nodes, then one across the outputs. Returns (f, summing node z,
    follower h, follower output z, DC levels)."""
    lines = _deck_head("combiner") + [
        f".include {ROOT / 'benches/parts/load100.spice'}",
        "XCOMB outp outn rfop rfon vdd 0 ibias_ef vcas combiner",
        "XLD rfop rfon load100",
        "IOUT rfon rfop DC 0 AC 0",
        "VDD vdd 0 {vdd}",
        f"VIB ibias_ef 0 {levels['v(ibias_ef)']:.6g}",
        f"VCS vcas 0 {levels['v(vcas)']:.6g}",
        f"IQP outp 0 DC {i_quiescent:.6g} AC 0.5",
        f"IQN outn 0 DC {i_quiescent:.6g} AC 0.5 180",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "op",
        "let vsum_dc = v(outp)",
        "let vout_dc = v(rfop)",
        'echo "vsum_dc = $&vsum_dc"',
        'echo "vout_dc = $&vout_dc"',
        _band_ac(),
        "let vsum = v(outp) - v(outn)",
        "let vout = v(rfop) - v(rfon)",
        "wrdata combiner.data vsum vout",
        "alter IQP acmag = 0", "alter IQN acmag = 0", "alter IOUT acmag = 1",
        _band_ac(),
        "let vport = v(rfop) - v(rfon)",
        "wrdata output.data vport",
        "quit", ".endc", ".end"]
    log = run_deck(folder, "combiner", "\n".join(lines) + "\n", ["combiner.data", "output.data"])
    dc = read_echo(log, ["vsum_dc", "vout_dc"])
    d = measure.read_wrdata(folder / "combiner.data", ["vsum", "vout"])
    dp = measure.read_wrdata(folder / "output.data", ["vport"])
    f = d["frequency"]
    if dp["frequency"].shape != f.shape or not np.allclose(dp["frequency"], f):
        raise MeasurementError("combiner: the two runs are not on one frequency grid")

    # a sink of 0.5 A a side draws V(outp) = -0.5 z
    z = -d["vsum"]
    h = d["vout"] / d["vsum"]

    # 1 A across the outputs: 0.5 A into each side, less the next stage's half
    y_side = 2.0 / dp["vport"] - 2.0 / LOAD_R - 2j * np.pi * f * LOAD_C
    return f, z, h, 1.0 / y_side, dc


def line_level(line, words, vhi, vlo):
    """A base line's level for the words (I, Q): out lines follow their bit, dump lines its
    complement."""
    m = re.fullmatch(r"(bon|boff)_([iq])([0-4])", line)
    if not m:
        raise ValueError(f"not a base line: {line}")
    kind, path, bit = m.groups()
    on = (words[0 if path == "i" else 1] >> int(bit)) & 1
    if kind == "boff":
        on = 1 - on
    return vhi if on else vlo


def core_bench(folder, levels, vsum_dc, vsum_diag):
    """The extracted core with its tails, rails and trim lines from the bias bench, bases at vcm
    with a differential drive and summing nodes held at their DC level: the I+ path's 32 words
    at 10 GHz (output current a volt across the bases), the output admittance at state 0 and
    at state 8 (summing nodes at vsum_diag), and the DC transfer at state 0.

    The tails sink their current down to about 0.1 V, and each base line has a resistance of
    LINE_R over its bit weight, as a driver has: with ideal sources there, the operating point
    needed source stepping or a transient at slow_cold, and the drops stay equal on every line,
    so the shares do not move. Each state goes straight to gmin stepping, as in the AC benches:
    the direct solve, tried first, left word 31 without an operating point at slow_hot."""
    vhi, vlo = levels["v(vhi)"], levels["v(vlo)"]
    lines = _deck_head("VGA core") + [
        "XCORE ip in qp qn outp outn vdd 0 tail_i tail_q sel_i sel_ib sel_q sel_qb "
        + " ".join(BASE_LINES) + " btrim_i btrim_q vga_core",
        "VDD vdd 0 {vdd}",
        f"BTI tail_i 0 I = {levels['itail_i']:.6g} * tanh(v(tail_i) / 0.05)",
        f"BTQ tail_q 0 I = {levels['itail_q']:.6g} * tanh(v(tail_q) / 0.05)",
        "VSI sel_i 0 0",
        "VSIB sel_ib 0 {vdd}",
        "VSQ sel_q 0 0",
        "VSQB sel_qb 0 {vdd}",
        f"VTRI btrim_i 0 {levels['v(btrim_i)']:.6g}",
        f"VTRQ btrim_q 0 {levels['v(btrim_q)']:.6g}",
        f"VBB bb 0 {levels['v(vcm)']:.6g}",
        "VID id 0 DC 0 AC 1",
        "EIP ip bb id 0 0.5",
        "EIN in bb id 0 -0.5",
        "VQP qp bb 0",
        "VQN qn bb 0",
        f"VOP outp 0 DC {vsum_dc:.6g}",
        f"VON outn 0 DC {vsum_dc:.6g}",
    ]
    for line in BASE_LINES:
        lines += [f"V_{line} {line}_d 0 {line_level(line, (0, 0), vhi, vlo):.6g}",
                  f"R_{line} {line}_d {line} {LINE_R / 2 ** int(line[-1]):g}"]

    def words(w):
        return [f"alter V_{line} dc = {line_level(line, w, vhi, vlo):.6g}" for line in BASE_LINES]

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite",
              "option noinit noopiter gminfactor=5"]
    for w in range(32):
        lines += words((w, 0)) + [_spot_ac(),
                                  "let gw = (von#branch - vop#branch) / 2",
                                  "let yin = ein#branch - eip#branch",
                                  "wrdata words.data gw yin", "destroy all"]
    lines += ["alter VID acmag = 0", "alter VOP acmag = 0.5", "alter VON acmag = 0.5",
              "alter VON acphase = 180", _spot_ac(),
              "let yout = von#branch - vop#branch", "wrdata yout.data yout", "destroy all"]
    lines += words(DIAG_WORDS) + [f"alter VOP dc = {vsum_diag:.6g}",
                                  f"alter VON dc = {vsum_diag:.6g}", _spot_ac(),
                                  "let yout = von#branch - vop#branch",
                                  "wrdata yout.data yout", "destroy all"]
    lines += words((W_FULL, 0)) + [f"alter VOP dc = {vsum_dc:.6g}",
                                   f"alter VON dc = {vsum_dc:.6g}",
                                   f"dc VID {SWEEP_V[0]:g} {SWEEP_V[1]:g} {SWEEP_V[2]:g}",
                                   "let idiff = (von#branch - vop#branch) / 2",
                                   "wrdata transfer.data idiff",
                                   "quit", ".endc", ".end"]
    run_deck(folder, "core", "\n".join(lines) + "\n", ["words.data", "yout.data", "transfer.data"])
    dw = measure.read_wrdata(folder / "words.data", ["gw", "yin"], states=32)
    dy = measure.read_wrdata(folder / "yout.data", ["yout"], states=2)
    dt = measure.read_wrdata(folder / "transfer.data", ["idiff"])
    _one_point("words", dw["frequency"])
    _one_point("output admittance", dy["frequency"])
    return dw["gw"][:, 0], dw["yin"][:, 0], dy["yout"][:, 0], dt[next(iter(dt))], dt["idiff"]


def ppf_bench(folder, levels, rin, cin):
    """The PPF with the VGA inputs' rin || cin on its outputs, driven from each input in turn
    over the band. Returns (f, one record dict an excitation)."""
    vcm = f"{levels['v(vcm)']:.6g}"
    inner = [n for n in PPF_NODES if n not in PPF_OUT]
    lines = _deck_head("PPF") + [
        "XPPF inp inn ip in qp qn 0 ppf",
        f"VBB bb 0 {vcm}",
        f"VP inp 0 DC {vcm} AC 1",
        f"VN inn 0 DC {vcm} AC 0",
    ]
    for n in PPF_OUT:
        lines += [f"RL_{n} {n} bb {rin:.6g}", f"CL_{n} {n} bb {cin:.6g}"]
    save = ("wrdata ppf.data v(inp) v(inn) " + " ".join(f"v(xppf.{n})" for n in inner)
            + " v(ip) v(in) v(qp) v(qn) iinp iinn")
    record = [_band_ac(), "let iinp = -vp#branch", "let iinn = -vn#branch", save, "destroy all"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite"] + record \
        + ["alter VP acmag = 0", "alter VN acmag = 1"] + record + ["quit", ".endc", ".end"]
    run_deck(folder, "ppf", "\n".join(lines) + "\n", ["ppf.data"])
    names = (["v(inp)", "v(inn)"] + [f"v(xppf.{n})" for n in inner]
             + [f"v({n})" for n in PPF_OUT] + ["iinp", "iinn"])
    d = measure.read_wrdata(folder / "ppf.data", names, states=2)
    runs = []
    for k in range(2):
        run = {"inp": d["v(inp)"][k], "inn": d["v(inn)"][k], "i_inp": d["iinp"][k],
               "i_inn": d["iinn"][k]}
        run.update({n: d[f"v(xppf.{n})" if n in inner else f"v({n})"][k] for n in PPF_NODES})
        runs.append(run)
    return d["frequency"], runs


#---- the model ---------------------------------------------------------------

def fit_model(folder, supplies):
    """Every block bench at the sign-off corner, and the model's parameters from them.
    Returns (parameters, notes)."""
    notes = []
    t_q, t_i, levels = bias_bench(folder)
    trim, trim_resid = fit_trim(t_q, t_i)
    t_ref = float(t_i[WORD0])
    notes.append(f"trim cells: T_Q {t_q[0]:.3f} to {t_q[-1]:.3f} and T_I {t_i[0]:.3f} to "
                 f"{t_i[-1]:.3f} units over the words 0..31, DAC fit within "
                 f"{trim_resid:.4f} units")

    # summing nodes' DC current at states 0 and 8
    unit = 0.5 * levels["itail_i"] / (W_FULL + t_ref)
    share_q = (W_FULL + t_ref) / (W_FULL + float(t_q[WORD0]))
    units_0 = float(W_FULL)
    units_diag = DIAG_WORDS[0] + DIAG_WORDS[1] * share_q

    f, z, h, z_out, dc = combiner_bench(folder, levels, unit * units_0)
    load, load_resid = fit_load(f, z)
    follower, follower_resid = fit_follower(f, h, z_out)
    vsum_dc = dc["vsum_dc"]
    r_dc = (supplies["vdd"] - vsum_dc) / (unit * units_0)
    vsum_diag = vsum_dc - r_dc * unit * (units_diag - units_0)
    notes.append(f"combiner: rl {load['rl']:.2f} ohm, ll {1e12 * load['ll']:.1f} pH, csum "
                 f"{1e15 * load['csum']:.1f} fF (within {100 * load_resid:.2f} %); follower "
                 f"{follower['aef']:.3f} with {1e12 * follower['tau_ef']:.2f} ps behind "
                 f"{follower['rout']:.2f} ohm, {1e12 * follower['lout']:.1f} pH and "
                 f"{1e15 * follower['cout']:.1f} fF (within {100 * follower_resid:.2f} %)")

    g_words, y_in, y_out, v_dc, i_dc = core_bench(folder, levels, vsum_dc, vsum_diag)
    bits, leak, bits_resid = fit_bits(g_words)
    i_max, vlim, tanh_resid = fit_tanh(v_dc, i_dc)
    y_node = complex(np.mean(y_in))
    if y_node.real <= 0 or y_node.imag <= 0 or np.any(y_out.imag <= 0):
        raise MeasurementError(f"core: input {y_node:.4g} S or output {y_out} S is not a lossy "
                               "capacitance")
    rin, cin = 1.0 / y_node.real, y_node.imag / OMEGA
    c_out = y_out.imag / OMEGA
    cunit = float((c_out[1] - c_out[0]) / (units_diag - units_0))
    leak_db = 20 * math.log10(max(abs(leak), 1e-30) / abs(g_words[W_FULL]))
    notes.append(f"core: word 31 {1e3 * abs(g_words[W_FULL]):.3f} mS at "
                 f"{math.degrees(np.angle(g_words[W_FULL])):+.2f} deg, leak {leak_db:.1f} dB, bit "
                 f"fit within {100 * bits_resid:.3f} % of word 31; input {rin:.0f} ohm || "
                 f"{1e15 * cin:.1f} fF a node; output {1e15 * c_out[0]:.1f} fF at state 0 and "
                 f"{1e15 * c_out[1]:.1f} fF at state 8; tanh {1e3 * i_max:.2f} mA over "
                 f"{1e3 * vlim:.1f} mV (within {100 * tanh_resid:.2f} %)")

    f_ppf, runs = ppf_bench(folder, levels, rin, cin)
    ppf, ppf_resid = fit_ppf(f_ppf, runs, rin, cin)
    notes.append("PPF: r1 " + "/".join(f"{ppf[f'r1_{k}']:.1f}" for k in range(4))
                 + " ohm, c1 " + "/".join(f"{1e15 * ppf[f'c1_{k}']:.1f}" for k in range(4))
                 + " fF, r2 " + "/".join(f"{ppf[f'r2_{k}']:.1f}" for k in range(4))
                 + " ohm, c2 " + "/".join(f"{1e15 * ppf[f'c2_{k}']:.1f}" for k in range(4))
                 + f" fF; current law within {100 * ppf_resid:.3f} % of the input current")

    params = dict(ppf, **trim, **bits, **load, **follower)
    params.update({"rin": rin, "cin": cin, "vcm_dc": levels["v(vcm)"], "vlim": vlim,
                   "t_ref": t_ref, "gvga": max(float(y_out[0].real), 0.0),
                   "cvga": float(c_out[0]) - cunit * units_0, "cunit": cunit,
                   "vbe": vsum_dc - dc["vout_dc"]})
    return params, notes


def card_text(params):
    return ("* arivec model card (written by arivec/modelbench.py)\n.model arivec_fit arivec\n"
            + "".join(f"+ {k}={params[k]:.8g}\n" for k in sorted(params)))


def model_deck(card, supplies, states, ac_line, out_file, reverse=False):
    """The transistor benches' surroundings around the model: the 50 ohm source, the balun and
    the next stage. reverse: the source off, and 1 A across the outputs in place of the next
    stage."""
    bits = acbench.LOGIC_BITS
    lines = ["* arivec model: states (generated by arivec/modelbench.py)",
             f".param vdd={supplies['vdd']:g}",
             f".param vdd_logic={supplies['vdd_logic']:g}",
             f".include {Path(card).resolve()}",
             f".include {ROOT / 'benches/parts/balun.spice'}",
             f".include {ROOT / 'benches/parts/load100.spice'}",
             f"VS src0 0 DC 0 AC {0 if reverse else 1}",
             "RS src0 src 50",
             "XBAL src rfip rfin vcm balun",
             "NDUT rfip rfin vcm rfop rfon iref vdd vddl 0 " + " ".join(bits) + " arivec_fit",
             "IOUT rfon rfop DC 0 AC 1" if reverse else "XLD rfop rfon load100",
             "VDD vdd 0 {vdd}",
             "VDDL vddl 0 {vdd_logic}",
             "IREF iref 0 100u",
             "RREF iref 0 1meg"]
    first = acbench.state_bits(states[0])
    lines += [f"VB_{b} {b} 0 DC {first[b] * supplies['vdd_logic']:g}" for b in bits]
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "set appendwrite"]
    for state in states:
        v = acbench.state_bits(state)
        lines += [f"alter VB_{b} dc = {v[b] * supplies['vdd_logic']:g}" for b in bits]
        lines += [ac_line, "let vd = v(rfop) - v(rfon)", "let vin = v(src)",
                  "let iin = -vs#branch", f"wrdata {out_file} vd vin iin", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_osdi():
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: `make build` compiles {SOURCE.name}")


def run_model(folder, card, supplies, states, name, band=False):
    """The model at each state: (f, S21, V_in, I_in), each but f of shape (states, points)."""
    check_osdi()
    folder.mkdir(parents=True, exist_ok=True)
    out = f"{name}.data"
    run_deck(folder, name,
             model_deck(card, supplies, states, _band_ac() if band else _spot_ac(), out), [out])
    d = measure.read_wrdata(folder / out, ["vd", "vin", "iin"], states=len(states))
    return (d["frequency"], math.sqrt(2.0) * np.atleast_2d(d["vd"]), np.atleast_2d(d["vin"]),
            np.atleast_2d(d["iin"]))


def trim_model(folder, card, supplies):
    """The production trim procedure on the model."""
    count = [0]

    def meas(codes, word):
        count[0] += 1
        f, s21, _, _ = run_model(folder, card, supplies, [(c, word) for c in codes],
                                 f"trim{count[0]}_{word}")
        _one_point("trim", f)
        return s21[:, 0]

    return trimproc.run_trim(meas)


#---- commands ----------------------------------------------------------------

def _cpu_s():
    """User time of this process and its finished simulations, in seconds."""
    return (resource.getrusage(resource.RUSAGE_SELF).ru_utime
            + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


def cmd_run():
    cpu = [_cpu_s()]
    folder = acbench._folder()
    supplies = header_params(acbench._env_path("SIGNOFF_HEADER"))

    # block benches and the card
    params, notes = fit_model(folder, supplies)
    card = folder / "model_card.spice"
    card.write_text(card_text(params))
    cpu.append(_cpu_s())

    # model: trim, then the 64 states over the band
    model_dir = folder / "model"
    rec = trim_model(model_dir, card, supplies)
    f, s21_band, _, _ = run_model(model_dir, card, supplies,
                                  [(k, rec.word) for k in range(N_STATES)], "states", band=True)
    band = measure.band_errors(f, s21_band.T)
    s21_model = s21_band[:, acbench.trim_point(f)]
    cpu.append(_cpu_s())

    # transistors at the model's word
    res = acbench.run_states([(k, rec.word) for k in range(N_STATES)], folder, "transistors",
                             band=False)
    _one_point("transistors", res[0])
    s21_transistors = math.sqrt(2.0) * res[1][:, 0]
    cpu.append(_cpu_s())

    cmp = compare(s21_model, s21_transistors)
    (folder / "model_states.txt").write_text(
        f"# {STATES_HEADER} (10 GHz, trim word {rec.word})\n"
        + "".join(" ".join(f"{x:.6g}" for x in r) + "\n" for r in states_rows(cmp)))

    m, t = cmp["model"], cmp["transistors"]
    print(f"model_err_deg = {cmp['model_err_deg']:.4f}")
    print(f"model_rms_phase_deg = {m.rms_phase_deg:.4f}")
    print(f"transistor_rms_phase_deg = {t.rms_phase_deg:.4f}")
    print(f"model_rms_amp_db = {m.rms_amp_db:.4f}")
    print(f"transistor_rms_amp_db = {t.rms_amp_db:.4f}")
    print(f"model_s21_mean_db = {m.mean_s21_db:.4f}")
    print(f"transistor_s21_mean_db = {t.mean_s21_db:.4f}")
    print(f"state_phase_diff_max_deg = {cmp['phase_diff_max_deg']:.4f}")
    print(f"state_amp_diff_max_db = {cmp['amp_diff_max_db']:.4f}")
    print(f"model_trim_word = {rec.word}")
    print(f"model_rms_phase_band_deg = {band.worst_phase_deg:.4f}")
    print(f"# corner {os.environ.get('SIGNOFF_CORNER', '?')}: both sides at trim word {rec.word} "
          f"from the trim procedure on the model ({rec.imbalance_before_db:+.3f} dB and "
          f"{rec.quad_before_deg:+.3f} deg at word {WORD0}, {rec.imbalance_after_db:+.3f} dB left)")
    print(f"# worst phase difference at code {cmp['phase_diff_state']}, worst amplitude "
          f"difference at code {cmp['amp_diff_state']}; the model's worst RMS phase error over 8 "
          f"to 11 GHz is at {band.worst_phase_hz / 1e9:.1f} GHz")
    for n in notes:
        print(f"# {n}")
    print(f"# user time: block benches {cpu[1] - cpu[0]:.1f} s, model {cpu[2] - cpu[1]:.1f} s, "
          f"transistors {cpu[3] - cpu[2]:.1f} s")
    return 0


def cmd_table(run_dir):
    path = Path(run_dir) / "model_states.txt"
    rows = read_states(path)
    head = path.read_text().splitlines()[0]
    print(f"model against transistors, {head[head.find('(') + 1:head.rfind(')')]}")
    print(f"{'code':>4} {'wi':>3} {'wq':>3} {'sel_i':>5} {'sel_q':>5}  {'error, deg':^26}  "
          f"{'amplitude, dB':^26}")
    print(f"{'':>23}  {'model':>8} {'trans.':>8} {'diff':>8}  {'model':>8} {'trans.':>8} "
          f"{'diff':>8}")
    for k, wi, wq, si, sq, em, et, am, at in rows:
        print(f"{int(k):>4} {int(wi):>3} {int(wq):>3} {int(si):>5} {int(sq):>5}  {em:>8.3f} "
              f"{et:>8.3f} {float(measure.wrap_deg(em - et)):>8.3f}  {am:>8.3f} {at:>8.3f} "
              f"{am - at:>8.3f}")
    return 0


def cmd_record(run_dir, out_dir):
    import skrf

    run_dir, out_dir = Path(run_dir), Path(out_dir)
    card = run_dir / "model_card.spice"
    if not card.is_file():
        raise BenchError(f"{card}: no model card (run the model bench first)")
    supplies = header_params(run_dir / "header.spice")
    work = out_dir / "work"
    work.mkdir(parents=True, exist_ok=True)
    check_osdi()

    # The model is unilateral, so its output match holds for every state and word. Touchstone 2.0
    # holds the two ports' own references (50 ohm in, 100 ohm differential out).
    run_deck(work, "reverse", model_deck(card, supplies, [(0, WORD0)], _band_ac(),
                                         "reverse.data", reverse=True), ["reverse.data"])
    z_out = measure.read_wrdata(work / "reverse.data", ["vd"])["vd"]
    s22 = (z_out - LOAD_R) / (z_out + LOAD_R)

    for word in range(32):
        f, s21, vin, iin = run_model(work, card, supplies, [(k, word) for k in range(N_STATES)],
                                     f"trim{word:02d}", band=True)
        s11 = (vin - 50.0 * iin) / (vin + 50.0 * iin)
        folder = out_dir / f"trim{word:02d}"
        folder.mkdir(exist_ok=True)
        for k in range(N_STATES):
            s = np.zeros((f.size, 2, 2), complex)
            s[:, 0, 0], s[:, 1, 0], s[:, 1, 1] = s11[k], s21[k], s22
            net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s,
                               z0=[50.0, LOAD_R], name=f"code{k:02d}")
            net.comments = (f"arivec model, trim word {word}, code {k}; port 1 the 50 ohm input, "
                            f"port 2 the 100 ohm differential output; card {card}")
            net.write_touchstone(str(folder / net.name), version="2.0")
    print(f"{32 * N_STATES} Touchstone files (32 trim words x 64 codes, 8 to 11 GHz) in {out_dir}")
    return 0


def main(argv):
    try:
        if argv == ["run"]:
            return cmd_run()
        if len(argv) == 2 and argv[0] == "table":
            return cmd_table(argv[1])
        if len(argv) == 3 and argv[0] == "record":
            return cmd_record(argv[1], argv[2])
    except (BenchError, acbench.BenchError, MeasurementError, trimproc.TrimError,
            ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print("usage: python3 -m arivec.modelbench {run | table RUN_DIR | record RUN_DIR OUT_DIR}",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

###############################################################################
# reviewbench.py  Design review block benches at 10 GHz
###############################################################################

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from arivec import acbench, measure, trimproc
from arivec.measure import MeasurementError

W_FULL = 31                       # full steering word
N_WORDS = 32                      # words 0..31 (steering and trim alike)
BITS = (1, 2, 4, 8, 16)           # the single-bit words
WORD0 = trimproc.WORD0            # the trim word's 0 dB code (17)
CODE_I = 0                        # I+ at word 31, Q word 0
CODE_Q = 16                       # Q+ at word 31, I word 0 (+90 deg)
SQRT2_DB = 20.0 * math.log10(math.sqrt(2.0))

# The plan's gain budget at 10 GHz (architecture, section 4, "Gain"), referred, as S21 is, to the
# source's incident wave: the port-to-base term is over V_source / 2 (the voltage that a matched
# port would carry), and the 50 to 100 ohm reference is the 1 / sqrt(2) that turns
# V_diff / (V_source / 2) into S21.
BUDGET_DB = (("port to bases", -2.5), ("VGA", 3.6), ("EF", -1.3),
             ("50 to 100 ohm reference", -3.0), ("total", -3.2))


#---- figures (pure functions of the solved voltages) -------------------------

def _vector(name, x, n):
    """A finite complex vector of n values, or MeasurementError."""
    a = np.asarray(x)
    if a.dtype == object or a.ndim != 1 or a.size != n:
        raise MeasurementError(f"{name}: expected {n} values, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise MeasurementError(f"{name}: NaN or inf among the values")
    return a.astype(complex)


def _nonzero(name, mag):
    if np.any(mag == 0):
        raise MeasurementError(f"{name}: an exact zero: no gain or phase to take")


def word_figures(s21_words):
    """Steering-word figures of one path (design review R1, R2), from S21 at words 0..31.

    weight(w) = |S21(w)| / |S21(31)|; error(w) = 100 (weight(w) / (w / 31) - 1) in %.
    word_err_pct: the largest |error(w)| over w = 1..31; bit_err_pct: the same over the single
    bits w = 1, 2, 4, 8, 16. word_monotonic: 1 if |S21| rises at every step w -> w + 1 from 0
    to 31, else 0. word_phase_spread_deg: max - min over w = 1..31 of arg(S21(w) / S21(31))
    (each taken in (-180, 180]). word0_leak_db: 20 log10(|S21(0)| / |S21(31)|), what an idle
    word leaks. Also worst_word, the w of word_err_pct, and bit_err_by_bit {w: error(w)}.
    """
    s = _vector("s21_words", s21_words, N_WORDS)
    mag = np.abs(s)
    _nonzero("s21_words", mag)
    w = np.arange(N_WORDS)
    err = 100.0 * (mag[1:] / mag[W_FULL] / (w[1:] / W_FULL) - 1.0)     # words 1..31
    iw = int(np.argmax(np.abs(err)))
    rel = np.degrees(np.angle(s[1:] / s[W_FULL]))
    return {
        "word_err_pct": float(abs(err[iw])),
        "bit_err_pct": float(max(abs(err[b - 1]) for b in BITS)),
        "word_monotonic": int(bool(np.all(np.diff(mag) > 0))),
        "word_phase_spread_deg": float(rel.max() - rel.min()),
        "word0_leak_db": float(20.0 * math.log10(mag[0] / mag[W_FULL])),
        "worst_word": iw + 1,
        "bit_err_by_bit": {b: float(err[b - 1]) for b in BITS},
    }


def gain_figures(v_base, v_sum, v_out, v_source=1.0):
    """Gain chain of one state at one frequency (design review R4), from the differential
    voltages at the VGA bases (ip - in), the summing nodes (outp - outn) and the EF outputs
    (rfop - rfon), and the source's open-circuit voltage.

    port_to_base_db = 20 log10 |v_base| / (|v_source| / 2): over the incident wave's voltage,
      the reference of the plan's budget (its -2.5 dB term);
    port_to_base_voc_db = 20 log10 |v_base| / |v_source|: the same over the open-circuit
      voltage (6.02 dB lower);
    vga_gain_db = 20 log10 |v_sum| / |v_base|;  ef_gain_db = 20 log10 |v_out| / |v_sum|;
    s21_db = 20 log10 (sqrt(2) |v_out| / |v_source|)
           = port_to_base_db + vga_gain_db + ef_gain_db - 3.01 dB.
    """
    vals = {}
    for name, v in (("v_base", v_base), ("v_sum", v_sum), ("v_out", v_out),
                    ("v_source", v_source)):
        a = _vector(name, np.atleast_1d(v), 1)
        _nonzero(name, np.abs(a))
        vals[name] = abs(complex(a[0]))
    vs = vals["v_source"]
    return {
        "port_to_base_db": 20.0 * math.log10(vals["v_base"] / (vs / 2.0)),
        "port_to_base_voc_db": 20.0 * math.log10(vals["v_base"] / vs),
        "vga_gain_db": 20.0 * math.log10(vals["v_sum"] / vals["v_base"]),
        "ef_gain_db": 20.0 * math.log10(vals["v_out"] / vals["v_sum"]),
        "s21_code0_db": 20.0 * math.log10(math.sqrt(2.0) * vals["v_out"] / vs),
    }


def trim_figures(s21_q_words, s21_i_words):
    """Trim-range figures (design review R5; second review, case 1: the trim DAC's range and
    steps), from S21 of the Q-only code and of the I-only code, each at trim words 0..31 (the
    word sets the Q trim cells and its complement the I trim cells, so both paths move).

    G(w) = 20 log10 |S21_Q(w)| - 20 log10 |S21_I(w)|: the Q gain against the I gain at word w.
    trim_zero_word w0m: the word of smallest |G| (the measured 0 dB code).
    trim_span_up_db = G(0) - G(w0m);  trim_span_down_db = G(w0m) - G(31).
    trim_step_max_db, trim_step_min_db: extremes of |G(w + 1) - G(w)|.
    trim_step_mean_db = |G(0) - G(31)| / 31: the span from word 0 to word 31 over its 31 steps.
    trim_monotonic: 1 if G falls at every step (a higher word lowers the Q gain), else 0.
    trim_phase_change_deg: max - min of the unwrapped arg (S21_Q(w) / S21_I(w)) over the words.
    Also gain_db (the curve G) and quad_deg, arg(S21_Q(w0m) / S21_I(w0m)) - 90 deg.
    """
    q = _vector("s21_q_words", s21_q_words, N_WORDS)
    i = _vector("s21_i_words", s21_i_words, N_WORDS)
    _nonzero("s21_q_words", np.abs(q))
    _nonzero("s21_i_words", np.abs(i))
    g = 20.0 * np.log10(np.abs(q)) - 20.0 * np.log10(np.abs(i))
    w0m = int(np.argmin(np.abs(g)))
    try:
        summ = trimproc.sweep_summary(g, w0=w0m, phases_deg=np.degrees(np.angle(q / i)))
    except ValueError as e:                   # sweep_summary's own refusals
        raise MeasurementError(str(e)) from None
    quad = float(measure.wrap_deg(np.degrees(np.angle(q[w0m] / i[w0m])) - 90.0))
    return {
        "trim_span_up_db": float(g[0] - g[w0m]),
        "trim_span_down_db": float(g[w0m] - g[W_FULL]),
        "trim_zero_word": w0m,
        "trim_step_max_db": summ["largest_step_db"],
        "trim_step_min_db": summ["smallest_step_db"],
        "trim_step_mean_db": float(abs(g[0] - g[W_FULL]) / W_FULL),
        "trim_monotonic": int(summ["falling"]),
        "trim_phase_change_deg": summ["phase_change_deg"],
        "gain_db": g,
        "quad_deg": quad,
    }


#---- states and runs ---------------------------------------------------------

def path_state(wi, trim_word=WORD0):
    """The 17 logic bits of the I+ path alone at word wi: sel_i = 0 (I+ carries the I tail),
    Q word 0 (the Q tail all dumped), trim word trim_word."""
    if not (0 <= wi <= W_FULL and 0 <= trim_word <= W_FULL):
        raise ValueError(f"word {wi} or trim word {trim_word} outside 0..31")
    bits = {"sel_i": 0, "sel_q": 0}
    for b in range(5):
        bits[f"wi{b}"] = (wi >> b) & 1
        bits[f"wq{b}"] = 0
        bits[f"tq{b}"] = (trim_word >> b) & 1
    return bits


def _folder():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise acbench.BenchError("$SIGNOFF_DIR is not set: run this through signoff "
                                 "(signoff sim CONFIG BENCH --corner CORNER)")
    return Path(d)


def _solve(states, name, probes=()):
    """One deck, all states at 10 GHz; returns S21 per state (and the probes, if any)."""
    res = acbench.run_states(states, _folder(), name, band=False, probes=probes)
    f = res[0]
    if f.size != 1 or abs(f[0] - acbench.F_TRIM) > 1e6:
        raise acbench.BenchError(f"expected one point at 10 GHz, got {f}")
    s21 = math.sqrt(2.0) * res[1][:, 0] / 1.0          # V_source = 1 (AC 1, open circuit)
    if s21.size != len(states):
        raise acbench.BenchError(f"{s21.size} solved states, {len(states)} asked")
    probes_out = {k: v[:, 0] for k, v in res[4].items()} if probes else {}
    return s21, probes_out


def _corner():
    return os.environ.get("SIGNOFF_CORNER", "?")


def _write_table(name, header, rows):
    """Per-state values beside the deck in the run folder, for the datasheet's plots."""
    lines = ["# " + header] + [" ".join(f"{x:.6g}" for x in r) for r in rows]
    (_folder() / name).write_text("\n".join(lines) + "\n")


def cmd_words():
    t0 = time.monotonic()
    s21, _ = _solve([path_state(w) for w in range(N_WORDS)], "words")
    fig = word_figures(s21)
    _write_table("words.txt", "word |S21| arg_S21_deg (I+ alone, trim 17, 10 GHz)",
                 [(w, abs(s), math.degrees(np.angle(s))) for w, s in enumerate(s21)])
    for k in ("word_err_pct", "bit_err_pct", "word_monotonic", "word_phase_spread_deg",
              "word0_leak_db"):
        print(f"{k} = {fig[k]:.4f}" if isinstance(fig[k], float) else f"{k} = {fig[k]}")
    print(f"# corner {_corner()}: I+ path alone at 10 GHz, Q word 0, trim word {WORD0}; "
          f"worst word {fig['worst_word']}")
    print("# single-bit errors: " + ", ".join(f"w{b} {e:+.3f} %"
                                            for b, e in fig["bit_err_by_bit"].items()))
    print(f"# |S21(31)| = {20 * math.log10(abs(s21[W_FULL])):.3f} dB; "
          f"{N_WORDS} states in {time.monotonic() - t0:.1f} s")
    return 0


def cmd_gain():
    t0 = time.monotonic()
    probes = (("vbase", "v(xdut.ip) - v(xdut.in)"), ("vsum", "v(xdut.outp) - v(xdut.outn)"))
    s21, pr = _solve([(CODE_I, WORD0)], "gain", probes)
    fig = gain_figures(pr["vbase"], pr["vsum"], s21 / math.sqrt(2.0), 1.0)
    for k in ("port_to_base_db", "port_to_base_voc_db", "vga_gain_db", "ef_gain_db",
              "s21_code0_db"):
        print(f"{k} = {fig[k]:.4f}")
    print(f"# corner {_corner()}: code 0 at 10 GHz, trim word {WORD0}")
    print("# budget (architecture, section 4, gain at 10 GHz), against the figures above:")
    meas = (fig["port_to_base_db"], fig["vga_gain_db"], fig["ef_gain_db"], -SQRT2_DB,
            fig["s21_code0_db"])
    for (name, b), m in zip(BUDGET_DB, meas):
        print(f"#   {name:<24} budget {b:+5.1f} dB   measured {m:+7.3f} dB")
    print("#   (port to bases over V_source / 2, the budget's reference; "
          "port_to_base_voc_db is over V_source)")
    print(f"# 1 state in {time.monotonic() - t0:.1f} s")
    return 0


def cmd_trimsweep():
    t0 = time.monotonic()
    states = [(CODE_I, w) for w in range(N_WORDS)] + [(CODE_Q, w) for w in range(N_WORDS)]
    s21, _ = _solve(states, "trimsweep")
    s_i, s_q = s21[:N_WORDS], s21[N_WORDS:]
    fig = trim_figures(s_q, s_i)
    law = trimproc.law_gain_db(np.arange(N_WORDS))
    _write_table("trimsweep.txt",
                 "trim_word G_db arg_S21_Q_over_S21_I_deg law_db |S21_I|_db |S21_Q|_db "
                 "(code 16 against code 0 at each trim word)",
                 [(w, fig["gain_db"][w], math.degrees(np.angle(s_q[w] / s_i[w])), law[w],
                   20 * math.log10(abs(s_i[w])), 20 * math.log10(abs(s_q[w])))
                  for w in range(N_WORDS)])
    for k in ("trim_span_up_db", "trim_span_down_db", "trim_zero_word", "trim_step_max_db",
              "trim_step_min_db", "trim_step_mean_db", "trim_monotonic", "trim_phase_change_deg"):
        print(f"{k} = {fig[k]:.4f}" if isinstance(fig[k], float) else f"{k} = {fig[k]}")
    g = fig["gain_db"]
    print(f"# corner {_corner()}: code 16 against code 0 at each trim word 0..31, 10 GHz; "
          f"G(0) {g[0]:+.3f} dB, G({WORD0}) {g[WORD0]:+.3f} dB, G(31) {g[-1]:+.3f} dB")
    print(f"# design law: {law[0]:+.3f} to {law[-1]:+.3f} dB about word {WORD0}; Q against I "
          f"at word {fig['trim_zero_word']}: {fig['quad_deg']:+.3f} deg from quadrature")
    if not (g.min() <= 0.0 <= g.max()):
        print("# G does not cross 0 dB inside the trim range: trim_zero_word is an end word")
    print(f"# {len(states)} states in {time.monotonic() - t0:.1f} s")
    return 0


def main(argv):
    cmds = {"words": cmd_words, "gain": cmd_gain, "trimsweep": cmd_trimsweep}
    if len(argv) != 1 or argv[0] not in cmds:
        print(f"usage: python3 -m arivec.reviewbench {{{'|'.join(cmds)}}}", file=sys.stderr)
        return 2
    try:
        return cmds[argv[0]]()
    except (acbench.BenchError, MeasurementError, trimproc.TrimError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

###############################################################################
# ppfbench.py  Post script of the drawn PPF's bench (benches/ppf.spice)
###############################################################################
# The ppf_rms_phase row: the 64 states formed from the PPF's two output pairs alone, as the
# VGAs would weight and sum them, with the decoder's words and signs:
#     state k = sI * wI / 31 * V_I + sQ * wQ / 31 * V_Q * g,   g = |V_I| / |V_Q| at 10 GHz,
# g being the I/Q gain imbalance at 10 GHz that the trim removes (it scales Q's amplitude only;
# no trim moves the quadrature). The RMS phase error of the states is the specification's
# (measure.phase_errors), and the figure is its worst over 8 to 11 GHz (measure.band_errors).

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arivec import measure, table

DATA = "ppf.data"           # wrdata of the deck: frequency, vi = v(ip) - v(in), vq = v(qp) - v(qn)
F_TRIM = 10e9               # where the trim cancels the imbalance
F_TOL = 1e6


class PostError(RuntimeError):
    pass


@dataclass(frozen=True)
class PpfFigures:
    rms_phase_deg: float    # worst over the band
    worst_hz: float
    imbalance_db: float     # 20 log10 |V_Q / V_I| at 10 GHz
    quad_error_deg: float   # arg(V_Q / V_I) - 90 deg at 10 GHz (Q leads I)
    per_freq: np.ndarray    # RMS phase error at each band point
    freqs: np.ndarray


def state_vectors():
    """(I, Q) weights of the 64 codes: the signed words over full scale."""
    return np.array([table.vector(k) for k in range(measure.N_STATES)], dtype=float) / table.RADIUS


def states(vi, vq, g):
    """The 64 states at every frequency, shape (n_freqs, 64)."""
    w = state_vectors()
    return np.outer(vi, w[:, 0]) + np.outer(vq * g, w[:, 1])


def figures(freqs, vi, vq):
    """The row's figure and the two 10 GHz figures from the output pairs over the band."""
    f = measure._finite("freqs", freqs, complex_ok=False).astype(float)
    vi = measure._finite("vi", vi).astype(complex)
    vq = measure._finite("vq", vq).astype(complex)
    if vi.shape != f.shape or vq.shape != f.shape:
        raise PostError(f"vi, vq and the frequencies differ in shape: {vi.shape}, {vq.shape}, "
                        f"{f.shape}")
    i10 = int(np.argmin(np.abs(f - F_TRIM)))
    if abs(f[i10] - F_TRIM) > F_TOL:
        raise PostError("the frequency grid has no 10 GHz point, where the trim works")
    if vi[i10] == 0 or vq[i10] == 0:
        raise PostError("an output pair is dead at 10 GHz")
    ratio = vq[i10] / vi[i10]
    g = 1.0 / abs(ratio)
    be = measure.band_errors(f, states(vi, vq, g))
    return PpfFigures(rms_phase_deg=be.worst_phase_deg, worst_hz=be.worst_phase_hz,
                      imbalance_db=float(20.0 * np.log10(abs(ratio))),
                      quad_error_deg=float(measure.wrap_deg(np.degrees(np.angle(ratio)) - 90.0)),
                      per_freq=be.rms_phase_deg, freqs=be.freqs)


def read(folder):
    d = measure.read_wrdata(Path(folder) / DATA, ["vi", "vq"])
    if not np.iscomplexobj(d["vi"]) or not np.iscomplexobj(d["vq"]):
        raise PostError(f"{DATA}: vi and vq must be complex (an AC run)")
    return d["frequency"], d["vi"], d["vq"]


def main(argv):
    if argv:
        print("usage: python3 -m arivec.ppfbench   (the post script of benches/ppf.spice, "
              "reading $SIGNOFF_DIR/ppf.data)", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("$SIGNOFF_DIR is not set: run this as the bench's post script "
                            "under signoff")
        fig = figures(*read(folder))
    except (PostError, measure.MeasurementError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print("# RMS phase error by frequency (GHz:deg): " + " ".join(
        f"{f / 1e9:.1f}:{p:.3f}" for f, p in zip(fig.freqs, fig.per_freq)))
    print(f"# worst at {fig.worst_hz / 1e9:.1f} GHz")
    print(f"rms_phase_deg = {fig.rms_phase_deg:.4f}")
    print(f"imb_10g_db = {fig.imbalance_db:.4f}")
    print(f"qerr_10g_deg = {fig.quad_error_deg:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

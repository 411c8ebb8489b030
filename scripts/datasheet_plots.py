#!/usr/bin/env python3
###############################################################################
# datasheet_plots.py  The datasheet's curves from one set of bench runs
###############################################################################
# Reads the run folders of `make plots` (trim, trimsweep and ip1db at one corner) and writes
# small PNGs into doc/. Every figure names its corner and the run folder it came from.
import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from arivec import measure        # noqa: E402

STEP_DEG = measure.STEP_DEG
SIZE = (6.0, 3.6)
DPI = 80


class PlotError(RuntimeError):
    pass


#---- records -----------------------------------------------------------------
def bench_folder(out, bench, corner):
    folder = out / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: run `make plots` first")
    return folder


def after_trim(folder):
    """(freqs, s21 (64, n_freqs), trim word) of the 64 states after trim."""
    path = folder / "s21_after.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    word = None
    for line in path.read_text().splitlines():
        m = re.match(r"#\s*trim word\s+(\d+)", line)
        if m:
            word = int(m.group(1))
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[1] != 1 + 2 * measure.N_STATES or word is None:
        raise PlotError(f"{path}: expected a trim word line and 129 columns, "
                        f"got {data.shape[1]} columns")
    s21 = data[:, 1::2] + 1j * data[:, 2::2]
    return data[:, 0], s21.T, word


def trim_law(folder):
    path = folder / "trimsweep.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape != (32, 6):
        raise PlotError(f"{path}: expected 32 trim words of 6 columns, got {data.shape}")
    return data[:, 0], data[:, 1], data[:, 3]


def compression(folder):
    """(P_avail dBm, |S21| dB) of each power step, from the post script's printout."""
    log = folder / "post.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    lines = [ln for ln in text.splitlines() if ln.startswith("# step P_avail")]
    if len(lines) != 1:
        raise PlotError(f"{log}: expected one '# step P_avail' line, found {len(lines)}")
    pairs = [tok.split(":") for tok in lines[0].split(":", 2)[2].split()]
    p, s = np.array([[float(a), float(b)] for a, b in pairs]).T
    m = re.search(r"^ip1db_dbm = (\S+)", text, re.M)
    if not m:
        raise PlotError(f"{log}: no ip1db_dbm line")
    return p, s, float(m.group(1))


#---- plots -------------------------------------------------------------------
def plot_band(f, s21, word, corner, dest):
    ref = s21[0]
    phase = np.degrees(np.angle(s21 / ref))
    err = np.array([measure.wrap_deg(phase[k] - k * STEP_DEG) for k in range(measure.N_STATES)])
    amp = 20 * np.log10(np.abs(s21))
    rms_phase = np.sqrt(np.mean(err[1:] ** 2, axis=0))
    rms_amp = np.std(amp, axis=0)

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    ghz = f / 1e9
    for k in range(1, measure.N_STATES):
        ax1.plot(ghz, err[k], color="0.75", lw=0.6)
    ax1.plot(ghz, rms_phase, color="C3", lw=2, label="RMS")
    ax1.set(xlabel="frequency (GHz)", ylabel="phase error (deg)",
            title=f"63 states after trim (word {word})")
    ax1.legend(loc="upper right")
    for k in range(measure.N_STATES):
        ax2.plot(ghz, amp[k], color="0.6", lw=0.6)
    ax2.plot(ghz, amp.mean(axis=0), color="C0", lw=2, label="mean")
    ax2.set(xlabel="frequency (GHz)", ylabel="|S21| (dB)", title="64 states")
    ax2.legend(loc="lower left")
    ax2.text(0.98, 0.04, f"RMS amplitude error <= {rms_amp.max():.2f} dB",
             transform=ax2.transAxes, ha="right", fontsize=8)
    finish(fig, dest, f"{corner}, extracted core and PPF; transistors")


def plot_constellation(f, s21, corner, dest):
    i10 = int(np.argmin(np.abs(f - 10e9)))
    s = s21[:, i10] * np.exp(-1j * np.angle(s21[0, i10]))
    r = np.mean(np.abs(s))
    fig, ax = plt.subplots(figsize=(SIZE[1] * 1.1, SIZE[1] * 1.1))
    t = np.linspace(0, 2 * np.pi, 361)
    ax.plot(r * np.cos(t), r * np.sin(t), color="0.8", lw=1)
    ax.plot(s.real, s.imag, "o", ms=3, color="C0")
    for k in (0, 16, 32, 48):
        ax.annotate(str(k), (s[k].real, s[k].imag), fontsize=7, xytext=(4, 4),
                    textcoords="offset points")
    ax.set_aspect("equal")
    ax.set(xlabel="Re S21 (state 0 on the real axis)", ylabel="Im S21",
           title="64 states at 10 GHz after trim")
    finish(fig, dest, f"{corner}, extracted core and PPF; transistors")


def plot_trim(words, gain, law, corner, dest):
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(words, gain, "o-", ms=3, label="simulated, code 16 against code 0")
    w0 = int(np.argmin(np.abs(law)))
    ax.plot(words, law + gain[w0] - law[w0], "--", color="0.4",
            label=f"design law, through word {w0}")
    ax.axhline(0, color="0.8", lw=0.8)
    ax.set(xlabel="trim word", ylabel="Q gain against I gain (dB)", title="Trim law at 10 GHz")
    ax.legend()
    finish(fig, dest, f"{corner}, extracted core and PPF; transistors")


def plot_compression(p, s, ip1db, corner, dest):
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(p, s, "o-", ms=3)
    ax.axhline(s[0] - 1, color="0.6", ls="--", lw=0.8)
    ax.axvline(ip1db, color="C3", lw=0.8)
    ax.text(ip1db, s.min(), f" IP1dB {ip1db:.1f} dBm", color="C3", fontsize=8, va="bottom")
    ax.set(xlabel="available input power (dBm)", ylabel="|S21| of state 0 (dB)",
           title="Compression at 10 GHz")
    finish(fig, dest, f"{corner}, extracted core and PPF; transistor transient")


def finish(fig, dest, source):
    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.4")
    fig.tight_layout()
    fig.savefig(dest, dpi=DPI)
    plt.close(fig)
    print(f"wrote {dest}")


#---- main --------------------------------------------------------------------
def main(argv):
    ap = argparse.ArgumentParser(description="Plot the datasheet's curves.")
    ap.add_argument("out", type=Path, help="folder of the runs (build/plots)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--doc", type=Path, default=ROOT / "doc")
    a = ap.parse_args(argv)
    try:
        f, s21, word = after_trim(bench_folder(a.out, "trim", a.corner))
        plot_band(f, s21, word, a.corner, a.doc / "plot_band.png")
        plot_constellation(f, s21, a.corner, a.doc / "plot_constellation.png")
        plot_trim(*trim_law(bench_folder(a.out, "trimsweep", a.corner)), a.corner,
                  a.doc / "plot_trim_law.png")
        plot_compression(*compression(bench_folder(a.out, "ip1db", a.corner)), a.corner,
                         a.doc / "plot_ip1db.png")
    except (PlotError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

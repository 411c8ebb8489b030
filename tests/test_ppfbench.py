###############################################################################
# test_ppfbench.py  Tests of the drawn PPF's post script
###############################################################################

import math

import numpy as np
import pytest

from arivec import measure, ppfbench, table

F = np.linspace(8e9, 11e9, 31)          # benches/ppf.spice: ac lin 31 8e9 11e9


def table_errors():
    """Each code's phase error from the table's own rounding (deg), and its angle (rad)."""
    phi = np.array([math.atan2(table.vector(k)[1], table.vector(k)[0]) for k in range(64)])
    return measure.wrap_deg(np.degrees(phi) - 5.625 * np.arange(64)), phi


def rms(e):
    return math.sqrt(float(np.sum(e[1:] ** 2)) / 63)


def outputs(quad_deg=0.0, gain=1.0, tilt_db_per_ghz=0.0):
    """An I pair with some delay, and a Q pair that leads it by 90 deg + quad_deg, gain times
    larger (tilting by tilt_db_per_ghz about 10 GHz)."""
    vi = 0.3 * np.exp(-2j * np.pi * F * 25e-12)
    tilt = 10 ** (tilt_db_per_ghz * (F - 10e9) / 1e9 / 20)
    return vi, 1j * np.exp(1j * math.radians(quad_deg)) * gain * tilt * vi


def write(folder, f, vi, vq, name="ppf.data"):
    """As ngspice's wrdata writes it with wr_singlescale and wr_vecnames: a complex vector is
    two columns of one name."""
    with open(folder / name, "w") as fh:
        fh.write(" frequency vi vi vq vq\n")
        for row in zip(f, vi.real, vi.imag, vq.real, vq.imag):
            fh.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def run(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    rc = ppfbench.main([])
    out, err = capsys.readouterr()
    figs = {k.strip(): float(v) for k, v in
            (line.split("=") for line in out.splitlines() if "=" in line and line[0] != "#")}
    return rc, figs, err


#---- known answers -----------------------------------------------------------

def test_ideal_quadrature_leaves_the_table_rounding_only():
    e, _ = table_errors()
    fig = ppfbench.figures(F, *outputs())
    assert fig.rms_phase_deg == pytest.approx(rms(e), abs=1e-9)
    assert 0.42 < fig.rms_phase_deg < 0.43          # the table's rounding: 0.425 deg
    assert fig.quad_error_deg == pytest.approx(0.0, abs=1e-9)
    assert fig.imbalance_db == pytest.approx(0.0, abs=1e-9)


def test_imbalance_at_10ghz_is_removed_as_the_trim_removes_it():
    e, _ = table_errors()
    fig = ppfbench.figures(F, *outputs(gain=1.4))
    assert fig.imbalance_db == pytest.approx(20 * math.log10(1.4), abs=1e-9)
    assert fig.rms_phase_deg == pytest.approx(rms(e), abs=1e-9)


@pytest.mark.parametrize("quad", [2.0, -3.0, 5.0])
def test_a_quadrature_error_gives_its_known_rms(quad):
    # Q leading by 90 + q deg turns state (I, Q) by q sin^2(phi) deg to first order, phi its
    # angle: sqrt(24/63) q = 0.617 q on its own, and with the table's rounding as below.
    e, phi = table_errors()
    fig = ppfbench.figures(F, *outputs(quad_deg=quad, gain=0.8))
    assert fig.quad_error_deg == pytest.approx(quad, abs=1e-9)
    assert fig.rms_phase_deg == pytest.approx(rms(e + quad * np.sin(phi) ** 2), abs=0.005)
    assert fig.rms_phase_deg == pytest.approx(math.hypot(rms(e), 0.617 * quad), rel=0.05)


def test_the_worst_of_the_band_is_taken():
    # an imbalance that tilts across the band: only 10 GHz is trimmed, the band edges are not
    fig = ppfbench.figures(F, *outputs(tilt_db_per_ghz=0.5))
    assert fig.imbalance_db == pytest.approx(0.0, abs=1e-9)
    assert fig.worst_hz == pytest.approx(8e9)
    assert fig.rms_phase_deg == pytest.approx(fig.per_freq.max())
    assert fig.per_freq[np.argmin(np.abs(fig.freqs - 10e9))] == pytest.approx(0.4247, abs=1e-4)
    assert fig.rms_phase_deg > 1.0


def test_post_script_prints_the_row_figures(monkeypatch, capsys, tmp_path):
    write(tmp_path, F, *outputs(quad_deg=5.0, gain=1.1))
    rc, figs, err = run(monkeypatch, capsys, tmp_path)
    assert rc == 0, err
    assert figs["rms_phase_deg"] == pytest.approx(3.1133, abs=1e-3)
    assert figs["imb_10g_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-4)
    assert figs["qerr_10g_deg"] == pytest.approx(5.0, abs=1e-4)


#---- refused records ---------------------------------------------------------

def test_missing_record_fails(monkeypatch, capsys, tmp_path):
    rc, figs, err = run(monkeypatch, capsys, tmp_path)
    assert rc == 1 and "no such file" in err and not figs


def test_truncated_record_fails(monkeypatch, capsys, tmp_path):
    write(tmp_path, F, *outputs())
    text = (tmp_path / "ppf.data").read_text()
    (tmp_path / "ppf.data").write_text(text[:-30])
    rc, figs, err = run(monkeypatch, capsys, tmp_path)
    assert rc == 1 and "truncated" in err and not figs


def test_garbled_value_fails(monkeypatch, capsys, tmp_path):
    write(tmp_path, F, *outputs())
    lines = (tmp_path / "ppf.data").read_text().splitlines(keepends=True)
    lines[12] = lines[12].replace(lines[12].split()[3], "nan")
    (tmp_path / "ppf.data").write_text("".join(lines))
    rc, figs, err = run(monkeypatch, capsys, tmp_path)
    assert rc == 1 and "NaN" in err and not figs


def test_real_vectors_fail(monkeypatch, capsys, tmp_path):
    # the magnitudes alone, as a deck that wrote mag(vi) would: no phase to judge
    vi, vq = outputs()
    with open(tmp_path / "ppf.data", "w") as fh:
        fh.write(" frequency vi vq\n")
        for row in zip(F, abs(vi), abs(vq)):
            fh.write(" ".join(f"{x:.10e}" for x in row) + "\n")
    rc, figs, err = run(monkeypatch, capsys, tmp_path)
    assert rc == 1 and "complex" in err and not figs


def test_a_grid_that_misses_the_band_fails(monkeypatch, capsys, tmp_path):
    f = np.linspace(8e9, 11e9, 16)                  # 0.2 GHz steps
    vi = 0.3 * np.exp(-2j * np.pi * f * 25e-12)
    write(tmp_path, f, vi, 1j * vi)
    rc, figs, err = run(monkeypatch, capsys, tmp_path)
    assert rc == 1 and "0.1 GHz" in err and not figs


def test_no_10ghz_point_fails():
    f = np.linspace(8.05e9, 11.05e9, 31)
    vi = 0.3 * np.exp(-2j * np.pi * f * 25e-12)
    with pytest.raises(ppfbench.PostError, match="10 GHz"):
        ppfbench.figures(f, vi, 1j * vi)


def test_dead_output_fails():
    vi, vq = outputs()
    with pytest.raises(ppfbench.PostError, match="dead"):
        ppfbench.figures(F, vi, 0 * vq)

###############################################################################
# test_selft.py  One self-heating setting in every deck
###############################################################################
# ngspice's VBIC load keeps the thermal voltage of the last self-heating instance it loaded and
# hands it to the selft=0 instances loaded after it, so a deck that mixes the two settings
# gives currents that follow device order. These tests run a two-device deck in both orders.

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
HBT = re.compile(r"^\s*x\S*\s.*\bnpn13g2\b(.*)$", re.IGNORECASE)

#---- two-device deck ---------------------------------------------------------
# A follower-sized device at 8 mA beside an input-sized one at a fixed V_BE. Only the second's
# collector current is read.
FOLLOWER = "XA  ca  ba  0  0  npn13G2  Nx=10 {a}"
INPUT = "XB  cb  bb  0  0  npn13G2  Nx=5 {b}"


def deck(first, second):
    return "\n".join([
        "* two HBTs, one order",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        ".temp 27",
        "VCA ca 0 1.5",
        "IBA 0 ba 80u",
        "VCB cb 0 1.0",
        "VBB bb 0 0.86",
        first,
        second,
        ".control",
        "op",
        "print -i(VCB)",
        ".endc",
        ".end",
    ]) + "\n"


def collector_current(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / "order.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120)
    m = re.search(r"-i\(vcb\)\s*=\s*([-+0-9.eE]+)", run.stdout, re.IGNORECASE)
    if run.returncode != 0 or m is None:
        pytest.fail(f"ngspice failed on the two-device deck:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return float(m.group(1))


def both_orders(tmp_path, a, b):
    follower, inp = FOLLOWER.format(a=a), INPUT.format(b=b)
    return (collector_current(tmp_path, deck(follower, inp)),
            collector_current(tmp_path, deck(inp, follower)))


#---- tests -------------------------------------------------------------------
def test_macro_setting_gives_one_current_in_both_orders(tmp_path):
    forward, backward = both_orders(tmp_path, "selft=0 dtemp=11.5", "selft=0 dtemp=11.9")
    assert forward == pytest.approx(backward, rel=1e-6)
    assert 1e-4 < forward < 0.1


def test_mixed_setting_follows_device_order(tmp_path):
    # The hazard itself, so the deck above is known to see it: the selft=0 device takes the
    # self-heating one's rise in one order only.
    forward, backward = both_orders(tmp_path, "selft=1", "selft=0")
    assert abs(forward - backward) > 0.05 * min(forward, backward)


def hbt_settings(path):
    """The selft value of every npn13G2 instance in a netlist (1, the kit's default, if unset)."""
    found = []
    for line in path.read_text().splitlines():
        m = HBT.match(line)
        if m and not line.lstrip().startswith("*"):
            s = re.search(r"\bselft\s*=\s*(\d)", m.group(1), re.IGNORECASE)
            found.append(s.group(1) if s else "1")
    return found


def test_macro_netlists_run_every_hbt_at_selft_0():
    # circuits/ and the bench parts go into one deck with the extracted core
    files = sorted((ROOT / "circuits").glob("*.spice")) + sorted((ROOT / "benches/parts").glob("*.spice"))
    extracted = ROOT / "build/extracted/vga_core_selft0.spice"
    if not extracted.is_file():
        pytest.fail(f"{extracted} is missing: make build writes it")
    settings = {path.name: hbt_settings(path) for path in files + [extracted]}
    assert sum(len(s) for s in settings.values()) > 100
    mixed = {name: s for name, s in settings.items() if set(s) - {"0"}}
    assert not mixed, f"HBTs with self-heating on: {mixed}"


def test_settings_reader_sees_default_and_explicit(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text("XQ1 c b e vss npn13G2 Nx=1\n* XQ2 c b e vss npn13G2 selft=0\n"
                    "XQ3 c b e vss npn13G2 Nx=2 selft=0 dtemp=3\n")
    assert hbt_settings(path) == ["1", "0"]

#!/usr/bin/env python3
###############################################################################
# gen_table.py  Steering table header of the logic
###############################################################################
import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from arivec.table import RADIUS, STEP_DEG, TABLE, residuals  # noqa: E402

SVH = os.path.join(ROOT, "rtl", "arivec_table.svh")


def render():
    res = residuals()
    rule = "//" + "=" * 77
    lines = [
        rule,
        "// arivec_table.svh  First-quadrant steering words",
        rule,
        "// Written by scripts/gen_table.py from arivec/table.py, so edit those instead.",
        "",
        f"// {{|I|, |Q|}} nearest to {RADIUS:g} x (cos, sin) of j x {STEP_DEG} deg",
        "function automatic logic [9:0] arivec_table_entry(input logic [3:0] j);",
        "  case (j)",
    ]
    for j, ((i, q), (perr, mag)) in enumerate(zip(TABLE, res)):
        lines.append(f"    4'd{j:<2}: arivec_table_entry = {{5'd{i:<2}, 5'd{q:<2}}};"
                     f"  // {j * STEP_DEG:7.3f} deg, error {perr:+.3f} deg, |v| {mag:.3f}")
    lines += ["  endcase", "endfunction", ""]
    return "\n".join(lines)


def summary():
    res = residuals()
    perr = [p for p, _ in res]
    mags = [m for _, m in res]
    db = [20.0 * math.log10(m / RADIUS) for m in mags]
    mean_db = sum(db) / len(db)
    out = ["j   (i, q)    phase err  magnitude"]
    for j, ((i, q), (p, m)) in enumerate(zip(TABLE, res)):
        out.append(f"{j:<3} ({i:2d}, {q:2d})   {p:+.3f} deg  {m:.3f}")
    worst = max(abs(p) for p in perr)
    out.append(f"worst_phase_err_deg = {worst:.3f}")
    out.append(f"rms_phase_err_deg = {math.sqrt(sum(p * p for p in perr) / len(perr)):.3f}")
    out.append(f"magnitude_range = {min(mags):.3f} to {max(mags):.3f}"
               f" ({min(db):+.3f} to {max(db):+.3f} dB about {RADIUS:g})")
    out.append(f"rms_amp_err_db = {math.sqrt(sum((d - mean_db) ** 2 for d in db) / len(db)):.3f}"
               f" (about the mean; {math.sqrt(sum(d * d for d in db) / len(db)):.3f} about {RADIUS:g})")
    return "\n".join(out)


def main():
    ap = argparse.ArgumentParser(description="Write rtl/arivec_table.svh from arivec/table.py"
                                 " and print the table's residual errors.")
    ap.add_argument("--check", action="store_true",
                    help="compare the committed .svh with the table instead of writing it")
    args = ap.parse_args()
    text = render()
    print(summary())
    if args.check:
        try:
            with open(SVH) as f:
                old = f.read()
        except OSError as e:
            print(f"gen_table: cannot read {SVH}: {e}", file=sys.stderr)
            return 1
        if old != text:
            print(f"gen_table: {os.path.relpath(SVH, ROOT)} is stale: run scripts/gen_table.py",
                  file=sys.stderr)
            return 1
        print(f"{os.path.relpath(SVH, ROOT)} matches arivec/table.py")
        return 0
    with open(SVH, "w") as f:
        f.write(text)
    print(f"wrote {os.path.relpath(SVH, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

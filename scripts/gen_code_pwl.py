#!/usr/bin/env python3
###############################################################################
# gen_code_pwl.py  Code sequences of the function benches as PWL
###############################################################################
# Code n of a sequence sits on the code lines from 5n to 5(n + 1) ns, centred on its capture
# edge at 2.5 + 5n ns, with 50 ps edges through 50 ohm. --check fails on a stale file.
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCES = {
    "step": [0, 36, 8, 44, 16, 52, 24, 60, 32, 4, 40, 12, 48, 20, 56, 28],
    "crossings": [0, 8, 40, 24, 56],
}
SLOT = 5e-9
EDGE = 50e-12


def pwl(bit, seq):
    pts = [(0.0, 0)]
    level = 0
    for n, code in enumerate(seq):
        t = SLOT * n
        new = (code >> bit) & 1
        if new != level:
            pts += [(t, level), (t + EDGE, new)]
            level = new
    return " ".join(f"{t * 1e9:.3f}n {{{lvl}*vdd_logic}}" for t, lvl in pts)


def text(name, seq):
    rule = "*" * 79
    lines = [rule,
             f"* codes_{name}.spice  Code sequence of the {name} bench (generated)",
             rule,
             "* Written by scripts/gen_code_pwl.py, do not edit. Codes " + ", ".join(map(str, seq)) + ",",
             "* one a 5 ns slot from 0 ns, each captured at 2.5 + 5n ns.",
             f".subckt codes_{name} code5 code4 code3 code2 code1 code0"]
    for bit in range(5, -1, -1):
        lines.append(f"VC{bit} c{bit} 0 PWL({pwl(bit, seq)})")
        lines.append(f"RC{bit} c{bit} code{bit} 50")
    lines.append(f".ends codes_{name}")
    return "\n".join(lines) + "\n"


def main(argv):
    check = "--check" in argv
    bad = 0
    for name, seq in SEQUENCES.items():
        p = ROOT / "benches" / "parts" / f"codes_{name}.spice"
        t = text(name, seq)
        if check:
            if not p.is_file() or p.read_text() != t:
                print(f"{p} differs from scripts/gen_code_pwl.py", file=sys.stderr)
                bad = 1
        else:
            p.write_text(t)
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

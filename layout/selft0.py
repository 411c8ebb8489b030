#!/usr/bin/env python3
###############################################################################
# selft0.py  Extracted VGA core with self-heating off
###############################################################################
# The schematic runs every core HBT with selft=0: with the thermal network on, the operating
# point stalls on the idle VGA at zero current. Magic's extraction drops instance parameters,
# so this writes a copy of it with selft=0 on every npn13G2 and nothing else changed.
import re
import sys


def main(src, dst):
    lines = open(src).read().splitlines()
    count = 0
    out = []
    for line in lines:
        if re.search(r"\snpn13g2(\s|$)", line, re.IGNORECASE) and not line.startswith("*"):
            if re.search(r"\bselft\s*=", line, re.IGNORECASE):
                raise SystemExit(f"{src}: already carries selft: {line}")
            line += " selft=0"
            count += 1
        out.append(line)
    if count == 0:
        raise SystemExit(f"{src}: no npn13G2 instance found")
    open(dst, "w").write("\n".join(out) + "\n")
    print(f"wrote {dst}: selft=0 on {count} HBTs")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: selft0.py EXTRACTED.spice OUT.spice")
    main(sys.argv[1], sys.argv[2])

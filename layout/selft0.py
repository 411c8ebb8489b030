#!/usr/bin/env python3
###############################################################################
# selft0.py  Extracted VGA core with self-heating off
###############################################################################
# The schematic runs every core HBT with selft=0 and gives the input pairs their static rise as
# dtemp. Magic's extraction drops instance parameters, so this writes a copy of it with the
# same on every npn13G2 and nothing else changed. The input devices are those with their base
# on a PPF output.
import re
import sys

INPUT_DTEMP = 10.2          # K, as the input devices of circuits/vga_core.spice
INPUT_BASES = {"ip", "in", "qp", "qn"}
INPUT_COUNT = 40            # four VGAs, five a side


def main(src, dst):
    lines = open(src).read().splitlines()
    count = inputs = 0
    out = []
    for line in lines:
        if re.search(r"\snpn13g2(\s|$)", line, re.IGNORECASE) and not line.startswith("*"):
            if re.search(r"\bselft\s*=", line, re.IGNORECASE):
                raise SystemExit(f"{src}: already carries selft: {line}")
            line += " selft=0"
            if line.split()[2].lower() in INPUT_BASES:
                line += f" dtemp={INPUT_DTEMP:g}"
                inputs += 1
            count += 1
        out.append(line)
    if count == 0:
        raise SystemExit(f"{src}: no npn13G2 instance found")
    if inputs != INPUT_COUNT:
        raise SystemExit(f"{src}: {inputs} input devices, not the {INPUT_COUNT} of the four VGAs")
    open(dst, "w").write("\n".join(out) + "\n")
    print(f"wrote {dst}: selft=0 on {count} HBTs, dtemp on {inputs} input devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: selft0.py EXTRACTED.spice OUT.spice")
    main(sys.argv[1], sys.argv[2])

#!/usr/bin/env python3
###############################################################################
# fingers.py  Parallel MOS fingers of the extraction merged
###############################################################################
# Magic writes each 10 um finger of the tail switches as its own sg13_hv_nmos, 80 in all. Fingers
# with the same gate, the same bulk and the same pair of source and drain nets are one device
# with w and ng summed and the junction areas and perimeters added, so the netlist keeps every
# capacitance and the mismatch keeps its statistics (the kit's delvto sigma goes as
# 1/sqrt(w l)). The AC operating point then loads a quarter of the devices.
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$", re.IGNORECASE)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FingerError(ValueError):
    """An extraction line that the merge cannot read."""


def value(text):
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([munpf]?)", text.lower())
    if not m:
        raise FingerError(f"cannot read the value {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def parameters(text):
    found = OrderedDict()
    for item in text.split():
        if "=" not in item:
            raise FingerError(f"cannot read the parameter {item!r}")
        key, v = item.split("=", 1)
        found[key.lower()] = v
    return found


def merge(lines):
    """The lines with every group of parallel fingers written as one device, in the place of the
    group's first finger. Returns (lines, fingers before, devices after)."""
    groups, out = OrderedDict(), []
    for line in lines:
        m = MOS.match(line)
        if not m:
            out.append(line)
            continue
        name, d, g, s, b, model, rest = m.groups()
        p = parameters(rest)
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in p:
                raise FingerError(f"{name}: no {key}")
        if int(p.get("ng", "1")) != 1 or p.get("m", "1") != "1":
            raise FingerError(f"{name}: already a multi-finger device")
        a, c = sorted((d, s))
        key = (model.lower(), g, b, a, c, p["l"])
        if key not in groups:
            groups[key] = []
            out.append(key)
        # a finger drawn the other way round has its areas on the other net
        areas = (p["ad"], p["pd"], p["as"], p["ps"]) if d == a else (p["as"], p["ps"], p["ad"], p["pd"])
        groups[key].append((name, p, areas))

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, g, b, a, c, l = item
        fingers = groups[item]
        name, first, _ = fingers[0]
        w = sum(value(p["w"]) for _, p, _ in fingers)
        sums = [sum(value(areas[k]) for _, _, areas in fingers) for k in range(4)]
        extra = " ".join(f"{k}={v}" for k, v in first.items()
                         if k not in ("w", "l", "ad", "as", "pd", "ps", "ng"))
        merged.append(f"{name} {a} {g} {c} {b} {model} w={w * 1e6:.4g}u l={l} ng={len(fingers)} "
                      f"ad={sums[0] * 1e12:.5g}p pd={sums[1] * 1e6:.5g}u "
                      f"as={sums[2] * 1e12:.5g}p ps={sums[3] * 1e6:.5g}u" + (f" {extra}" if extra else ""))
    before = sum(len(f) for f in groups.values())
    return merged, before, len(groups)


def main(src, dst):
    lines = open(src).read().splitlines()
    merged, before, after = merge(lines)
    if before == 0:
        raise SystemExit(f"{src}: no sg13_hv MOS finger found")
    open(dst, "w").write("\n".join(merged) + "\n")
    print(f"wrote {dst}: {before} MOS fingers as {after} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: fingers.py EXTRACTED.spice OUT.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except FingerError as e:
        raise SystemExit(f"{sys.argv[1]}: {e}")

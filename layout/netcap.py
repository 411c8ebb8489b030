#!/usr/bin/env python3
###############################################################################
# netcap.py  Extracted capacitance of named nets
###############################################################################
# A net's capacitance is the sum of every extracted capacitor with one end on it: to ground
# and to every other net. A pair A:B is the coupling between two nets alone. A net or pair with
# no capacitor, an unreadable value or a missing file is an error, never a zero.
import re
import sys
from collections import Counter

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetcapError(ValueError):
    """A netlist that cannot give the asked capacitance."""


def farads(token):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?", token.lower())
    if not m:
        raise NetcapError(f"capacitor value {token!r} is not a number")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def net_capacitance(text, nets):
    """{net: farads} for each asked net or A:B pair (names match without case)."""
    total = Counter()
    for number, line in enumerate(text.splitlines(), start=1):
        tok = line.split()
        if not tok or tok[0][0] not in "cC":
            continue
        if len(tok) < 4:
            raise NetcapError(f"line {number}: capacitor with {len(tok)} fields: {line.strip()!r}")
        value = farads(tok[3])
        a, b = tok[1].lower(), tok[2].lower()
        for node in {a, b}:
            total[node] += value
        if a != b:
            total[f"{a}:{b}"] += value
            total[f"{b}:{a}"] += value
    missing = [n for n in nets if total[n.lower()] <= 0]
    if missing:
        raise NetcapError(f"no extracted capacitance on {', '.join(missing)}")
    return {n: total[n.lower()] for n in nets}


def main(argv):
    if len(argv) < 2:
        print("usage: netcap.py NETLIST NET...", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as fh:
            caps = net_capacitance(fh.read(), argv[1:])
    except (OSError, NetcapError) as err:
        print(f"error: {argv[0]}: {err}", file=sys.stderr)
        return 1
    for net, c in caps.items():
        print(f"{net:14s} {c * 1e15:8.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

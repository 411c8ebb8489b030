#!/usr/bin/env python3
###############################################################################
# cpu_shares.py  Each bench's simulation time from a sign-off run
###############################################################################
# signoff prints no time per bench, so this reads the run folders that `signoff run` leaves
# under build/signoff/CONFIG/spec/BENCH/POINT. Every ngspice run there writes its deck (NAME.sp)
# first and its log (NAME.log) last, so the span between the two is that run's wall time. Each
# run is one single-threaded ngspice process, so on an unloaded machine the span is close to its
# CPU time; the sum over a bench's runs is its share. A deck with no log is an error.
import sys
from collections import defaultdict
from pathlib import Path


def spans(spec):
    """{bench: [seconds of each ngspice run]} under one configuration's spec folder."""
    found = defaultdict(list)
    for deck in sorted(spec.glob("*/*/*.sp")):
        bench = deck.parent.parent.name
        log = deck.with_suffix(".log")
        if not log.is_file():
            raise SystemExit(f"{deck}: no log beside the deck")
        found[bench].append(max(0.0, log.stat().st_mtime - deck.stat().st_mtime))
    return found


def main(folders):
    total = 0.0
    print(f"{'configuration':14s} {'bench':12s} {'runs':>5s} {'minutes':>8s}")
    for folder in folders:
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            raise SystemExit(f"{spec}: no spec folder (run signoff run first)")
        found = spans(spec)
        if not found:
            raise SystemExit(f"{spec}: no ngspice run found")
        for bench, seconds in sorted(found.items(), key=lambda kv: -sum(kv[1])):
            total += sum(seconds)
            print(f"{Path(folder).name:14s} {bench:12s} {len(seconds):5d} {sum(seconds) / 60:8.1f}")
    print(f"{'all':14s} {'':12s} {'':5s} {total / 60:8.1f}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: cpu_shares.py build/signoff/CONFIG [...]")
    main(sys.argv[1:])

###############################################################################
# budget.py  Mismatch budget of the die's I/Q imbalance
###############################################################################
# The kit's mismatch sections give every device an instance parameter mm_ok (default 1), and
# mm_ok=0 turns that device's mismatch off. A group run is a copy of the netlists with mm_ok=0
# on every device outside the group.
#
# ngspice draws no random number for a device with mm_ok=0, so the devices after it take the
# draws that it would have had. A group's devices therefore get other draws in their own run than
# in the all-groups run of the same seed: the group variances add only as estimates, not seed by
# seed.

import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from arivec import acbench, measure, trimproc

ROOT = acbench.ROOT

#---- groups ------------------------------------------------------------------

GROUPS = ("all", "input", "steer", "trim", "bias", "ppf")
TITLES = {
    "all":   "all groups together",
    "input": "input devices and degeneration",
    "steer": "out and dump devices",
    "trim":  "trim cells, translinear pairs and trim DAC",
    "bias":  "tails, bias, drivers, level shifters, combiner",
    "ppf":   "PPF",
}

# kit cells that carry mm_ok, and kit cells without mismatch
MISMATCHED = {"npn13g2", "npn13g2l", "npn13g2v", "rsil", "rppd", "rhigh", "cap_cmim",
              "cap_rfcmim", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PLAIN = {"cparasitic", "rparasitic", "ptap1", "ntap1"}
PLAIN_ELEMENTS = set("rclkvieghfb")

CORE = {"vga_core", "vga", "vga_steer"}       # extracted (flat) or schematic
INPUT_BASES = {"ip", "in", "qp", "qn", "bp", "bm"}
TAIL_NODES = {"tip", "tim", "tqp", "tqm", "t"}
STEER_BASES = ({f"{k}_{s}{b}" for k in ("bon", "boff") for s in "iq" for b in range(5)}
               | {f"{k}{b}" for k in "bd" for b in range(5)})
TRIM_BASES = {"btrim_i", "btrim_q", "bt"}

# the bias tree's instances: the trim section (DAC reference, DACs, output mirrors, translinear
# diodes, fixed sinks, decoupling) and the rest
BIAS_TRIM = {"xmp3", "xmnd", "xtrq", "xtrq2", "xtri", "xtri2", "xmpd", "xmpo", "xmpda", "xmpdb",
             "xmpdc", "xmpdd", "xmpdi", "xmpoi", "xqbq", "xqaq", "xqbi", "xqai", "xmfq", "xmfi",
             "xcti", "xctq"}
BIAS_REST = {"xmp0", "xmp1", "xmn0", "xmnk", "xmsw", "xmp4", "xmnv", "xrv", "xmti", "xmtq",
             "xrhi", "xrlo", "xmstk", "xmstw", "xmstr", "xchi", "xclo", "xmp2", "xrx", "xqd",
             "xccm"}
WHOLE_BLOCK = {"ppf": "ppf", "trim_dac": "trim", "tl_diode": "trim", "combiner": "bias",
               "load_inductor": "bias", "level_shifter": "bias", "base_driver": "bias",
               "arivec": "bias"}


class BudgetError(RuntimeError):
    """A netlist the budget cannot split into groups, or a run that left no usable result."""


def _core_group(model, nodes):
    if model.startswith("npn13g2") and len(nodes) >= 2:
        base = nodes[1]
        if base in INPUT_BASES:
            return "input"
        if base in STEER_BASES:
            return "steer"
        if base in TRIM_BASES:
            return "trim"
    elif model == "rsil" and TAIL_NODES & set(nodes[:2]):
        return "input"
    elif model == "rhigh" and TAIL_NODES & set(nodes[:2]):
        return "bias"
    elif model == "sg13_hv_nmos" and len(nodes) >= 2 and nodes[1].startswith("sel"):
        return "bias"
    return None


def group_of(subckt, name, model, nodes):
    """The group of one kit device: subckt that holds it, instance name, model, nodes (all
    lower case). A device that no rule places is refused."""
    if subckt in CORE:
        g = _core_group(model, nodes)
    elif subckt == "bias":
        g = "trim" if name in BIAS_TRIM else "bias" if name in BIAS_REST else None
    else:
        g = WHOLE_BLOCK.get(subckt)
    if g is None:
        raise BudgetError(f"{model} {name} {' '.join(nodes)} in {subckt or 'the top level'}: "
                          f"no group rule places it")
    return g


#---- netlist rewriting -------------------------------------------------------

def cards(text):
    """The netlist's logical lines, continuations joined and inline comments dropped:
    (first line number, text). Comment and blank lines are kept as they are."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if s.startswith("+"):
            if not out or out[-1][1].startswith("*") or not out[-1][1]:
                raise BudgetError(f"line {n}: a continuation with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + _code(s[1:]))
        elif not s or s.startswith("*"):
            out.append((n, s))
        else:
            out.append((n, _code(s)))
    return out


def _code(s):
    for mark in (" $ ", " ; ", "\t$ ", "\t; "):
        s = s.split(mark, 1)[0]
    return s.strip()


def parse_instance(card):
    """(name, nodes, model, params) of an X line; params is the list of key=value tokens."""
    tok = card.split()
    k = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
    head, params = tok[:k], tok[k:]
    if len(head) < 3 or any("=" not in t for t in params) \
            or any(t.startswith("=") or t.endswith("=") for t in params):
        raise BudgetError(f"cannot read the instance {card!r}")
    return head[0].lower(), [t.lower() for t in head[1:-1]], head[-1].lower(), params


def split_netlist(text, defined=()):
    """Walk a netlist: [(line, subckt, name, model, nodes, group)] for every kit device with
    mismatch, and the instances of each subckt [(subckt, name, model)] for the hierarchy.
    defined: subckt names defined in other files of the same deck."""
    cs = cards(text)
    subckts = {c.split()[1].lower() for _, c in cs if c.lower().startswith(".subckt")}
    known = subckts | set(defined)
    devices, uses, where = [], [], None
    for n, c in cs:
        low = c.lower()
        if not c or c.startswith("*"):
            continue
        if low.startswith(".subckt"):
            where = c.split()[1].lower()
        elif low.startswith(".ends"):
            where = None
        elif low.startswith((".include", ".lib", ".inc")):
            raise BudgetError(f"line {n}: {c!r}: an included file's devices cannot be rewritten")
        elif low.startswith("."):
            continue
        elif low[0] == "x":
            name, nodes, model, params = parse_instance(c)
            if any(p.split("=", 1)[0].lower() == "mm_ok" for p in params):
                raise BudgetError(f"line {n}: {name} already sets mm_ok")
            uses.append((where, name, model))
            if model in MISMATCHED:
                devices.append((n, where, name, model, nodes,
                                group_of(where, name, model, nodes)))
            elif model not in known and model not in PLAIN:
                raise BudgetError(f"line {n}: {name} is an instance of {model}, which is neither "
                                  f"a subckt of the netlist nor a kit cell the budget knows")
        elif low[0] not in PLAIN_ELEMENTS:
            raise BudgetError(f"line {n}: {c!r}: a primitive device that mm_ok cannot reach")
    return devices, uses


def rewrite(text, keep, defined=()):
    """The netlist with mm_ok=0 on every kit device outside group `keep` ('all' keeps every
    device's mismatch). Continuations come out joined and inline comments dropped."""
    if keep not in GROUPS:
        raise BudgetError(f"unknown group {keep!r}")
    devices, _ = split_netlist(text, defined)
    off = {n for n, _, _, _, _, g in devices if keep != "all" and g != keep}
    out = []
    for n, c in cards(text):
        out.append(c + " mm_ok=0" if n in off else c)
    return "\n".join(out) + "\n"


def placement(texts, top="arivec"):
    """Placed kit devices of each group, counted through the hierarchy from the top:
    {group: {(block, model): count}}."""
    devices, uses = [], []
    names = set()
    for t in texts:
        names |= {c.split()[1].lower() for _, c in cards(t) if c.lower().startswith(".subckt")}
    for t in texts:
        d, u = split_netlist(t, names)
        devices += d
        uses += u
    copies = {}

    def count(sub):
        if sub not in copies:
            parents = [w for w, _, m in uses if m == sub]
            copies[sub] = 1 if sub == top else sum(count(w) for w in parents if w)
        return copies[sub]

    out = {g: {} for g in GROUPS[1:]}
    for _, where, _, model, _, g in devices:
        key = (where, model)
        out[g][key] = out[g].get(key, 0) + count(where)
    return out


#---- one die -----------------------------------------------------------------

def trim_group(folder, netlists):
    """The production trim on one netlist copy at 10 GHz, and the eight states re-measured at
    the chosen word. Returns the record's figures."""
    folder.mkdir(parents=True, exist_ok=True)
    solved = {}

    def meas(codes, word):
        if (tuple(codes), word) not in solved:
            _, vd, _, _ = acbench.run_states([(c, word) for c in codes], folder, f"w{word}",
                                             band=False, netlists=netlists)
            solved[tuple(codes), word] = math.sqrt(2.0) * vd[:, 0]
        return solved[tuple(codes), word]

    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    rec = trimproc.run_trim(meas)
    after = measure.code_errors(trimproc.TRIM_CODES, meas(list(trimproc.TRIM_CODES), rec.word))
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"word": rec.word,
            "imbalance_db": rec.imbalance_before_db,
            "imbalance_after_db": rec.imbalance_after_db,
            "quad_before_deg": rec.quad_before_deg,
            "quad_deg": rec.quad_error_deg,
            "rms_phase_deg": after.rms_phase_deg,
            "rms_amp_db": after.rms_amp_db,
            "measurements": rec.n_measurements,
            "cpu_s": (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)}


def cmd_run(only=()):
    folder = acbench._folder()
    sources = [acbench._env_path("SIGNOFF_NETLIST"), ROOT / "circuits/arivec.spice"]
    texts = [p.read_text() for p in sources]
    names = set()
    for t in texts:
        names |= {c.split()[1].lower() for _, c in cards(t) if c.lower().startswith(".subckt")}
    seed = os.environ.get("SIGNOFF_SEED", "")
    groups = GROUPS if seed else ("all",)       # the nominal die has no mismatch to split
    if only:
        groups = [g for g in groups if g in only]
    result = {"seed": int(seed) if seed else None, "groups": {}}
    for g in groups:
        sub = folder / g
        sub.mkdir(parents=True, exist_ok=True)
        files = []
        for p, t in zip(sources, texts):
            f = sub / p.name
            f.write_text(rewrite(t, g, names))
            files.append(f)
        r = trim_group(sub, files)
        result["groups"][g] = r
        for key in ("word", "imbalance_db", "quad_deg", "rms_phase_deg", "rms_amp_db"):
            print(f"{g}_{key} = {r[key]:.6g}")
    where = placement(texts)
    result["placement"] = {g: [[b, m, n] for (b, m), n in sorted(d.items())]
                           for g, d in where.items()}
    (folder / "budget.json").write_text(json.dumps(result, indent=1) + "\n")
    return 0


#---- aggregation -------------------------------------------------------------

def aggregate(samples):
    """Statistics over the seeds. samples: one {group: figures} a seed, every group in each.
    Returns {group: stats} and the sums of the group variances against the all-groups ones."""
    if len(samples) < 2:
        raise BudgetError(f"{len(samples)} sample(s): a standard deviation needs two or more")
    for i, s in enumerate(samples):
        missing = [g for g in GROUPS if g not in s]
        if missing:
            raise BudgetError(f"sample {i + 1} has no result for {', '.join(missing)}")

    def col(g, key):
        return np.array([float(s[g][key]) for s in samples])

    var_all = {k: float(np.var(col("all", k), ddof=1)) for k in ("imbalance_db", "quad_deg")}
    stats = {}
    for g in GROUPS:
        imb, quad, word = col(g, "imbalance_db"), col(g, "quad_deg"), col(g, "word")
        v_imb, v_quad = float(np.var(imb, ddof=1)), float(np.var(quad, ddof=1))
        stats[g] = {
            "sigma_imbalance_db": math.sqrt(v_imb),
            "share_imbalance": v_imb / var_all["imbalance_db"] if var_all["imbalance_db"] else
            math.nan,
            "mean_imbalance_db": float(imb.mean()),
            "sigma_quad_deg": math.sqrt(v_quad),
            "share_quad": v_quad / var_all["quad_deg"] if var_all["quad_deg"] else math.nan,
            "mean_quad_deg": float(quad.mean()),
            "word_mean": float(word.mean()),
            "word_sigma": float(word.std(ddof=1)),
            "word_min": int(word.min()),
            "word_max": int(word.max()),
            "rms_phase_mean_deg": float(col(g, "rms_phase_deg").mean()),
            "rms_phase_max_deg": float(col(g, "rms_phase_deg").max()),
            "rms_amp_mean_db": float(col(g, "rms_amp_db").mean()),
            "rms_amp_max_db": float(col(g, "rms_amp_db").max()),
        }
    sums = {}
    for k, key in (("imbalance_db", "share_imbalance"), ("quad_deg", "share_quad")):
        sums[k] = {"sum_of_groups": sum(stats[g][key] for g in GROUPS[1:]) * var_all[k],
                   "all": var_all[k]}
    return stats, sums


def load_run(run_dir, n_samples):
    """The nominal record and the n_samples seeds' records of a `make budget` run: its two
    signoff runs, nominal/ and mc/ under run_dir."""
    run_dir = Path(run_dir)
    paths = [run_dir / "nominal/spec/budget/tt"] + [run_dir / f"mc/spec/budget/tt_sample_{i}"
                                                     for i in range(1, n_samples + 1)]
    recs = []
    for folder in paths:
        f = folder / "budget.json"
        if not f.is_file():
            raise BudgetError(f"{f}: missing (a failed or unfinished run)")
        recs.append(json.loads(f.read_text()))
    return recs[0], recs[1:]


def report(nominal, samples):
    """The budget as markdown tables."""
    stats, sums = aggregate([s["groups"] for s in samples])
    nom = nominal["groups"]["all"]
    cpu = sum(r["cpu_s"] for s in samples for r in s["groups"].values()) + nom["cpu_s"]
    lines = [f"Nominal die: word {nom['word']}, imbalance {nom['imbalance_db']:+.3f} dB, "
             f"quadrature error {nom['quad_deg']:+.3f} deg, RMS phase {nom['rms_phase_deg']:.3f}"
             f" deg and amplitude {nom['rms_amp_db']:.3f} dB after trim.",
             f"Seeds: {len(samples)}. ngspice CPU time: {cpu / 60:.1f} min.", "",
             "| group | sigma imbalance, dB | share | sigma quadrature, deg | share | word mean "
             "| word sigma | word range | RMS phase after trim, mean / max, deg | RMS amplitude "
             "after trim, mean / max, dB |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for g in GROUPS[1:] + GROUPS[:1]:
        s = stats[g]
        lines.append(
            f"| {TITLES[g]} | {s['sigma_imbalance_db']:.3f} | {100 * s['share_imbalance']:.0f} % "
            f"| {s['sigma_quad_deg']:.3f} | {100 * s['share_quad']:.0f} % | {s['word_mean']:.2f} "
            f"| {s['word_sigma']:.2f} | {s['word_min']} to {s['word_max']} "
            f"| {s['rms_phase_mean_deg']:.3f} / {s['rms_phase_max_deg']:.3f} "
            f"| {s['rms_amp_mean_db']:.3f} / {s['rms_amp_max_db']:.3f} |")
    lines += ["", "| variance | sum of the five groups | all groups | ratio |", "|---|---|---|---|"]
    for k, unit in (("imbalance_db", "dB^2"), ("quad_deg", "deg^2")):
        a, b = sums[k]["sum_of_groups"], sums[k]["all"]
        lines.append(f"| {k.split('_')[0]}, {unit} | {a:.4g} | {b:.4g} | {a / b:.2f} |")
    lines += ["", "| group | block | model | placed devices |", "|---|---|---|---|"]
    for g, rows in nominal["placement"].items():
        for b, m, n in rows:
            lines.append(f"| {g} | {b} | {m} | {n} |")
    return "\n".join(lines) + "\n"


def cmd_report(run_dir, n_samples):
    nominal, samples = load_run(run_dir, n_samples)
    text = report(nominal, samples)
    (Path(run_dir) / "budget.md").write_text(text)
    print(text, end="")
    return 0


def main(argv):
    try:
        if argv[:1] == ["run"] and set(argv[1:]) <= set(GROUPS):
            return cmd_run(argv[1:])
        if len(argv) == 3 and argv[0] == "report":
            return cmd_report(argv[1], int(argv[2]))
    except (BudgetError, acbench.BenchError, measure.MeasurementError, trimproc.TrimError,
            ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"usage: python3 -m arivec.budget run [GROUP ...] | report RUN_DIR SAMPLES\n"
          f"groups: {' '.join(GROUPS)}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
###############################################################################
# strips.py  Steering straps and base lines as resistor ladders
###############################################################################
# The extraction is capacitance only, so the DC drop along a steering node or a base line,
# where a millivolt moves a cell's share by about 4 %, is absent from it. This splits each
# steering net and each steering base net of the extracted core at its devices and joins the
# pieces with the resistance of the drawn wires, from the geometry that layout/vga_core.py
# writes beside the GDS. The base lines' series resistance also sets the RF impedance at each
# steering base, between the device and the base driver's decoupling, so the lines' capacitance
# stays lumped on the port node as the extraction gives it.
import argparse
import json
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

#---- kit values (typical) ----------------------------------------------------
# Sheet resistance in ohm per square and via resistance in ohm per cut, from the typical
# corner of the kit's Magic extraction rules ("resist" and "contact" lines). The one netlist
# serves every corner. The kit's high corner is 17 % up on Metal2 to Metal5, 17 and 36 % on the
# top metals and 2.2 times on Via1 to Via4.
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT_R = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

SUBCKT = "vga_core"
PORTS = {"b": "bon", "d": "boff"}


class LadderError(ValueError):
    """A netlist or a geometry that the ladder cannot be built on."""


def wire(layer, length, width):
    if layer not in SHEET:
        raise LadderError(f"no sheet resistance for {layer!r}")
    if width <= 0 or length < 0:
        raise LadderError(f"{layer} wire of {length} x {width} um")
    return SHEET[layer] * length / width


def cuts(counts):
    """Series resistance of via arrays {layer: cuts}."""
    total = 0.0
    for layer, n in counts.items():
        if layer not in CUT_R:
            raise LadderError(f"no via resistance for {layer!r}")
        if n < 1:
            raise LadderError(f"{layer} array of {n} cuts")
        total += CUT_R[layer] / n
    return total


def parallel(layers, length):
    """Layers {name: width} side by side over one length, joined at both ends."""
    return 1.0 / sum(1.0 / wire(name, length, width) for name, width in layers.items())


def strap(geo, xa, xb):
    """The strap from xa to xb: its layers in parallel, piece by piece, with each layer left
    out over its gaps [x1, x2]."""
    layers = geo["strap"]["layers"]
    gaps = geo["strap"].get("gaps", {})
    cuts_x = sorted({xa, xb} | {x for spans in gaps.values() for span in spans for x in span
                                if xa < x < xb})
    total = 0.0
    for a, b in zip(cuts_x, cuts_x[1:]):
        mid = (a + b) / 2
        present = {name: w for name, w in layers.items()
                   if not any(g[0] <= mid <= g[1] for g in gaps.get(name, []))}
        if not present:
            raise LadderError(f"strap has no layer from {a} to {b} um")
        total += parallel(present, b - a)
    return total


def port_name(net, group):
    if net == "bt":
        return f"btrim_{group}"
    return f"{PORTS[net[0]]}_{group}{net[1]}"


#---- netlist -----------------------------------------------------------------
class Device:
    """An npn13G2 line of the extracted core: c b e sub npn13g2 nx=N ..."""

    def __init__(self, index, tokens):
        self.index = index
        self.tokens = tokens
        self.name = tokens[0]
        self.c, self.b, self.e = (t.lower() for t in tokens[1:4])
        nx = [t for t in tokens[6:] if t.lower().startswith("nx=")]
        if len(nx) != 1:
            raise LadderError(f"{self.name}: no nx")
        self.nx = int(float(nx[0].split("=", 1)[1]))


def read_core(text):
    """The lines of the netlist, the span of the core's subcircuit and its HBTs."""
    lines = text.splitlines()
    start = end = None
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == SUBCKT:
            start = i
        elif start is not None and tok and tok[0].lower() == ".ends":
            end = i
            break
    if start is None or end is None:
        raise LadderError(f"no subcircuit {SUBCKT} in the netlist")
    devices = []
    for i in range(start + 1, end):
        tok = lines[i].split()
        if len(tok) >= 6 and tok[0][0] in "xX" and tok[5].lower() == "npn13g2":
            devices.append(Device(i, tok))
    return lines, start, end, devices


#---- ladders -----------------------------------------------------------------
class Ladder:
    def __init__(self):
        self.resistors = []
        self.taps = {}              # (line, terminal) -> node

    def add(self, a, b, ohms, what):
        if ohms <= 0:
            raise LadderError(f"{what}: {ohms} ohm")
        self.resistors.append((a, b, ohms, what))


def assign(row_devices, geo_devices, steer, out, group):
    """Pair every drawn device of a row with one netlist device of the same collector, base
    line and Nx. Identical devices on identical nets (QO4A and QO4B, QD4A and QD4B, the four
    trim instances) can't be told apart and are paired in netlist order, which is either way
    the same circuit."""
    pool = defaultdict(list)
    for dev in row_devices:
        pool[(dev.c, dev.b, dev.nx)].append(dev)
    pairs = []
    for g in geo_devices:
        key = (out if g["collector"] == "out" else "vdd", port_name(g["base"], group), g["nx"])
        if not pool[key]:
            raise LadderError(f"{steer}: no device for {g['name']} (collector {key[0]}, base "
                              f"{key[1]}, nx {key[2]})")
        pairs.append((g, pool[key].pop(0)))
    extra = [d.name for devs in pool.values() for d in devs]
    if extra:
        raise LadderError(f"{steer}: devices not in the drawing: {', '.join(extra)}")
    return pairs


def steering_ladder(lad, geo, pairs, steer, inputs):
    """Feed, strap and one via column per emitter, with a tap node on each device's emitter
    (the device's own Metal2, which joins its emitters and nothing else). A device's columns
    are lumped at its centre. The net's own name stays on the input device's collector."""
    if len(inputs) != 5:
        raise LadderError(f"{steer}: {len(inputs)} input devices with their collector on it, not 5")
    column = cuts(geo["column"])
    centres = [sum(g["emitters"]) / len(g["emitters"]) for g, _ in pairs]
    feed = [i for i, (g, _) in enumerate(pairs) if g["name"] == geo["feed"]["device"]]
    if len(feed) != 1:
        raise LadderError(f"feed device {geo['feed']['device']} not in the row")
    for i, (g, dev) in enumerate(pairs):
        lad.taps[(dev.index, 3)] = f"{steer}_e{i}"
        lad.add(f"{steer}_e{i}", f"{steer}_u{i}", column / g["nx"], f"{steer} {g['name']} columns")
        if i:
            lad.add(f"{steer}_u{i - 1}", f"{steer}_u{i}", strap(geo, centres[i - 1], centres[i]),
                    f"{steer} strap")
    r_feed = cuts(geo["feed"]["cuts"]) + sum(wire(*w) for w in geo["feed"]["wires"])
    lad.add(steer, f"{steer}_u{feed[0]}", r_feed, f"{steer} feed")


def base_ladders(lad, geo, rows):
    """Each base line from its devices' straps along the row to its riser, and each riser up to
    the port's label."""
    base = geo["base"]
    junctions = defaultdict(list)        # port -> [(y, node)]
    for r, (row, pairs) in enumerate(rows):
        group = row["group"]
        by_line = defaultdict(list)
        for i, (g, dev) in enumerate(pairs):
            by_line[g["base"]].append((sum(g["emitters"]) / len(g["emitters"]), i, g, dev))
        for net, devs in by_line.items():
            line = base["lines"][net]
            stack = {layer: line["width"] for layer in base["stack_layers"]}
            port = port_name(net, group)
            strap = wire(base["strap_layer"], line["strap_length"], base["strap_width"]) + \
                cuts(base["strap_cuts"])
            devs.sort(key=lambda t: t[0])
            for j, (x, i, g, dev) in enumerate(devs):
                tap, node = f"{port}_r{r}_b{i}", f"{port}_r{r}_l{i}"
                lad.taps[(dev.index, 2)] = tap
                lad.add(tap, node, strap, f"{port} row {r} {g['name']} strap")
                if j:
                    lad.add(f"{port}_r{r}_l{devs[j - 1][1]}", node,
                            parallel(stack, x - devs[j - 1][0]), f"{port} row {r} line")
            x_last, i_last = devs[-1][0], devs[-1][1]
            junction = f"{port}_r{r}"
            # stacked to short of the first riser, then the bottom layer alone to its own
            lad.add(f"{port}_r{r}_l{i_last}", junction,
                    parallel(stack, line["stack_end"] - x_last) +
                    wire(base["line_layer"], line["riser_x"] - line["stack_end"], line["width"]) +
                    cuts(base["riser_cuts"]), f"{port} row {r} line to riser")
            junctions[port].append((row["y0"] + line["y"], junction))
    for port, nodes in junctions.items():
        group = port[-2] if port[-1].isdigit() else port[-1]
        y_port = base["ports"][group]
        nodes.sort(key=lambda t: -t[0])
        above_y, above = y_port, port
        for y, node in nodes:
            risers = {layer: base["riser_width"] for layer in base["riser_layers"]}
            lad.add(above, node, parallel(risers, abs(above_y - y)), f"{port} riser")
            above_y, above = y, node


def build(geo, text):
    """The netlist with the ladders in place, and the ladder."""
    lines, start, end, devices = read_core(text)
    nets = {t.lower() for line in lines[start:end] for t in line.split()[1:]}
    lad = Ladder()
    rows = []
    for row in geo["rows"]:
        steer = f"{row['vga']}_s{row['side']}"
        if steer not in nets:
            raise LadderError(f"no steering net {steer} in the netlist")
        steering = [d for d in devices if d.e == steer]
        inputs = [d for d in devices if d.c == steer]
        pairs = assign(steering, geo["devices"], steer, f"out{row['side']}", row["group"])
        steering_ladder(lad, geo, pairs, steer, inputs)
        rows.append((row, pairs))
    base_ladders(lad, geo, rows)

    # the ladder joins the netlist at each steering net and base port; every other node is new
    ends = {f"{row['vga']}_s{row['side']}" for row, _ in rows}
    ends |= {port_name(g["base"], row["group"]) for row, pairs in rows for g, _ in pairs}
    new_nodes = {n for a, b, _, _ in lad.resistors for n in (a, b)} - ends
    clash = new_nodes & nets
    if clash:
        raise LadderError(f"ladder nodes already in the netlist: {', '.join(sorted(clash))}")
    for (index, terminal), node in lad.taps.items():
        tok = lines[index].split()
        tok[terminal] = node
        lines[index] = " ".join(tok)
    cards = [f"* strap and base-line ladders, layout/strips.py: {len(lad.resistors)} resistors"]
    cards += [f"Rlad{k} {a} {b} {ohms:.9g}" for k, (a, b, ohms, _) in enumerate(lad.resistors)]
    lines[end:end] = cards
    return "\n".join(lines) + "\n", lad


#---- DC drop at the full word ------------------------------------------------
MODELS = ["cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ",
          "cornerCAP.lib cap_typ", "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_tt"]

# I+ on at word 31, Q at word 0, the trim cells 21 mV under vhi (about the typical die's word 17,
# 20 mV); rails as the bias tree sets them at 2.5 V.
VHI = 2.2
DROP_DECK = """\
* strap drop of the extracted core at the full word, typical corner
{models}
.temp 27
.option reltol=1e-4
.include {netlist}
Xcore ip in qp qn outp outn vdd vss tail_i tail_q sel_i sel_ib sel_q sel_qb
+ vhi vhi vhi vhi vhi vlo vlo vlo vlo vlo  vlo vlo vlo vlo vlo vhi vhi vhi vhi vhi
+ btrim btrim vga_core
Vdd    vdd    0  2.5
Vss    vss    0  0
Vhi    vhi    0  {vhi}
Vlo    vlo    0  1.85
Vtrim  btrim  0  2.179
Vcm    ip     0  1.45
Vin    in     ip 0
Vqp    qp     ip 0
Vqn    qn     ip 0
Voutp  outp   0  2.2
Voutn  outn   outp 0
Vseli  sel_i  0  0
Vselib sel_ib 0  2.5
Vselq  sel_q  0  0
Vselqb sel_qb 0  2.5
Itaili tail_i 0  10m
Itailq tail_q 0  10m
.control
op
print {nodes} > {out}
.endc
.end
"""


def drop(geo, netlist, folder):
    """Simulated drops of the I+ rows at the full word, in volts: {steering net: (spread of
    the out emitters, spread of the out devices' V_BE, strap from the feed to its far end,
    largest base-line drop of an out device, or None where the netlist has no base ladders)}."""
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    init = ["set num_threads=1"] + [f"osdi {p}" for p in sorted((models / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    devices = geo["devices"]
    feed = [i for i, g in enumerate(devices) if g["name"] == geo["feed"]["device"]][0]
    outs = [i for i, g in enumerate(devices) if g["collector"] == "out"]
    rows = [(r, row) for r, row in enumerate(geo["rows"]) if row["vga"] == "xvip"]
    with_base = "_r0_b" in netlist.read_text()
    probes = {}
    for r, row in rows:
        steer = f"{row['vga']}_s{row['side']}"
        probes[steer] = {
            "e": [f"{steer}_e{i}" for i in outs],
            "b": [f"{port_name(devices[i]['base'], row['group'])}_r{r}_b{i}" for i in outs]
            if with_base else [],
            "u": [f"{steer}_u{feed}", f"{steer}_u0", f"{steer}_u{len(devices) - 1}"]}
    nodes = [n for p in probes.values() for group in p.values() for n in group]
    out = folder / "drop.txt"
    deck = DROP_DECK.format(
        models="\n".join(f".lib {models / 'models' / m}" for m in MODELS), netlist=netlist,
        nodes=" ".join(f"v(xcore.{n})" for n in nodes), out=out.name, vhi=VHI)
    (folder / "drop.sp").write_text(deck)
    if out.exists():
        out.unlink()
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    run = subprocess.run(["ngspice", "-b", "drop.sp"], cwd=folder, env=env, capture_output=True,
                         text=True)
    (folder / "drop.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not out.exists() or re.search(r"(?im)^\s*error", run.stdout):
        raise LadderError(f"ngspice failed, see {folder / 'drop.log'}")
    values = {}
    for line in out.read_text().splitlines():
        m = re.match(r"\s*v\(xcore\.([^)]+)\)\s*=\s*(\S+)", line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in nodes if n.lower() not in values]
    if missing:
        raise LadderError(f"no voltage for {', '.join(missing[:3])} in {out}")
    result = {}
    for steer, p in probes.items():
        e = [values[n] for n in p["e"]]
        b = [values[n] for n in p["b"]] or [VHI] * len(e)
        vbe = [vb - ve for vb, ve in zip(b, e)]
        u_feed, u_left, u_right = (values[n] for n in p["u"])
        result[steer] = (max(e) - min(e), max(vbe) - min(vbe),
                         max(u_left, u_right) - u_feed, VHI - min(b) if p["b"] else None)
    return result


#---- main --------------------------------------------------------------------
def main(argv):
    ap = argparse.ArgumentParser(description="Steering straps and base lines as resistor ladders.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("ladder", help="write the extracted netlist with the ladders")
    a.add_argument("geometry")
    a.add_argument("netlist")
    a.add_argument("out")
    b = sub.add_parser("drop", help="simulated drop along the I+ straps at the full word (tt)")
    b.add_argument("geometry")
    b.add_argument("netlist")
    b.add_argument("--out", default="build/strips")
    args = ap.parse_args(argv)
    try:
        geo = json.loads(Path(args.geometry).read_text())
        if args.cmd == "ladder":
            text, lad = build(geo, Path(args.netlist).read_text())
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(text)
            print(f"wrote {args.out}: {len(lad.resistors)} ladder resistors, "
                  f"{len(lad.taps)} device terminals moved")
            return 0
        print("full word at tt, simulated on the extracted core with the ladders (mV):")
        print(f"{'node':10s} {'out emitters':>13s} {'out V_BE':>9s} {'strap':>6s} {'base line':>12s}")
        for steer, v in drop(geo, Path(args.netlist).resolve(), Path(args.out)).items():
            base = "as extracted" if v[3] is None else f"{v[3] * 1e3:.3f}"
            print(f"{steer:10s} {v[0] * 1e3:13.3f} {v[1] * 1e3:9.3f} {v[2] * 1e3:6.3f} "
                  f"{base:>12s}")
        return 0
    except (OSError, KeyError, json.JSONDecodeError, LadderError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

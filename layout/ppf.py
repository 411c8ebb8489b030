#!/usr/bin/env python3
###############################################################################
# ppf.py  Layout of the polyphase filter on the kit's PCells
###############################################################################
# Two stages of four branches. A branch is its R (turned, body along x) beside its cross C, the
# C's top plate reached over the R on TopMetal1; all four branches of a stage are translations
# of one (one orientation, equal pitch). A stage's four input nodes run as TopMetal1 buses
# between vss shields, and every branch reaches its buses by two Metal4 taps of one length that
# cross all four buses and contact their own: each branch's R and cross C are wired the same
# way whatever node they take. The stage-1 outputs reach the stage-2 buses by taps of the same
# kind. Over the input buses a vss strip on Metal5 lies over each tap, between it and the
# buses, so that inp, inn and cm meet through the cm resistors alone, as in the schematic: their
# 1 kohm is small beside a few fF of crossings at 10 GHz, and the model bench fits them
# (arivec/modelbench.py, fit_ppf). Over the stage-1 outputs the taps cross the buses bare: a
# strip there loads each stage-1 output with 20 fF more.
#
# The filter is compact, on an 18 um pitch: every um of a stage-1 bus loads the stage-1 outputs,
# where 25 fF costs 0.3 dB of the PPF's gain. Its four outputs fan out on Metal5 to the core's
# trunk pitch, each to the height of its trunk in the core at the right edge
# (layout/vga_core.py's core(): the PPF stands along the core's left edge, its y origin on the
# core's). The routes are of one length: the two inner ones overshoot their height and turn back.
import argparse
import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes each PCell's preprocessed source to the temporary folder under
# a fixed name and deletes it: two drawings that start at once (signoff builds its faults in
# parallel) delete each other's files. This one keeps its own folder.
tempfile.tempdir = tempfile.mkdtemp(prefix="ppf-pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vga_core as core   # noqa: E402  (loads the kit's PCell library SG13_dev)

#---- layers ------------------------------------------------------------------
METAL = dict(core.METAL, tm1=(126, 0))
TOPVIA1 = (125, 0)
PIN = core.PIN
TEXT = core.TEXT

#---- design rules (um) -------------------------------------------------------
TV1_W = 0.42          # TV1.a
TV1_S = 0.42          # TV1.b
TV1_ENC = 0.42        # TV1.d (TopMetal1); TV1.c asks 0.1 of Metal5
TM1_W = 1.64          # TM1.a
TM1_S = 1.64          # TM1.b
M5_S_PLATE = 1.0      # M5.f asks 0.6 beside a plate over 10 um wide; 1.0 for the small ones too
M5_S_STRIP = 0.6      # a vss strip's hole round a bus contact, and the least gap between strips
                      # (M5.f: strips merge past 5 um)
STRIP_MIN = 1.0       # narrower strip remnants between two holes are dropped (M5.a 0.2)
HEAD_ENC = 0.03       # via column along a 0.3 um head bar: V1.c1 0.05 is met across the bar

#---- PCell geometry (um, from the instance origin, before rotation) ----------
RPPD_HEAD = (0.13, 0.43)   # rppd head Metal1 beyond each end of the body
RPPD_PSD = 0.61            # pSD beyond each end of the body (the PCell's outline)
MIM_M5 = 0.6               # Metal5 bottom plate beyond the MIM (MIM.c)

#---- devices (circuits/ppf.spice) --------------------------------------------
STAGES = [
    # R w, l and C side of each stage's four branches; the C's top plate is reached by a
    # TopMetal1 strip above the R, from y0 to y1 over the slot's bottom (TM1.a 1.64)
    {"r": ("8u", "2.81u"), "c": "12.53u", "strip": (9.5, 12.5)},
    {"r": ("4u", "2.81u"), "c": "6.69u", "strip": (5.3, 7.3)},
]
RCM = ("2u", "7.42u")

#---- floorplan (um) ----------------------------------------------------------
PITCH = 18.0          # slot pitch of both stages: the stage-1 C (13.73 of Metal5) and, between
                      # slots, an input and its cm resistor's tap
TAP_W = 2.0           # Metal4 tap height; taps of different nodes lie 1.3 or more apart (M4.e 0.24)
BUS_W = 1.64          # TopMetal1 bus width (TM1.a), a TopVia1 at each tap; 0.7 ohm over 54 um,
                      # the longest way between two taps of a bus
BUS_GAP = TM1_S       # bus to shield (TM1.b)
R_X = 0.6             # branch edge to the R's outline and to the top plate's TopVia1 pad
R_Y = MIM_M5          # slot bottom (the C's bottom plate) to the R's body
R_C = 0.5             # R's outline to the C's bottom plate (Metal5 tab over the R's head)
TV1_PAD = 2.1         # Metal5 and TopMetal1 pad for the C's top plate, 2 TopVia1 across (TV1.d)
STRAP_W = 1.4         # Metal5 tab and Metal4 strap on the C's bottom plate, at the right
BRANCH_GAP = 1.5      # a bus region's last shield to its branches: 2.1 to the TopMetal1 pads
                      # (TM1.b 1.64)
S1_OUT_Y = 10.3       # stage-1 output tap over the slot's bottom, across the stage-2 buses,
                      # 2.0 above the stage-2 C tap
OUT_Y = 3.9           # stage-2 output from its strap, mid plate
OUT_W = 1.0           # Metal5 fan-out; 7 ohm in series with the VGA inputs
OUT_COL = 10.0        # fan-out columns apart: an inner route's two legs then shield each other
                      # no more than the outer routes are shielded, and the four extracted
                      # loads agree within 0.01 fF (3.0 left the inner ones 0.8 fF lighter)
ENTRY_Y = 1.3         # an input's tap over the bottom of the slot above it; its cm resistor's
                      # body 2.0 below (M4.e 0.24 between the taps)
RCM_ROOM = 10.5       # left edge to the first shield: the cm resistors and their head stacks
SPAN_TOP = 14.0       # first slot's bottom to the buses' top end, over its taps' strips
SPAN_BOT = 7.0        # last slot's bottom to the buses' bottom end, below the cm join
RAIL_H = 3.0          # vss rail on TopMetal1 that joins the shields, TM1.b 1.64 above the buses
STRIP_M = 1.0         # vss strip beyond its tap on either side: the strips of near taps meet

# Node k of a stage's input is its bus k: stage 1 takes inp, cm, inn, cm (phases 0, 90, 180,
# 270), stage 2 the stage-1 outputs s1_0..s1_3. Branch j takes its R from bus j and its C from
# bus j + 1 (mod 4). Both stages have the slot order of the core's trunks (ip, in, qp, qn are
# nodes 0, 2, 3, 1, top to bottom). Across the stage-2 buses each stage-1 output then runs
# beside the C tap of the next node, so every pair of neighbouring nodes couples alike; inp
# feeds slots 0 and 2 and inn slots 1 and 3 in the same way, and the two cm resistors are
# translations of each other.
OUTPUTS = {0: "ip", 2: "in", 3: "qp", 1: "qn"}


def um(x):
    return core.um(x)


def parse_um(text):
    return float(text.rstrip("u"))


class Drawing(core.Drawing):
    """The core's primitives, with TopMetal1 and TopVia1, and the taps' vss strips."""

    def __init__(self, name):
        super().__init__(name)
        self.strips, self.holes = [], []

    def tv1(self, x1, y1, x2, y2):
        """Metal5 and TopMetal1 pads with TopVia1s, enclosed by TV1.d on TopMetal1."""
        self.box(METAL[5], x1, y1, x2, y2)
        self.box(METAL["tm1"], x1, y1, x2, y2)
        self.cuts(TOPVIA1, x1, y1, x2, y2, TV1_W, TV1_S, TV1_ENC)

    def label_on(self, layer, text, x1, y1, x2, y2):
        self.box((layer[0], PIN), x1, y1, x2, y2)
        t = core.db.Text(text, core.db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        self.top.shapes(self.layout.layer(layer[0], TEXT)).insert(t)

    def rppd(self, x, y, w, l):
        """An rppd turned by 90 deg, body along x: outline's left edge at x, body from y to
        y + w. Returns the x spans of its left and right heads (Metal1, 0.3 um wide)."""
        lv = parse_um(l)
        key = ("rppd", w, l)
        if key not in self.pcells:
            cell = self.layout.create_cell("rppd", "SG13_dev", {"w": w, "l": l, "b": 0})
            if cell is None:
                raise RuntimeError(f"PCell rppd w={w} l={l} not found in SG13_dev")
            self.pcells[key] = cell
        ox = x + lv + RPPD_PSD
        self.top.insert(core.db.CellInstArray(self.pcells[key].cell_index(),
                                              core.db.Trans(core.db.Trans.R90, um(ox), um(y))))
        left = (ox - lv - RPPD_HEAD[1], ox - lv - RPPD_HEAD[0])
        right = (ox + RPPD_HEAD[0], ox + RPPD_HEAD[1])
        return left, right

    def head_stack(self, xs, y1, y2, upper=4):
        """Vias along a head bar, Metal1 to Metal`upper`."""
        self.via(1, upper, xs[0], y1 + 0.2, xs[1], y2 - 0.2, HEAD_ENC)


#---- buses -------------------------------------------------------------------
BUS_PITCH = BUS_W + 2 * BUS_GAP + TM1_W
BUS_REGION = TM1_W + 4 * BUS_PITCH


def bus_x(xb, k):
    """Left edge of bus k of a bus region that starts at xb: shield, gap, bus, gap, shield..."""
    return xb + TM1_W + BUS_GAP + k * BUS_PITCH


def shield_x(xb, k):
    return xb + k * BUS_PITCH


def bus_region(d, xb, y_bot, y_top, rail_y):
    """Four TopMetal1 buses between five vss shields; the shields rise to the rail."""
    for k in range(4):
        x = bus_x(xb, k)
        d.box(METAL["tm1"], x, y_bot, x + BUS_W, y_top)
    for k in range(5):
        d.box(METAL["tm1"], shield_x(xb, k), y_bot, shield_x(xb, k) + TM1_W, rail_y + RAIL_H)


def contact(d, x, y):
    """Metal4 at height y up to the bus whose left edge is x: Via4, Metal5 pad, TopVia1."""
    box = (x, y - TAP_W / 2, x + BUS_W, y + TAP_W / 2)
    d.cuts(core.VIA[4], *box, core.VIA_W, core.VIA_S, core.VIA_ENC)
    d.tv1(*box)
    d.holes.append(box)


def tap(d, xb, k, y, x_end, strip=False):
    """A Metal4 tap at height y from the bus region's left edge to x_end, across all four buses,
    joined to bus k; under a vss strip where asked."""
    d.box(METAL[4], min(xb, x_end), y - TAP_W / 2, max(xb + BUS_REGION, x_end), y + TAP_W / 2)
    contact(d, bus_x(xb, k), y)
    if strip:
        d.strips.append((xb, y))


def strips(d):
    """The Metal5 vss strips over the taps that asked for one, less a hole round each bus
    contact, each merged piece tied up to the shields above it by TopVia1."""
    m5 = d.layout.layer(*METAL[5])
    r = core.db.Region()
    for xb, y in d.strips:
        r.insert(core.db.Box(um(xb), um(y - TAP_W / 2 - STRIP_M), um(xb + BUS_REGION),
                             um(y + TAP_W / 2 + STRIP_M)))
    r = r.merged().sized(um(M5_S_STRIP)).merged().sized(-um(M5_S_STRIP))  # gaps under M5.f closed
    for piece in r.each():
        bb = piece.bbox()
        x0, y1, y2 = bb.left / 1000, bb.bottom / 1000, bb.top / 1000
        for k in range(5):
            x = shield_x(x0, k)
            d.cuts(TOPVIA1, x, y1, x + TM1_W, y2, TV1_W, TV1_S, TV1_ENC)
    for x1, y1, x2, y2 in d.holes:
        r -= core.db.Region(core.db.Box(um(x1 - M5_S_STRIP), um(y1 - M5_S_STRIP),
                                        um(x2 + M5_S_STRIP), um(y2 + M5_S_STRIP)))
    half = um(STRIP_MIN / 2)
    d.top.shapes(m5).insert(r.sized(-half).sized(half))       # no sliver between two holes


#---- branch ------------------------------------------------------------------
def branch(d, x0, yb, stage):
    """R and its cross C from the branch edge x0, the C's bottom plate from yb. Returns the
    heights of the R and C taps and the x span of the output's strap."""
    w, l = STAGES[stage]["r"]
    wv, lv = parse_um(w), parse_um(l)
    c = STAGES[stage]["c"]
    cs = parse_um(c)
    s0, s1 = STAGES[stage]["strip"]

    # R: input head on the left; the output head's stack reaches the C's bottom plate on Metal5
    ry = yb + R_Y
    left, right = d.rppd(x0 + R_X, ry, w, l)
    d.head_stack(left, ry, ry + wv)
    d.head_stack(right, ry, ry + wv, upper=5)
    y_r = ry + wv / 2

    # C: bottom plate from yb, R_C right of the R's outline
    cx = x0 + R_X + lv + 2 * RPPD_PSD + R_C + MIM_M5
    cy = yb + MIM_M5
    d.pcell("cmim", cx, cy, w=c, l=c)
    d.box(METAL[5], right[0], ry + 0.2, cx - MIM_M5 + 0.01, ry + wv - 0.2)

    # top plate: the TopMetal1 strip from the TopVia1 pad over the branch edge
    pad_x = x0 + R_X
    y_c = yb + (s0 + s1) / 2
    d.tv1(pad_x, yb + s0, pad_x + TV1_PAD, yb + s1)
    d.cuts(core.VIA[4], pad_x, y_c - TAP_W / 2, pad_x + TV1_PAD, y_c + TAP_W / 2, core.VIA_W,
           core.VIA_S, core.VIA_ENC)
    d.box(METAL["tm1"], pad_x, yb + s0, cx + 1.0, yb + s1)

    # output node: a Metal5 tab on the bottom plate's right edge, Via4 to the Metal4 strap
    sx1 = cx + cs + MIM_M5 - 0.01
    sx2 = sx1 + STRAP_W
    plate = (yb, yb + cs + 2 * MIM_M5)
    d.box(METAL[5], sx1, plate[0], sx2, plate[1])
    d.box(METAL[4], sx1, plate[0], sx2, plate[1])
    d.cuts(core.VIA[4], sx1, plate[0], sx2, plate[1], core.VIA_W, core.VIA_S, core.VIA_ENC)
    return y_r, y_c, (sx1, sx2)


def branch_width(stage):
    lv = parse_um(STAGES[stage]["r"][1])
    cs = parse_um(STAGES[stage]["c"])
    return R_X + lv + 2 * RPPD_PSD + R_C + 2 * MIM_M5 + cs - 0.01 + STRAP_W


#---- outputs -----------------------------------------------------------------
def fan_out(d, starts, x0, faces):
    """Metal5 routes of one length from each stage-2 strap (net: (x, y)) to its trunk's height
    at the right edge. The farthest route turns once; a nearer one overshoots its height by
    half the difference and turns back. Returns the right edge and each route's length."""
    dys = {net: faces[net] - y for net, (_, y) in starts.items()}
    far = max(abs(v) for v in dys.values())
    cols = [x0 + OUT_COL * i for i in range(3)]
    edge = cols[-1] + OUT_COL
    lengths = {}
    h = OUT_W / 2
    for net, (x, y) in starts.items():
        dy, yt = dys[net], faces[net]
        sign = 1 if dy >= 0 else -1
        over = (far - abs(dy)) / 2
        if over < 1e-6:
            path = [(x, y), (cols[0], y), (cols[0], yt), (edge, yt)]
        else:
            path = [(x, y), (cols[1], y), (cols[1], yt + sign * over),
                    (cols[2], yt + sign * over), (cols[2], yt), (edge, yt)]
        for (xa, ya), (xb, yb) in zip(path, path[1:]):
            d.metal(5, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)
        d.label(5, net, edge - 1.0, yt - h, edge, yt + h)
        lengths[net] = sum(abs(xb - xa) + abs(yb - ya)
                           for (xa, ya), (xb, yb) in zip(path, path[1:]))
    return edge, lengths


#---- the filter --------------------------------------------------------------
def trunk_heights():
    """The centre height of each PPF output's trunk in the core, {node: y}."""
    heights = {}
    for net in OUTPUTS.values():
        ys = [-r * core.ROW_PITCH + core.TAP_Y for r, (_, _, n) in enumerate(core.ROWS) if n == net]
        heights[net] = (min(ys) + max(ys)) / 2
    return heights


def ppf(d):
    """Both stages, their buses, the cm resistors, the fan-out, the vss rail and the ports.
    Returns the figures that the report names."""
    faces = trunk_heights()
    slots = sorted(OUTPUTS, key=lambda j: -faces[OUTPUTS[j]])           # top to bottom
    # slot bottoms: the stage-2 outputs centred on the trunks, so that the fan-out is symmetric
    mid = sum(faces.values()) / 4
    ybs = [mid + (1.5 - pos) * PITCH - OUT_Y for pos in range(4)]
    y_top, y_bot = ybs[0] + SPAN_TOP, ybs[-1] - SPAN_BOT
    rail_y = y_top + TM1_S

    xb1 = RCM_ROOM
    x01 = xb1 + BUS_REGION + BRANCH_GAP
    xb2 = x01 + branch_width(0) + BRANCH_GAP
    x02 = xb2 + BUS_REGION + BRANCH_GAP

    bus_region(d, xb1, y_bot, y_top, rail_y)
    bus_region(d, xb2, y_bot, y_top, rail_y)

    # stage 1: taps from the input buses, outputs across the stage-2 buses
    for yb, j in zip(ybs, slots):
        y_r, y_c, (sx1, _) = branch(d, x01, yb, 0)
        tap(d, xb1, j, y_r, x01 + R_X + 0.5, strip=True)
        tap(d, xb1, (j + 1) % 4, y_c, x01 + R_X + TV1_PAD, strip=True)
        tap(d, xb2, j, yb + S1_OUT_Y, sx1)

    # stage 2: taps from the stage-1 buses, outputs fanned out to the trunks
    starts = {}
    for yb, j in zip(ybs, slots):
        y_r, y_c, (sx1, sx2) = branch(d, x02, yb, 1)
        tap(d, xb2, j, y_r, x02 + R_X + 0.5)
        tap(d, xb2, (j + 1) % 4, y_c, x02 + R_X + TV1_PAD)
        starts[OUTPUTS[j]] = (sx1, yb + OUT_Y)
    x_strap = max(x for x, _ in starts.values()) + STRAP_W
    edge, lengths = fan_out(d, starts, x_strap + OUT_COL, faces)

    # inputs: inp above slot 0's bottom, inn above slot 1's, each across the input buses to
    # its own; below each, its cm resistor from the input to a cm tap
    rw, rl = RCM
    for pos, (net, k) in ((0, ("inp", 0)), (1, ("inn", 2))):
        ye = ybs[pos] + ENTRY_Y
        tap(d, xb1, k, ye, 0.0, strip=True)
        d.label(4, net, 0.0, ye - TAP_W / 2, 1.0, ye + TAP_W / 2)
        ry = ye - TAP_W / 2 - 2.0 - parse_um(rw)
        left, right = d.rppd(0.5, ry, rw, rl)
        d.head_stack(left, ry, ry + parse_um(rw))
        d.head_stack(right, ry, ry + parse_um(rw))
        d.metal(4, left[0], ry + 0.2, left[1], ye)
        tap(d, xb1, k + 1, ry + parse_um(rw) / 2, right[0], strip=True)

    # cm: the two cm buses joined below the last slot, across the inn bus
    yj = y_bot + TAP_W / 2 + STRIP_M + 0.5
    x1, x3 = bus_x(xb1, 1), bus_x(xb1, 3)
    d.metal(4, x1, yj - TAP_W / 2, x3 + BUS_W, yj + TAP_W / 2)
    for x in (x1, x3):
        contact(d, x, yj)
    d.strips.append((xb1, yj))
    strips(d)

    # vss: the rail over both bus regions, tied to the substrate by a ptap under its left end
    d.box(METAL["tm1"], xb1, rail_y, xb2 + BUS_REGION, rail_y + RAIL_H)
    d.label_on(METAL["tm1"], "vss", xb1, rail_y, xb1 + TM1_W, rail_y + RAIL_H)
    px, py = xb1 + 0.3, rail_y + 0.5
    d.pcell("ptap1", px, py, w="2u", l="2u")
    d.via(1, 4, px + 0.2, py + 0.2, px + 1.8, py + 1.8)
    d.cuts(core.VIA[4], px + 0.2, py + 0.2, px + 1.8, py + 1.8, core.VIA_W, core.VIA_S,
           core.VIA_ENC)
    d.tv1(px, rail_y, px + 2.0, rail_y + RAIL_H)

    return {"pitch": PITCH, "bus": y_top - y_bot, "tap": BUS_REGION, "output run": lengths,
            "right edge": edge}


def main(argv):
    ap = argparse.ArgumentParser(description="Draw the polyphase filter.")
    ap.add_argument("gds", nargs="?", default="build/layout/ppf.gds")
    ap.add_argument("--png", help="also write a picture of the layout")
    args = ap.parse_args(argv)
    d = Drawing("ppf")
    figures = ppf(d)
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    d.layout.write(args.gds)
    bb = d.top.dbbox()
    print(f"wrote {args.gds}: {bb.width():.1f} x {bb.height():.1f} um")
    print(f"  slot pitch {figures['pitch']:.1f} um, buses {figures['bus']:.1f} um, taps "
          f"{figures['tap']:.1f} um across the buses")
    print("  output runs " + ", ".join(f"{n} {v:.2f}" for n, v in figures["output run"].items())
          + " um")
    if args.png:
        core.picture(args.gds, args.png, width=None, height=640)
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

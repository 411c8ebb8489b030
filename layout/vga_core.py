#!/usr/bin/env python3
###############################################################################
# vga_core.py  Layout of the VGA core on the kit's PCells
###############################################################################
# Eight steering rows, one for each VGA side, with every HBT in one orientation. The out
# devices sit mid-row with the dump and trim devices balanced about them, and the outp and outn
# spines are mirror images. The two bases on each PPF output sit in adjacent rows, so the four
# PPF trunks are short, straight and of one shape.
#
# A millivolt along a steering node moves a cell's share by about 4 %. Each node is therefore
# strapped on both top metals over its whole row, through one identical via column on every
# emitter, and fed at the centre of its out devices from a TopMetal2 lane above the row.
import argparse
import json
import math
import os
import sys

PDK_PY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PDK_PY, os.path.join(PDK_PY, "pycell4klayout-api/source/python")]

import klayout.db as db    # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401  (registers the SG13_dev library)

#---- layers ------------------------------------------------------------------
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
VIA_NAME = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1", 6: "TopVia2"}
PIN = 2
TEXT = 25

#---- design rules (um) -------------------------------------------------------
VIA_W = 0.19          # V1.a, Vn.a
VIA_S = 0.29          # V1.b1 (arrays of more than 3 x 3; V1.b is 0.22)
VIA_ENC = 0.05        # V1.c1, M2.c1 (endcap)
VIA_ENC_SIDE = 0.03   # across a long bar: V1.c is 0.01, M2.c 0.005
CONT_W = 0.16         # Cnt.a
CONT_S = 0.18         # Cnt.b
POLY_ENC_CONT = 0.07  # Cnt.d
M1_ENC_CONT = 0.07    # M1.c1 is 0.05
M1_S = 0.18           # M1.b
MN_S_WIDE = 0.24      # M2.e (one line wider than 0.39 um)
TV1_W = 0.42          # TV1.a
TV1_S = 0.42          # TV1.b
TV1_ENC_M5 = 0.1      # TV1.c
TV1_ENC_TM1 = 0.42    # TV1.d
TV2_W = 0.9           # TV2.a
TV2_S = 1.06          # TV2.b
TV2_ENC = 0.5         # TV2.c, TV2.d
GRID = 0.005          # Offgrid

# cut size, space and the larger of the two metals' enclosures, by via layer
CUT = {1: (VIA_W, VIA_S, VIA_ENC), 2: (VIA_W, VIA_S, VIA_ENC), 3: (VIA_W, VIA_S, VIA_ENC),
       4: (VIA_W, VIA_S, VIA_ENC), 5: (TV1_W, TV1_S, TV1_ENC_TM1), 6: (TV2_W, TV2_S, TV2_ENC)}

#---- PCell geometry (um, from the instance origin) ---------------------------
NPN_PITCH = 1.85                      # emitter pitch
NPN_LEFT, NPN_RIGHT = -3.35, 3.35     # outline of an Nx = 1 device
NPN_EMIT_X = 0.925                    # emitter Metal2 half width
NPN_EMIT_Y = (-0.785, 0.77)           # emitter Metal2
NPN_COLL_Y = 1.1                      # inside the collector Metal1 of every Nx
NPN_BASE_Y = -1.1                     # inside the base Metal1
RSIL_HEAD_TOP = (3.41, 3.67)          # rsil head Metal1, l = 3.34 um
RSIL_HEAD_BOT = (-0.33, -0.07)
NMOS_STRIP = (0.07, 0.83, 0.16)       # nmosHV source/drain Metal1: first x, pitch, width
NMOS_GATE = (0.34, 0.83, 0.45)        # nmosHV gate fingers: first x, pitch, length
NMOS_POLY_END = 0.18                  # gate extension beyond Activ
RHIGH_HEAD_X = (0.02, 0.48)           # rhigh head Metal1, w = 0.5 um
RHIGH_PAD = (0.5, 1.0)                # via pad beyond a head's end

#---- floorplan (um) ----------------------------------------------------------
ROW_PITCH = 27.0
OUT_LINE = (4.2, 5.2)                 # summing-node line above a row
VDD_LINE = (8.0, 10.0)                # 2.8 um off the summing-node line, which it loads
BASE_TOP = -3.9                       # first base line below a row
BASE_PITCH = 1.2                      # 0.4 um apart (M2.e 0.24, Mn.e likewise)
BASE_H = 0.8                          # on Metal2 to Metal4 up to the risers
BASE_LAYERS = (2, 3, 4)
BASE_TIE = 8.0                        # Via2 and Via3 bars along a line, at most this far apart
BASE_STRAP_W = 1.3                    # device base to its line on Metal1, 3 x 2 Via1
BASE_NETS = ["b4", "b3", "b2", "b1", "b0", "d4", "d3", "d2", "d1", "d0", "bt"]
GAP_Q = 2.0                           # input device outline to the first steering device
INPUTS = 5                            # separate Nx = 1 input devices a side
TRUNK_X = -9.05                       # PPF trunk, between the two input devices nearest the row
RSIL_GAP = 5.0                        # last input device's outline to its rsil
TAP_Y = -5.0                          # base strap's via to the trunk, below a row
RISER_GAP = 1.5
RISER_PITCH = 1.6
RISER_W = 1.2                         # Metal3 and Metal4, 0.4 um apart (Mn.e)
RISER_LAYERS = (3, 4)
VDD_RISER_W = 3.0
SPINE_W = 2.0
STUB_L = 46.2                         # stub beyond its spine

# steering-node strap and feed
STRAP_Y = (-6.0, 2.5)                 # TopMetal1 and TopMetal2, 1.7 um under the summing-node line
COLUMN_X = 0.6                        # via column half width: 0.65 um apart at the emitter pitch
COLUMN_Y = 0.9                        # Metal3 to Metal5 pads, half height, under the collector bar
VIA2_Y = 0.725                        # Via2 pad half height, inside the emitter Metal2
LANE_Y = (8.0, 15.9)                  # TopMetal2 feed lane, 5 um off both straps (TM2.bR 5.0)
LANE_X0 = -8.4                        # 0.35 um right of the PPF trunk's Metal3
FEED_LEG = 2.5                        # lane-to-strap leg half width, at the feed
FEED_STACK = (-8.4, 1.8, -4.5, 5.9)   # input collector to TopMetal2, over the collector bar
STUB_Y = (8.5, 11.5)                  # TopMetal1 stub under the lane
SPINE_HOLE = 2.0                      # TopMetal1 held this far from a spine's centre
SHIELD_Y = (13.2, 15.9)               # TopMetal1 under the lane, 1.7 um off the stub (TM1.b 1.64)
BLEED_L = 120.0                       # rhigh length: 355 kohm at w = 0.5 um
BLEED_X = -59.5                       # first bleed column, clear of the gate labels
BLEED_PITCH = 2.0

# Steering row, left to right: (instance, Nx, collector, base line). QO3 sits on the feed with
# the other out devices beside it, 16 against 15 units, and the dumps outside them, 15 against
# 16. Each side holds 37 units, with two trim instances at its outer end.
STEER_ROW = [
    ("QTA", 3, "vdd", "bt"), ("QD4A", 8, "vdd", "d4"), ("QTB", 3, "vdd", "bt"),
    ("QD2", 4, "vdd", "d2"), ("QD1", 2, "vdd", "d1"), ("QD0", 1, "vdd", "d0"),
    ("QO2", 4, "out", "b2"), ("QO4A", 8, "out", "b4"), ("QO3", 8, "out", "b3"),
    ("QO4B", 8, "out", "b4"), ("QO1", 2, "out", "b1"), ("QO0", 1, "out", "b0"),
    ("QD3", 8, "vdd", "d3"), ("QTC", 3, "vdd", "bt"), ("QD4B", 8, "vdd", "d4"),
    ("QTD", 3, "vdd", "bt"),
]
FEED_DEVICE = "QO3"

# Rows from the top: (VGA, side, PPF output on its input base). I- and Q- take their bases
# crossed, so each PPF output feeds a P row of one VGA and the N row of its partner.
ROWS = [("xvip", "p", "ip"), ("xvim", "n", "ip"), ("xvip", "n", "in"), ("xvim", "p", "in"),
        ("xvqp", "p", "qp"), ("xvqm", "n", "qp"), ("xvqp", "n", "qn"), ("xvqm", "p", "qn")]
# VGAs: (instance, tail line, tail switch gate, first row); each switch sits below that row
VGAS = [("xvip", "tail_i", "sel_ib", 0), ("xvim", "tail_i", "sel_i", 1),
        ("xvqp", "tail_q", "sel_qb", 4), ("xvqm", "tail_q", "sel_q", 5)]


def um(x):
    return int(round(x * 1000))


def snap(x):
    return round(x / GRID) * GRID


class Drawing:
    """The top cell and the few primitives the core needs."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def metal(self, n, x1, y1, x2, y2):
        self.box(METAL[n], x1, y1, x2, y2)

    @staticmethod
    def fit(w, h, size, space, enc):
        """Cuts across and along a w x h box less its enclosure."""
        w, h = w - 2 * enc, h - 2 * enc
        return (max(1, int((w - size) // (size + space)) + 1),
                max(1, int((h - size) // (size + space)) + 1))

    def cuts(self, layer, x1, y1, x2, y2, size, space, enc):
        """As many cuts as fit in the box less its enclosure, centred."""
        nx, ny = self.fit(abs(x2 - x1), abs(y2 - y1), size, space, enc)
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        x0 = snap(cx - (nx * size + (nx - 1) * space) / 2)
        y0 = snap(cy - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                xa, ya = x0 + i * (size + space), y0 + j * (size + space)
                self.box(layer, xa, ya, xa + size, ya + size)
        return nx * ny

    def via(self, lower, upper, x1, y1, x2, y2, enc=None):
        """A via array from Metal`lower` to Metal`upper` filling the box, with pads. Returns
        the cut count of each via layer."""
        w, h = abs(x2 - x1), abs(y2 - y1)
        counts = {}
        for n in range(lower, upper):
            size, space, pad = CUT[n]
            if enc is not None and n < 5:
                pad = enc
            if min(w, h) < size + 2 * pad:
                raise ValueError(f"via box {w:.3f} x {h:.3f} um is too small for {VIA_NAME[n]}")
            self.metal(n, x1, y1, x2, y2)
            self.metal(n + 1, x1, y1, x2, y2)
            counts[VIA_NAME[n]] = self.cuts(VIA[n], x1, y1, x2, y2, size, space, pad)
        return counts

    def label(self, n, text, x1, y1, x2, y2):
        """A port or probed net: pin shape and text on Metal`n`."""
        self.box((METAL[n][0], PIN), x1, y1, x2, y2)
        t = db.Text(text, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        self.top.shapes(self.layout.layer(METAL[n][0], TEXT)).insert(t)

    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} not found in SG13_dev")
            self.pcells[key] = cell
        self.top.insert(db.CellInstArray(self.pcells[key].cell_index(), db.Trans(um(x), um(y))))


#---- steering row ------------------------------------------------------------
def npn_width(nx):
    return NPN_RIGHT - NPN_LEFT + NPN_PITCH * (nx - 1)


ROW_W = sum(npn_width(nx) for _, nx, _, _ in STEER_ROW)


def base_stack_end():
    """Right end of the stacked base lines, 0.4 um short of the first riser (Mn.e)."""
    return ROW_W + RISER_GAP - RISER_W / 2 - 0.4


def row_devices():
    """(instance, Nx, collector, base line, emitter x list) of a row, from its left edge."""
    x, devices = 0.0, []
    for name, nx, coll, base in STEER_ROW:
        ox = x - NPN_LEFT
        devices.append((name, nx, coll, base, [round(ox + NPN_PITCH * j, 3) for j in range(nx)]))
        x += npn_width(nx)
    return devices


def out_span():
    """x of the out devices' outlines, from the row's left edge."""
    x, span = 0.0, []
    for _, nx, coll, _ in STEER_ROW:
        if coll == "out":
            span.append((x, x + npn_width(nx)))
        x += npn_width(nx)
    return span[0][0], span[-1][1]


def feed_x():
    """The feed device's centre, where the lane meets the strap."""
    for name, _, _, _, emitters in row_devices():
        if name == FEED_DEVICE:
            return (emitters[0] + emitters[-1]) / 2
    raise ValueError(f"no {FEED_DEVICE} in the steering row")


def strap_x():
    emitters = [e for *_, es in row_devices() for e in es]
    return emitters[0] - COLUMN_X - 0.6, emitters[-1] + COLUMN_X + 0.6


def spine_x():
    """The summing-node spines, on the feed device's outline."""
    fx = feed_x()
    half = npn_width(dict((n, nx) for n, nx, _, _ in STEER_ROW)[FEED_DEVICE]) / 2
    return {"p": fx - half, "n": fx + half}


def pieces(x1, x2):
    """[x1, x2] less the TopMetal1 holes over the spines."""
    out, x = [], x1
    for sx in sorted(spine_x().values()):
        if x1 < sx < x2:
            out.append((x, sx - SPINE_HOLE))
            x = sx + SPINE_HOLE
    return out + [(x, x2)]


def holes():
    return [[sx - SPINE_HOLE, sx + SPINE_HOLE] for sx in sorted(spine_x().values())]


def topmetal_pair(d, x1, y1, x2, y2):
    """TopMetal2 over [x1, x2] on TopMetal1 pieces that keep clear of the spines, joined by
    TopVia2 arrays."""
    d.metal(7, x1, y1, x2, y2)
    for a, b in pieces(x1, x2):
        d.via(6, 7, a, y1, b, y2)


def emitter_column(d, x, y0):
    """One emitter's via column from its Metal2 to TopMetal1. Returns the cut counts."""
    counts = {"Via2": d.cuts(VIA[2], x - COLUMN_X, y0 - VIA2_Y, x + COLUMN_X, y0 + VIA2_Y,
                             *CUT[2])}
    for n in (3, 4, 5):
        d.metal(n, x - COLUMN_X, y0 - COLUMN_Y, x + COLUMN_X, y0 + COLUMN_Y)
    for n in (3, 4):
        counts[VIA_NAME[n]] = d.cuts(VIA[n], x - COLUMN_X, y0 - COLUMN_Y, x + COLUMN_X,
                                     y0 + COLUMN_Y, *CUT[n])
    counts["TopVia1"] = d.cuts(VIA[5], x - COLUMN_X, y0 - COLUMN_Y, x + COLUMN_X, y0 + COLUMN_Y,
                               TV1_W, TV1_S, TV1_ENC_M5)
    return counts


def steer_row(d, x0, y0, riser_x):
    """One steering side: the devices, their straps, the node's via columns and strap, and the
    row's lines. Base line k ends on the riser at riser_x[k], the vdd line on riser_x[-1].
    Returns the x of each device's centre and the cut counts of one emitter column."""
    xo = out_span()
    centres = []
    for _, nx, coll, base, emitters in row_devices():
        ox = x0 + emitters[0]
        d.pcell("npn13G2", ox, y0, Nx=nx)
        cx = ox + NPN_PITCH * (nx - 1) / 2
        centres.append(cx)

        # collector strap
        top = OUT_LINE[1] if coll == "out" else VDD_LINE[1]
        line = OUT_LINE if coll == "out" else VDD_LINE
        half = {1: 0.3, 2: 0.3, 4: 0.4, 8: 0.6}[nx] if coll == "out" else NPN_EMIT_X + NPN_PITCH * (nx - 1) / 2
        d.metal(1, cx - half, y0 + NPN_COLL_Y, cx + half, y0 + top)
        d.via(1, 2, cx - half, y0 + line[0], cx + half, y0 + line[1])

        # base strap to its line
        k = BASE_NETS.index(base)
        ly = y0 + BASE_TOP - k * BASE_PITCH
        half = BASE_STRAP_W / 2
        d.metal(1, cx - half, y0 + NPN_BASE_Y, cx + half, ly - BASE_H)
        d.via(1, 2, cx - half, ly - BASE_H, cx + half, ly)

        for e in emitters:
            column = emitter_column(d, x0 + e, y0)

    # steering node strap on both top metals
    # The devices' emitter Metal2 is left in islands. A Metal2 strip between them carried
    # current from the out devices sideways into the idle dumps' columns, which left the out
    # emitters 0.2 mV apart at the full word. TopMetal1 stays clear of the spines, where it
    # coupled each steering node to both summing nodes by 1.6 fF.
    sx = strap_x()
    topmetal_pair(d, x0 + sx[0], y0 + STRAP_Y[0], x0 + sx[1], y0 + STRAP_Y[1])

    # summing-node line over the out devices, vdd line over the whole row
    d.metal(2, x0 + xo[0] + 2.0, y0 + OUT_LINE[0], x0 + xo[1] - 2.0, y0 + OUT_LINE[1])
    d.metal(2, x0 + 1.0, y0 + VDD_LINE[0], riser_x[-1] + VDD_RISER_W / 2, y0 + VDD_LINE[1])
    d.via(2, 3, riser_x[-1] - VDD_RISER_W / 2, y0 + VDD_LINE[0], riser_x[-1] + VDD_RISER_W / 2,
          y0 + VDD_LINE[1])
    # base lines
    # The steering bases need a low impedance at 10 GHz as much as at DC: a 0.3 um Metal2 line
    # of 45 ohm put the far devices' bases above the drivers' decoupling and skewed the RF
    # weights by 6 %. Each line is stacked on Metal2 to Metal4 along the row, tied every few
    # microns, and goes on in Metal2 alone across the lower risers to its own.
    for k, net in enumerate(BASE_NETS):
        ly = y0 + BASE_TOP - k * BASE_PITCH
        first = min(c for c, (_, _, _, base) in zip(centres, STEER_ROW) if base == net) - 0.5
        end = base_stack_end()
        d.metal(2, first, ly - BASE_H, riser_x[k] + RISER_W / 2, ly)
        for n in BASE_LAYERS[1:]:
            d.metal(n, first, ly - BASE_H, end, ly)
        ties = max(1, math.ceil((end - first - 1.0) / BASE_TIE))
        for j in range(ties + 1):
            tx = first + (end - first - 1.0) * j / ties
            d.via(BASE_LAYERS[0], BASE_LAYERS[-1], tx, ly - BASE_H, tx + 1.0, ly)
        d.via(2, RISER_LAYERS[-1], riser_x[k] - RISER_W / 2, ly - BASE_H, riser_x[k] + RISER_W / 2, ly)
    return centres, column


#---- input device, degeneration and tail switch ------------------------------
def input_stage(d, x0, y0, lane_end):
    """The five input devices of one side left of the row, their rsil, the collectors' feed to
    the strap's centre and the bases' bar to the trunk on Metal3. Returns the rsil's x, its
    bottom head's y, the trunk's x and the feed stack's cut counts."""
    pitch = NPN_RIGHT - NPN_LEFT
    xs = [x0 - GAP_Q - NPN_RIGHT - k * pitch for k in range(INPUTS)]
    for x in xs:
        d.pcell("npn13G2", x, y0, Nx=1)
    left, right = xs[-1] - NPN_EMIT_X, xs[0] + NPN_EMIT_X

    # feed: one collector bar over the five, stacked to the lane, lane to a leg onto the strap
    x1, y1, x2, y2 = FEED_STACK
    d.metal(1, left, y0 + 1.02, right, y0 + y1)
    stack = d.via(1, 7, x0 + x1, y0 + y1, x0 + x2, y0 + y2)
    d.metal(7, x0 + x1, y0 + y1, x0 + x2, y0 + LANE_Y[1])
    d.metal(7, x0 + LANE_X0, y0 + LANE_Y[0], x0 + lane_end, y0 + LANE_Y[1])
    fx = x0 + feed_x()
    d.metal(7, fx - FEED_LEG, y0 + STRAP_Y[1] - 1.0, fx + FEED_LEG, y0 + LANE_Y[0] + 1.0)

    # bases: a strap from each down to a Metal2 bar, the bar up to the trunk
    for x in xs:
        d.metal(1, x - 0.3, y0 + NPN_BASE_Y, x + 0.3, y0 + TAP_Y - 0.3)
        d.via(1, 2, x - 0.3, y0 + TAP_Y - 0.3, x + 0.3, y0 + TAP_Y + 0.3)
    d.metal(2, xs[-1] - 0.3, y0 + TAP_Y - 0.3, xs[0] + 0.3, y0 + TAP_Y + 0.3)
    cx = x0 + TRUNK_X
    d.via(2, 3, cx - 0.3, y0 + TAP_Y - 0.3, cx + 0.3, y0 + TAP_Y + 0.3)

    # degeneration: top head under the emitter band, which joins the five emitters
    rx = xs[-1] + NPN_LEFT - RSIL_GAP - 10.0
    ry = y0 - (RSIL_HEAD_TOP[0] + RSIL_HEAD_TOP[1]) / 2
    d.pcell("rsil", rx, ry, w="10u", l="3.34u")
    d.metal(2, rx + 0.02, y0 + NPN_EMIT_Y[0], right, y0 + NPN_EMIT_Y[1])
    d.via(1, 2, rx + 0.3, ry + RSIL_HEAD_TOP[0], rx + 9.7, ry + RSIL_HEAD_TOP[1], VIA_ENC_SIDE)
    return rx, ry + (RSIL_HEAD_BOT[0] + RSIL_HEAD_BOT[1]) / 2, cx, stack


def tail_switch(d, x, y, tail_x, t_x, gate, head_ys):
    """sg13_hv switch, 20 fingers of 10 um, its gate bar on top, source bar below with a ptap
    under it. Drains go right to the tail line t_x, sources left to the tail_x line."""
    d.pcell("nmosHV", x, y, w="200u", l="0.45u", ng=20)
    s0, sp, sw = NMOS_STRIP
    g0, gp, gl = NMOS_GATE
    width = s0 * 2 + sp * 20 + sw - 0.16

    # gate bar
    y_bar = y + 10 + NMOS_POLY_END
    d.box(GATPOLY, x + g0, y_bar, x + g0 + gp * 19 + gl, y_bar + 0.5)
    for j in range(20):
        gx = x + g0 + gp * j + gl / 2
        d.box(CONT, gx - CONT_W / 2, y_bar + 0.17, gx + CONT_W / 2, y_bar + 0.17 + CONT_W)
    d.metal(1, x + g0, y_bar + 0.1, x + g0 + gp * 19 + gl, y_bar + 0.4)
    d.via(1, 2, x + g0, y_bar + 0.1, x + g0 + 1.0, y_bar + 0.7)
    d.metal(2, x - 6.0, y_bar + 0.1, x + g0 + 1.0, y_bar + 0.7)
    d.label(2, gate, x - 6.0, y_bar + 0.1, x - 5.0, y_bar + 0.7)

    # sources (even strips) to a bar below
    for i in range(0, 21, 2):
        sx = x + s0 + sp * i
        d.metal(1, sx, y - 1.0, sx + sw, y + 0.1)
    d.metal(1, x + s0, y - 1.5, x + s0 + sp * 20 + sw, y - 0.9)
    d.via(1, 2, x + s0, y - 1.5, x + s0 + 1.2, y - 0.9)
    d.metal(2, tail_x - 0.3, y - 1.5, x + s0 + 1.2, y - 0.9)
    d.via(2, 3, tail_x - 0.3, y - 1.5, tail_x + 0.3, y - 0.9)

    # drains (odd strips) to Metal2 bars, then right to the tail line
    for yb in (1.0, 3.0, 5.0, 7.0, 9.0):
        for i in range(1, 21, 2):
            sx = x + s0 + sp * i + sw / 2
            d.via(1, 2, sx - 0.145, y + yb - 0.25, sx + 0.145, y + yb + 0.25)
        d.metal(2, x + s0 + sp - 0.1, y + yb - 0.25, t_x + 0.3, y + yb + 0.25)
        d.via(2, 3, t_x - 0.3, y + yb - 0.25, t_x + 0.3, y + yb + 0.25)
    d.metal(3, t_x - 0.3, min(head_ys) - 0.2, t_x + 0.3, max(head_ys) + 0.2)

    # substrate tie under the source bar
    d.pcell("ptap1", x, y - 3.3, w="16.9u", l="0.78u")
    return y - 3.3 + 0.39, width


def bleed(d, x, y_tail, up, t_x, vss_x):
    """Keep-alive rhigh in a column left of the vss line. Its tail end is centred on y_tail
    and joins the tail line t_x on Metal4. The body runs up or down from there, and its far
    end joins the vss line on Metal2."""
    x1, x2 = x + RHIGH_HEAD_X[0], x + RHIGH_HEAD_X[1]
    near, far = RHIGH_PAD
    y0 = y_tail + (near + far) / 2 if up else y_tail - BLEED_L - (near + far) / 2
    d.pcell("rhigh", x, y0, w="0.5u", l=f"{BLEED_L:g}u")

    # head Metal1 out to the pads
    top = (y0 + BLEED_L + near, y0 + BLEED_L + far)
    bottom = (y0 - far, y0 - near)
    d.metal(1, x1, y0 + BLEED_L + 0.15, x2, top[1])
    d.metal(1, x1, bottom[0], x2, y0 - 0.15)
    tail_pad, vss_pad = (bottom, top) if up else (top, bottom)

    # tail end
    d.via(1, 4, x1, tail_pad[0], x2, tail_pad[1])
    d.metal(4, x1, tail_pad[0], t_x + 0.3, tail_pad[1])
    d.via(3, 4, t_x - 0.3, tail_pad[0], t_x + 0.3, tail_pad[1])

    # vss end
    d.via(1, 2, x1, vss_pad[0], x2, vss_pad[1])
    d.metal(2, x1, vss_pad[0], vss_x + 0.3, vss_pad[1])
    d.via(2, 3, vss_x - 0.3, vss_pad[0], vss_x + 0.3, vss_pad[1])


#---- core --------------------------------------------------------------------
def core(d):
    """The four VGAs, their trunks, risers, spines and switches. Returns the wire lengths that
    the report names and the geometry that the strap's resistance is computed from."""
    riser = [ROW_W + RISER_GAP + k * RISER_PITCH for k in range(len(BASE_NETS))]
    riser.append(riser[-1] + 1.0 + VDD_RISER_W / 2)
    xo = out_span()
    centre = feed_x()
    spine = spine_x()
    lane_end = spine["n"] + SPINE_W / 2 + STUB_L + 2.0
    sw_x = -51.0
    tail_x, vss_x = sw_x - 1.5, sw_x - 3.0
    y_top = VDD_LINE[1] + 2.0
    heads, trunks, lengths = {}, {}, {}

    for r, (vga, side, ppf) in enumerate(ROWS):
        y0 = -r * ROW_PITCH
        _, column = steer_row(d, 0.0, y0, riser)
        rx, hy, bx, stack = input_stage(d, 0.0, y0, lane_end)
        heads.setdefault(vga, []).append((hy, rx))
        trunks.setdefault(ppf, []).append((bx, y0 + TAP_Y))

        # summing-node line to its spine
        sx = spine[side]
        d.via(2, 5, sx - SPINE_W / 2, y0 + OUT_LINE[0], sx + SPINE_W / 2, y0 + OUT_LINE[1])

        # neutralizing stub
        # The PCell's own collector Metal1 couples the steering node to its summing node. A
        # TopMetal1 stub of the other summing node under the feed lane adds an equal coupling,
        # which cancels it because the two steering nodes of a VGA swing in antiphase.
        other = spine["n" if side == "p" else "p"]
        outward = 1 if other > centre else -1
        end = other + outward * (SPINE_W / 2 + STUB_L)
        d.metal(6, other - outward * (SPINE_W / 2 + 0.5), y0 + STUB_Y[0], end, y0 + STUB_Y[1])
        inset = TV1_ENC_TM1 - TV1_ENC_M5
        d.cuts(VIA[5], other - SPINE_W / 2, y0 + STUB_Y[0] + inset, other + SPINE_W / 2,
               y0 + STUB_Y[1] - inset, TV1_W, TV1_S, TV1_ENC_M5)

        # stub shield
        # Bare, a stub couples sideways to the strap of the row above by about 1.7 fF, which
        # unbalances that row. A TopMetal1 line of this row's own steering node, joined to the
        # lane, sits between them and takes that coupling as part of the stub's.
        for a, b in pieces(LANE_X0, lane_end):
            d.via(6, 7, a, y0 + SHIELD_Y[0], b, y0 + SHIELD_Y[1])

        # probed nets: steering node and emitter
        x1, y1, x2, y2 = FEED_STACK
        d.label(2, f"{vga}_s{side}", x1 + 1.0, y0 + y1 + 1.0, x1 + 2.0, y0 + y1 + 2.0)
        e = "e1" if side == "p" else "e2"
        d.label(2, f"{vga}_{e}", -16.0, y0 + NPN_EMIT_Y[0], -15.0, y0 + NPN_EMIT_Y[1])

    # PPF trunks: one straight Metal3 run over the two input bases of each output
    for net, ((x, ya), (_, yb)) in trunks.items():
        d.metal(3, x - 0.3, yb - 0.3, x + 0.3, ya + 0.3)
        d.label(3, net, x - 0.3, ya - 0.3, x + 0.3, ya + 0.3)
        lengths["trunk"] = ya - yb + 0.6

    # tail switches; I+ and Q+ take the nearer tail line, I- and Q- the one beside it
    t_lines = (-32.6, -33.5)
    tails = {}
    for v, (vga, tail, gate, first) in enumerate(VGAS):
        t_x = t_lines[v % 2]
        (h1, rx1), (h2, rx2) = heads[vga]
        for hy, rx in heads[vga]:
            d.via(1, 2, rx + 0.3, hy - 0.13, rx + 9.7, hy + 0.13, VIA_ENC_SIDE)
            d.metal(2, rx + 0.02, hy - 0.2, t_x + 0.3, hy + 0.2)
            d.via(2, 3, t_x - 0.3, hy - 0.2, t_x + 0.3, hy + 0.2)
        sw_y = -first * ROW_PITCH - ROW_PITCH / 2 - 5.0
        tie_y, _ = tail_switch(d, sw_x, sw_y, tail_x, t_x, gate, (h1, h2))
        d.label(3, f"t{vga[2:]}", t_x - 0.3, h1 - 1.2, t_x + 0.3, h1 - 0.2)
        d.metal(2, vss_x - 0.3, tie_y - 0.3, sw_x + 1.0, tie_y + 0.3)
        d.via(1, 2, sw_x + 0.3, tie_y - 0.25, sw_x + 1.0, tie_y + 0.25)
        d.via(2, 3, vss_x - 0.3, tie_y - 0.3, vss_x + 0.3, tie_y + 0.3)
        tails.setdefault(tail, []).append(sw_y - 1.2)

        # keep-alive bleed
        # The I bleeds hang down from their upper heads and the Q bleeds rise from their lower
        # heads, so all four fit the core's height. Their tail ends miss the switch's via2s.
        if first < 4:
            bleed(d, BLEED_X - v * BLEED_PITCH, h1 - 2.25, False, t_x, vss_x)
        else:
            bleed(d, BLEED_X - v * BLEED_PITCH, h2 + 2.75, True, t_x, vss_x)

    # tail lines of the I and Q pairs
    for tail, (ya, yb) in tails.items():
        d.metal(3, tail_x - 0.3, yb - 0.3, tail_x + 0.3, ya + 0.3)
        d.label(3, tail, tail_x - 0.3, ya - 0.7, tail_x + 0.3, ya + 0.3)

    # base risers of each group, the vdd riser and the vss line
    last = -(len(ROWS) - 1) * ROW_PITCH
    bottom = last + BASE_TOP - 10 * BASE_PITCH - BASE_H
    for g in ("i", "q"):
        g0 = 0 if g == "i" else 4
        ya = -g0 * ROW_PITCH + BASE_TOP
        yb = -(g0 + 3) * ROW_PITCH + BASE_TOP - 10 * BASE_PITCH - BASE_H
        for k, net in enumerate(BASE_NETS):
            port = {"b": "bon", "d": "boff"}.get(net[0], "btrim")
            name = f"btrim_{g}" if net == "bt" else f"{port}_{g}{net[1]}"
            for n in RISER_LAYERS:
                d.metal(n, riser[k] - RISER_W / 2, yb, riser[k] + RISER_W / 2, ya)
            d.label(3, name, riser[k] - RISER_W / 2, ya - 1.0, riser[k] + RISER_W / 2, ya)
    d.metal(3, riser[-1] - VDD_RISER_W / 2, bottom, riser[-1] + VDD_RISER_W / 2, y_top)
    d.label(3, "vdd", riser[-1] - VDD_RISER_W / 2, y_top - 1.0, riser[-1] + VDD_RISER_W / 2, y_top)
    d.metal(3, vss_x - 0.3, bottom, vss_x + 0.3, y_top)
    d.label(3, "vss", vss_x - 0.3, y_top - 1.0, vss_x + 0.3, y_top)

    # summing-node spines, mirrored about the feed, over every row's lane and strap alike
    spine_top = LANE_Y[1] + 1.0
    spine_bottom = last + STRAP_Y[0] - 1.0
    for side, sx in spine.items():
        d.metal(5, sx - SPINE_W / 2, spine_bottom, sx + SPINE_W / 2, spine_top)
        d.label(5, f"out{side}", sx - SPINE_W / 2, spine_top - 1.0, sx + SPINE_W / 2, spine_top)
    lengths["spine"] = spine_top - spine_bottom
    lengths["stub"] = SPINE_W + STUB_L
    lengths["out_line"] = xo[1] - xo[0] - 4.0
    lengths["feed lane"] = lane_end - LANE_X0
    return lengths, geometry(column, stack, riser)


def geometry(column, stack, riser):
    """What the steering straps and base lines are drawn of, for layout/strips.py: every length
    and width in um, each row's x from its left edge and y from its emitter centre line."""
    x1, y1, x2, y2 = FEED_STACK
    fx = feed_x()
    stack_x, stack_y = (x1 + x2) / 2, (y1 + y2) / 2
    lane_mid = (LANE_Y[0] + LANE_Y[1]) / 2
    lane_w = LANE_Y[1] - LANE_Y[0]
    rows = []
    for r, (vga, side, _) in enumerate(ROWS):
        rows.append({"vga": vga, "side": side, "group": "i" if vga[2] == "i" else "q",
                     "y0": -r * ROW_PITCH})
    group_top = {}
    for row in rows:
        group_top.setdefault(row["group"], row["y0"] + BASE_TOP - 0.5)
    base_lines = {}
    for k, net in enumerate(BASE_NETS):
        ly = BASE_TOP - k * BASE_PITCH
        base_lines[net] = {"y": ly - BASE_H / 2, "width": BASE_H, "riser_x": riser[k],
                           "stack_end": base_stack_end(),
                           "strap_length": NPN_BASE_Y - (ly - BASE_H)}
    return {
        "rows": rows,
        "devices": [{"name": n, "nx": nx, "collector": c, "base": b, "emitters": es}
                    for n, nx, c, b, es in row_devices()],
        "feed": {
            "device": FEED_DEVICE, "x": fx,
            "cuts": stack,
            "wires": [["TopMetal2", lane_mid - stack_y, x2 - x1],
                      ["TopMetal2", fx - stack_x, lane_w],
                      ["TopMetal2", LANE_Y[0] - STRAP_Y[1], 2 * FEED_LEG]],
        },
        "strap": {"layers": {"TopMetal1": STRAP_Y[1] - STRAP_Y[0],
                             "TopMetal2": STRAP_Y[1] - STRAP_Y[0]},
                  "gaps": {"TopMetal1": holes()}},
        "column": column,
        "base": {
            "lines": base_lines, "line_layer": "Metal2",
            "stack_layers": [f"Metal{n}" for n in BASE_LAYERS],
            "strap_layer": "Metal1", "strap_width": BASE_STRAP_W,
            "strap_cuts": {"Via1": math.prod(Drawing.fit(BASE_STRAP_W, BASE_H, *CUT[1]))},
            "riser_layers": [f"Metal{n}" for n in RISER_LAYERS], "riser_width": RISER_W,
            "riser_cuts": {"Via2": math.prod(Drawing.fit(RISER_W, BASE_H, *CUT[2]))},
            "ports": group_top,
        },
    }


def picture(gds, png, width=900, height=680):
    """A picture of the layout with the kit's layer colours, for the datasheet. With no width,
    the picture takes the layout's own aspect."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.path.dirname(PDK_PY), "tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    if width is None:
        bb = view.active_cellview().cell.dbbox()
        width = int(height * bb.width() / bb.height()) + 20
    view.save_image(png, width, height)


def main(argv):
    ap = argparse.ArgumentParser(description="Draw the VGA core.")
    ap.add_argument("gds", nargs="?", default="build/layout/vga_core.gds")
    ap.add_argument("--png", help="also write a picture of the layout")
    ap.add_argument("--geometry", help="strap geometry for layout/strips.py (default: beside "
                    "the GDS, .json)")
    args = ap.parse_args(argv)
    d = Drawing("vga_core")
    lengths, geo = core(d)
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    d.layout.write(args.gds)
    geo_path = args.geometry or os.path.splitext(args.gds)[0] + ".json"
    with open(geo_path, "w") as fh:
        json.dump(geo, fh, indent=1)
    bb = d.top.dbbox()
    print(f"wrote {args.gds}: {bb.width():.1f} x {bb.height():.1f} um")
    for name, value in lengths.items():
        print(f"  {name} length {value:.1f} um")
    if args.png:
        picture(args.gds, args.png)
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

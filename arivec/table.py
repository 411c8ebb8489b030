"""The phase-code table of arivec: the single source for the RTL and the measurement code.

A 6-bit code k sets the output phase to k x 5.625 deg. Its low four bits j pick one of sixteen
vectors inside the first quadrant; its high two bits q = k[5:4] rotate that vector by q x 90 deg:

    angle(k) = q x 90 deg + j x 5.625 deg

The VGAs take magnitudes and signs: wi, wq are the 5-bit words of |I| and |Q|, and sel_i, sel_q
enable the negative path (1: the I- or Q- VGA carries the current). A rotation by 90 deg maps
(I, Q) to (-Q, I), so in odd quadrants the two words swap, and the signs (I, Q) are
(+,+), (-,+), (-,-), (+,-) for q = 0..3. Code 16 is therefore +90 deg (wi = 0, wq = 31, Q+), and
the phase rises with the code.

The sixteen first-quadrant entries are the 5-bit pairs (i, q), 0..31 each, nearest by Euclidean
distance to 31 x (cos, sin) of j x 5.625 deg. Residual errors of the chosen pairs, as printed by
scripts/gen_table.py (phase error = atan2(q, i) - j x 5.625 deg; magnitude = |(i, q)|):

    j   (i, q)    phase err  magnitude        j   (i, q)    phase err  magnitude
    0   (31,  0)   +0.000 deg  31.000          8   (22, 22)   +0.000 deg  31.113
    1   (31,  3)   -0.097 deg  31.145          9   (20, 24)   -0.431 deg  31.241
    2   (30,  6)   +0.060 deg  30.594         10   (17, 26)   +0.571 deg  31.064
    3   (30,  9)   -0.176 deg  31.321         11   (15, 27)   -0.930 deg  30.887
    4   (29, 12)   -0.021 deg  31.385         12   (12, 29)   +0.021 deg  31.385
    5   (27, 15)   +0.930 deg  30.887         13   ( 9, 30)   +0.176 deg  31.321
    6   (26, 17)   -0.571 deg  31.064         14   ( 6, 30)   -0.060 deg  30.594
    7   (24, 20)   +0.431 deg  31.241         15   ( 3, 31)   +0.097 deg  31.145

    worst phase error 0.930 deg (j = 5 and 11); RMS over the 16 entries 0.421 deg;
    magnitude 30.594 to 31.385 (-0.114 to +0.107 dB about 31); RMS amplitude error 0.067 dB
    about its mean.

The quantisation alone thus leaves 0.42 deg RMS phase and 0.07 dB RMS amplitude error over the
64 codes (each quadrant repeats the sixteen entries) before any circuit error; the specification
allows 4.0 deg and 1.0 dB.
"""

import math
import numbers

RADIUS = 31.0          # full-scale 5-bit word: the circle the table sits on
STEP_DEG = 5.625       # 360 deg / 64 codes
WORD_MAX = 31          # 5-bit steering words
N_ENTRIES = 16         # codes per quadrant


def build_table(radius=RADIUS):
    """Return the 16 first-quadrant entries (i, q).

    Entry j is the pair of integers 0..31 nearest, by Euclidean distance, to
    radius x (cos, sin) of j x 5.625 deg. Ties (none occur at radius 31) go to the smaller i,
    then the smaller q, so the result is deterministic.
    """
    radius = float(radius)
    if not (math.isfinite(radius) and 0.0 < radius <= WORD_MAX + 0.5):
        raise ValueError(f"radius {radius!r} is not a usable 5-bit circle")
    table = []
    for j in range(N_ENTRIES):
        a = math.radians(j * STEP_DEG)
        x, y = radius * math.cos(a), radius * math.sin(a)
        best = min(((i - x) ** 2 + (q - y) ** 2, i, q)
                   for i in range(WORD_MAX + 1) for q in range(WORD_MAX + 1))
        table.append((best[1], best[2]))
    return table


TABLE = build_table()


def _check_code(code):
    """Return code as an int 0..63; anything else (a float, a bool, a string) is refused."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TypeError(f"code must be an integer, not {type(code).__name__}")
    code = int(code)
    if not 0 <= code <= 63:
        raise ValueError(f"code {code} is outside 0..63")
    return code


def words(code):
    """Steering words and path enables for a 6-bit phase code.

    Returns (wi, wq, sel_i, sel_q): wi = |I| word, wq = |Q| word (0..31), sel_i = 1 when the I
    sign is negative (the I- VGA is enabled), sel_q = 1 when the Q sign is negative. The
    quadrant q = code[5:4] rotates entry j = code[3:0] by q x 90 deg: the words swap in odd
    quadrants, and the signs (I, Q) are (+,+), (-,+), (-,-), (+,-) for q = 0..3.
    """
    code = _check_code(code)
    quadrant, j = code >> 4, code & 0xF
    i_mag, q_mag = TABLE[j]
    if quadrant & 1:
        i_mag, q_mag = q_mag, i_mag
    sel_i = 1 if quadrant in (1, 2) else 0
    sel_q = 1 if quadrant in (2, 3) else 0
    return i_mag, q_mag, sel_i, sel_q


def ideal_angle_deg(code):
    """The phase that code k stands for: k x 5.625 deg (0 to 354.375 deg)."""
    code = _check_code(code)
    return code * STEP_DEG


def vector(code):
    """The signed (I, Q) pair that the words and enables of a code put on the summing node."""
    wi, wq, sel_i, sel_q = words(code)
    return (-wi if sel_i else wi), (-wq if sel_q else wq)


def residuals(table=None):
    """Per-entry (phase error in deg, magnitude) of the first-quadrant entries of a table."""
    table = TABLE if table is None else table
    out = []
    for j, (i, q) in enumerate(table):
        out.append((math.degrees(math.atan2(q, i)) - j * STEP_DEG, math.hypot(i, q)))
    return out

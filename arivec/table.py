###############################################################################
# table.py  Phase-code table of the decoder
###############################################################################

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

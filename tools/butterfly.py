#!/usr/bin/env python3
"""Read static noise margin of the bitcell from its butterfly (post script of benches/snm.sp).

The deck writes two half-cell transfer curves into $SIGNOFF_DIR (ngspice wrdata, one scale column
and a header line):
  snm_q.dat   Q forced (swept), QB the response: the inverter that drives QB, loaded by its access
              device to BLB at VDD
  snm_qb.dat  QB forced (swept), Q the response: the inverter that drives Q, loaded by its access
              device to BL at VDD
In the (x = Q, y = QB) plane the first curve is (in, out) and the second (out, in). Each lobe of the
butterfly holds one stable state; the margin of a lobe is the side of the largest square that fits
inside it, and the read static noise margin is the smaller of the two (Seevinck, List and Lohstroh,
IEEE JSSC 22(5), 1987). In axes turned by 45 degrees, u = (y - x)/sqrt2 and v = (x + y)/sqrt2, each
falling transfer curve is a single-valued v(u), and the largest square of a lobe has its diagonal on
the line of slope one, so its side is the largest separation of the two curves in v within that lobe
divided by sqrt2. Both curves are piecewise linear between the simulated points, so the largest
separation lies at one of their vertices, and every vertex is evaluated (exact for the given points).

Defined result: only a butterfly with two closed lobes (the curves cross three times: two stable
points and the metastable one) has a read margin, which is then positive. A monostable cell (one
lobe or none), a missing, empty, garbled or non-monotonic curve, or a sweep that does not cover the
curves' output range makes the script exit non-zero with a message on stderr; it never prints 0 or
a placeholder.

Usage: python3 tools/butterfly.py [DIR]      (DIR defaults to $SIGNOFF_DIR)
Prints:  read_snm_mv = X
"""
import bisect
import math
import os
import sys

import wrtable

CURVE_Q = "snm_q.dat"     # Q forced, QB out
CURVE_QB = "snm_qb.dat"   # QB forced, Q out
MIN_POINTS = 4            # a transfer curve needs at least its two rails and a transition
RISE_TOL = 1e-4           # V: the most a falling curve may rise between points (solver noise)
ZERO_TOL = 1e-6           # V: a separation this small is a crossing of the two curves


class ButterflyError(Exception):
    """The inputs do not give a read margin."""


def read_curve(path):
    """Two columns (input swept, output) -> (x, y); one optional header line of names."""
    x, y = wrtable.read_columns(path, 2, MIN_POINTS, ButterflyError)
    if not all(b > a for a, b in zip(x, x[1:])):
        raise ButterflyError(f"{path}: the swept input is not strictly increasing")
    rise = max(b - a for a, b in zip(y, y[1:]))
    if rise > RISE_TOL:
        raise ButterflyError(f"{path}: the transfer curve rises by {rise * 1e3:.3f} mV somewhere; "
                             "an inverter's curve must fall")
    # both stable points lie on both curves only if each sweep covers the other curve's output
    if min(y) < x[0] or max(y) > x[-1]:
        raise ButterflyError(f"{path}: the output ({min(y):.4f} .. {max(y):.4f} V) leaves the swept "
                             f"range ({x[0]:.4f} .. {x[-1]:.4f} V); sweep the whole range")
    return x, y


def _interp(u, us, vs):
    """v at u on the polyline (us, vs), us strictly increasing and us[0] <= u <= us[-1]."""
    k = bisect.bisect_left(us, u)
    if us[k] == u:
        return vs[k]
    t = (u - us[k - 1]) / (us[k] - us[k - 1])
    return vs[k - 1] + t * (vs[k] - vs[k - 1])


def lobes(q_in, qb_out, qb_in, q_out):
    """Largest-square sides (V) of the two lobes: (lobe of state Q high, lobe of state Q low).

    q_in -> qb_out is the curve with Q forced, qb_in -> q_out the one with QB forced.
    """
    s2 = math.sqrt(2.0)
    # curve 1 in the (Q, QB) plane: (q_in, qb_out); u falls as q_in rises, so take it backwards
    u1 = [(y - x) / s2 for x, y in zip(q_in, qb_out)][::-1]
    v1 = [(y + x) / s2 for x, y in zip(q_in, qb_out)][::-1]
    # curve 2: (q_out, qb_in); u rises with qb_in
    u2 = [(y - x) / s2 for x, y in zip(q_out, qb_in)]
    v2 = [(y + x) / s2 for x, y in zip(q_out, qb_in)]
    for us in (u1, u2):
        if not all(b > a for a, b in zip(us, us[1:])):
            raise ButterflyError("a curve is not single-valued in the turned axes (not monotonic)")
    lo, hi = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if not hi > lo:
        raise ButterflyError("the two curves do not overlap; no butterfly")
    u = sorted({w for w in u1 + u2 if lo <= w <= hi})
    # > 0: curve 1 above curve 2 along (1, 1)
    d = [_interp(w, u1, v1) - _interp(w, u2, v2) for w in u]
    sign = [0 if abs(e) <= ZERO_TOL else (1 if e > 0 else -1) for e in d]
    # runs of one non-zero sign; a run is a closed lobe when a crossing bounds it on both sides
    # (a zero or a change of sign, or a zero at the end of the common range); an open run is a tail
    # beyond a stable point
    runs = []
    i, n = 0, len(u)
    while i < n:
        if sign[i] == 0:
            i += 1
            continue
        j = i
        while j + 1 < n and sign[j + 1] == sign[i]:
            j += 1
        runs.append((sign[i], i, j, i > 0 and j < n - 1))
        i = j + 1
    closed = [r for r in runs if r[3]]
    if len(closed) != 2 or closed[0][0] == closed[1][0]:
        crossings = sum(1 for a, b in zip(runs, runs[1:]) if a[0] != b[0])
        raise ButterflyError(f"the butterfly has {len(closed)} closed lobe(s), not two (the curves "
                             f"change sides {crossings} time(s)): the cell is monostable, or the "
                             "curves are not a butterfly; no read margin")
    side = {sg: max(abs(e) for e in d[i:j + 1]) / s2 for sg, i, j, _ in closed}
    # the lobe at large u (small Q, large QB) holds the state Q low; curve 1 (QB out) bounds it from
    # above along (1, 1), so there d > 0; the lobe of the state Q high has d < 0
    return side[-1], side[1]


def read_snm(directory):
    q_in, qb_out = read_curve(os.path.join(directory, CURVE_Q))
    qb_in, q_out = read_curve(os.path.join(directory, CURVE_QB))
    high, low = lobes(q_in, qb_out, qb_in, q_out)
    return min(high, low), high, low


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("butterfly: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        snm, high, low = read_snm(directory)
    except ButterflyError as err:
        print(f"butterfly: {err}", file=sys.stderr)
        return 1
    print(f"butterfly: lobe of state Q high {high * 1e3:.2f} mV, lobe of state Q low {low * 1e3:.2f} mV")
    print(f"read_snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

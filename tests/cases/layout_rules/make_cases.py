"""make_cases: the small layouts that tests/test_layout_rules.py measures (run with KLayout's Python).

Usage: python3 make_cases.py OUTDIR. Each case is OUTDIR/NAME.gds with one top cell "top";
coordinates in um. Layers as in tools/layout_rules.py (sg13g2.map).
"""
import os
import sys

import klayout.db as kdb

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, shapes):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    for spec, (x1, y1, x2, y2) in shapes:
        top.shapes(ly.layer(*spec)).insert(kdb.DBox(x1, y1, x2, y2))
    ly.write(path)


def tie(x, y):
    # a substrate tie 0.5 x 0.4 um at (x, y): P+ Activ with its contact
    return [(ACTIV, (x, y, x + 0.5, y + 0.4)), (PSD, (x - 0.03, y - 0.03, x + 0.53, y + 0.43)),
            (CONT, (x + 0.17, y + 0.12, x + 0.33, y + 0.28))]


def nstrip(x1, y, x2):
    return [(ACTIV, (x1, y, x2, y + 0.3))]


def ntie(x, y, cont=True):
    # an n-well tie 0.5 x 0.4 um at (x, y): N+ Activ (no pSD), with its contact unless cont=False
    return [(ACTIV, (x, y, x + 0.5, y + 0.4))] + \
        ([(CONT, (x + 0.17, y + 0.12, x + 0.33, y + 0.28))] if cont else [])


def pstrip(x1, y, x2):
    # a P+ strip 0.3 um high: Activ with pSD
    return [(ACTIV, (x1, y, x2, y + 0.3)), (PSD, (x1 - 0.03, y - 0.03, x2 + 0.03, y + 0.33))]


def well(x1, y1, x2, y2):
    return [(NWELL, (x1, y1, x2, y2))]


# LU.a: in well A the P+ strip's far end lies 20.5 um from the tie's right edge (x = -0.5 to 20),
# in well B 15.5 um; drawn in both orders. A substrate tie (outside the wells) is no n-well tie.
LUA_A = well(-1.5, -0.5, 20.5, 1.0) + ntie(-1.0, 0) + pstrip(0, 0, 20)
LUA_B = well(-1.5, 4.5, 16.5, 6.0) + ntie(-1.0, 5) + pstrip(0, 5, 15)
LUA_SUB = tie(-3.0, 0) + tie(-3.0, 5)
# a U-shaped well: arms 1.5 um wide, 2 um apart, 14 um high; the tie at the top of the left arm,
# the P+ at the top of the right arm, 3 um apart in a straight line but 25.35 um inside the well
LUA_U = well(0, 0, 1.5, 14) + well(0, 0, 5, 1.5) + well(3.5, 0, 5, 14) + \
    ntie(0.5, 13) + pstrip(4.0, 13, 4.5)


# LU.b: strip A reaches 30.5 um from its tie (the tie's right edge at x = -0.5, the strip's far
# end at x = 30), strip B 15.5 um; drawn in both orders. A third strip sits in an NWell and a
# P+ area with no contact is no tie.
LU_A = nstrip(0, 0, 30) + tie(-1.0, 0)
LU_B = nstrip(0, 5, 15) + tie(-1.0, 5)
LU_OTHER = nstrip(0, 10, 40) + [(NWELL, (-0.5, 9.5, 40.5, 10.8))] + \
    [(ACTIV, (41, 10, 41.5, 10.4)), (PSD, (40.97, 9.97, 41.53, 10.43))]
M1_ANY = [(M1, (0, 0, 0.16, 0.5))]          # Metal1 must be present for the wide-metal rule

CASES = {
    "lu_far_ab": LU_A + LU_B + LU_OTHER + M1_ANY,
    "lu_far_ba": LU_B + LU_A + LU_OTHER + M1_ANY,
    # 19.5 um from the tie: clean, and a factor of 2 either way would show
    "lu_near": nstrip(0, 0, 19) + tie(-1.0, 0) + M1_ANY,
    # Metal1: a 0.4 um line, a neighbour 0.20 um away over a 3 um run (M1.e); beside a 0.30 um
    # line (not wider than 0.3) and over a 0.9 um run the same space is legal
    "m1_wide": nstrip(0, -30, 1) + tie(-1.0, -30) + [
        (M1, (0, 0, 5, 0.4)), (M1, (1, 0.6, 4, 0.76)),
        (M1, (0, 3, 5, 3.3)), (M1, (1, 3.5, 4, 3.66)),
        (M1, (0, 6, 5, 6.4)), (M1, (1, 6.6, 1.9, 6.76))],
    # Metal3: a 0.5 um line, a neighbour 0.22 um away over 2 um (M3.e, 0.24)
    "m3_wide": nstrip(0, -30, 1) + tie(-1.0, -30) + M1_ANY + [
        (M3, (0, 0, 5, 0.5)), (M3, (1, 0.72, 3, 0.92))],
    # Metal2: a 12 x 12 um plate, a neighbour 0.5 um away over 11 um (M2.f, 0.6; M2.e holds)
    "m2_10um": nstrip(0, -30, 1) + tie(-1.0, -30) + M1_ANY + [
        (M2, (0, 0, 12, 12)), (M2, (0.5, 12.5, 11.5, 12.7))],
    # TopMetal2: a 6 um line 60 um long, a 2 um neighbour 4 um away over 55 um (TM2.bR, 5)
    "tm2_wide": nstrip(0, -30, 1) + tie(-1.0, -30) + M1_ANY + [
        (TM2, (0, 0, 60, 6)), (TM2, (2, 10, 57, 12))],
    # LU.a: 20.5 um fails, 15.5 um passes, in both orders
    "lua_far_ab": LUA_A + LUA_B + LUA_SUB + M1_ANY,
    "lua_far_ba": LUA_B + LUA_A + LUA_SUB + M1_ANY,
    # 19.5 um: clean
    "lua_near": well(-1.5, -0.5, 19.5, 1.0) + ntie(-1.0, 0) + pstrip(0, 0, 19) + tie(-3.0, 0) + M1_ANY,
    # the distance runs inside the well: near in a straight line, far along the U
    "lua_u": LUA_U + tie(-2.0, 0) + M1_ANY,
    # a tie in the next well 1 um away does not serve; nor does an N+ area without a contact
    "lua_other_well": well(-1.5, -0.5, 10, 1.0) + pstrip(0, 0, 9) + ntie(2.0, 0.55, cont=False) +
    well(-1.5, 2.0, 10, 3.5) + ntie(0, 2.5) + tie(-3.0, 0) + M1_ANY,
    # every rule held at its limit
    "clean": nstrip(0, 0, 19) + tie(-1.0, 0) +
    well(-1.5, 69.5, 19.5, 71.0) + ntie(-1.0, 70) + pstrip(0, 70, 19) + [
        (M1, (0, 20, 5, 20.4)), (M1, (1, 20.62, 4, 20.78)),
        (M3, (0, 22, 5, 22.5)), (M3, (1, 22.74, 3, 22.94)),
        (M2, (0, 30, 12, 42)), (M2, (0.5, 42.6, 11.5, 42.8)),
        (TM2, (0, 50, 60, 56)), (TM2, (2, 61, 57, 63))],
    # no Activ at all: LU.b cannot be measured
    "no_activ": M1_ANY + [(M2, (0, 0, 1, 1))],
}

if __name__ == "__main__":
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)
    for name, shapes in CASES.items():
        write(os.path.join(out, name + ".gds"), shapes)

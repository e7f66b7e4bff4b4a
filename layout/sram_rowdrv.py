# sram_rowdrv: one row's wordline driver, cell-ground footer and assist switch (netlist/sram_rowdrv.sp),
# drawn from the kit's PCells at the array's 2.32 um row pitch (KLayout Python).
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sram_rowdrv.py
# Writes build/gds/sram_rowdrv.gds (top cell sram_rowdrv; also the pair cell sram_rowdrv_pair, two rows,
# the upper mirrored in y as the array's rows are, and the gap cell sram_rowdrv_gap for the array's
# middle tap row); prints the cell size.
#
# Frame: y 0..2.32 (one row), x -W..0 (W 22.68), the right edge abutting the array's left edge (0.3 um
# there kept free). Every gate crosses the row (vertical poly), so fingers run along it. Left to right:
# the select NMOS (xn1-xn3, xn7-xn9, xn11), the n-well column (select PMOS xp1-xp3, xp6, xp7, xp9-xp11,
# the wordline pull-up xp4/xp5, the n-well tie), the wordline pull-downs (xn6, xn5, xn10), the footer
# xft and the assist switch xsw, the CVSS stack up to Metal4. Regions of one net shared between
# devices of different finger widths: xn6/xn5/xn10 (WL, VNEG) and xft/xsw (CVSS).
# The small devices sit centred on the row, so that Metal1 runs beside them on four levels: B0 (y 0.24,
# the bottom band, also the large devices' gate contacts), B1 (0.62), U1 (1.63) and U0 (2.08, the top
# band). Mirrored rows put these bands 0.18 um (poly) and 0.32 um (Metal1) from their neighbour's.
# Metal3 and Metal4 tracks 0.2 wide at y 0.24, 0.65, 1.16, 1.67, 2.08 carry what crosses the cell; WL
# leaves on Metal3 at y 1.16, CVSS on Metal4 y 0.20..2.12. Metal5 stays free. The pull-up's stack
# node n4 runs on Metal3 at y 2.08 from the pull-up to the select pull-down's middle region.
# Vertical lines through the full height (abutting rows join them), Metal2: ASEL_N, VDD, WLEN_N, VSS,
# VNEG (1.27 um wide over the switch).
# The bank's eight predecoded lines run over the cell, not beside it (BUS_X below): the cell keeps
# eight Metal2 tracks free over its left 7.6 um; the inputs PA_N and PB_N are Metal3 strips (T4 and
# T3) that run under their four tracks, each labelled at its gate's via stack; the bank puts one Via2
# a row where the row's line crosses its strip. The pair and stack cells draw the lines and vias (DRC
# of the interface); the row cell does not (its LVS would see eight more nets).
# Substrate tie: one, over xn7's VSS region (LU.b 19.46 um to the switch's far end in the row alone;
# the neighbours' bring it to 5.3 um in the stack); n-well tie: right of the pull-up, on its VDD
# region (LU.a 8.16 um). The gap cell carries the lines and one tie of each kind.
#
# Line resistance as drawn (estimate: C-only extraction shows none; the kit's typical sheet
# resistances, libs.tech/parasitics/itf/sg13g2_typ.itf: Metal1 0.110, Metal2-4 0.088 ohm/sq, Via 9 ohm):
#   VNEG: Metal2 1.27 um wide, 45 um along the bank: 35 squares, 3.1 ohm end to end, so the read
#   row's 2 mA (ff_hot, 1.32 V) lifts the far row's VNEG 6 mV above the line's feed at worst; the
#   switch's two VNEG drains reach the line through four Via1 each (1.1 ohm).
#   CVSS: the switch's three CVSS drains on a Metal1 bar over its top (0.16 x 2.0 um, 1.4 ohm end to
#   end, 0.7 ohm on average), the footer's two on a bar under the footer; four Via1, Via2 and Via3 up
#   to the Metal4 output (2.3 ohm a level): about 7.5 ohm from the switch to the pin, 7 % of the
#   switch's 100 ohm (15 mV at 2 mA).
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (ACT, CONT, M1, M2, M3, M4, NWELL, OUT, PIN, POLY, PSD, TXT, V1, V2, V3,  # noqa: E402
                 Kit)

H = 2.32

# The bank's eight predecoded lines run over the cell (the bank script draws them, not this cell):
# vertical Metal2, BUS_W wide, at BUS_X (cell x, right edge 0), each 0.21 um or more from the cell's
# own Metal2 in the row and the gap cell. The strips: Metal3, 0.2 um wide, centred at STRIP_Y (an
# unmirrored row; a mirrored row has them at H - y); PA_N's runs under the four PA_N lines, PB_N's
# under the four PB_N lines; a row's Via2 (0.19 um) goes where its line crosses its strip, centred
# on both. The script checks the clearances and the strips' reach.
BUS_LAYER, BUS_VIA, BUS_W = "Metal2", "Via2", 0.20
BUS_X = {"PB_N0": -20.82, "PB_N1": -20.41, "PB_N2": -18.55, "PB_N3": -18.14,
         "PA_N0": -17.07, "PA_N1": -16.04, "PA_N2": -15.63, "PA_N3": -15.22}
STRIP_LAYER, STRIP_Y = "Metal3", {"PA_N": 2.08, "PB_N": 1.67}

kit = Kit()
ly, L, pcell = kit.ly, kit.L, kit.pcell
top = ly.create_cell("sram_rowdrv")


def box(spec, x1, y1, x2, y2, cell=None):
    (cell or top).shapes(L(spec)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(spec, text, x1, y1, x2, y2, cell=None):
    box(PIN[spec], x1, y1, x2, y2, cell)
    (cell or top).shapes(L(TXT[spec])).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


class Dev:
    """A PCell placed with its lower left Activ corner at (x, y); r[k], g[k]: x centres of its
    source/drain regions and gates (from the PCell's own contacts and poly); x0, x1: its Activ."""

    def __init__(self, kind, w, ng, x, y, flat=False):
        c = pcell(kind, w=f"{w:.2f}u", l="0.13u", ng=str(ng))
        inst = top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(0, False, x, y)))
        if flat:                    # its shapes into the cell itself, to be edited (share())
            inst.flatten()
            if c.parent_cells() == 0:
                kit.forget(c)
                c.delete()
                c = ly.create_cell(kind, "SG13_dev", {"w": f"{w:.2f}u", "l": "0.13u", "ng": str(ng)})
        cs = sorted({round((s.dbbox().left + s.dbbox().right) / 2, 3) for s in c.each_shape(L(CONT))})
        gs = sorted({round((s.dbbox().left + s.dbbox().right) / 2, 3) for s in c.each_shape(L(POLY))})
        self.r = [x + v for v in cs]
        self.g = [x + v for v in gs]
        self.x0, self.x1 = x, x + c.dbbox().width() - (0.62 if kind == "pmos" else 0)   # (pmos: n-well 0.31)


# ---------------------------------------------------------------- placement (u: um from the left edge)
# Small devices sit in one band centred on the row (y 1.16), so that Metal1 runs above and below
# them (levels B0, B1 below; U1, U0 above); the large ones fill the row.
YC = 1.16
L0 = 0.0                 # no left margin: the predecoded lines run over the cell (BUS_X)


def yo(fw):
    """origin y that centres a finger of width fw on the row (narrow fingers have 0.3 um pads)"""
    return YC - max(fw, 0.3) / 2


# N select: n1 rs-[PB_N]-VSS-[PA_N]-rs (xn2 xn1); n2 VSS-[rs]-rs_n (xn3); n3 VSS-[rs_n]-asl-[ASEL_N]-VSS-[asl]-aln
# (xn7 xn8 xn9); n4 VNEG-[asl]-n11-[asl]-FT (xn11b xn11a)
n1 = Dev("nmos", 0.30, 2, L0, yo(0.15))
n2 = Dev("nmos", 0.42, 1, n1.x1 + 0.21, yo(0.42))
n3 = Dev("nmos", 0.45, 3, n2.x1 + 0.21, yo(0.15))
n4 = Dev("nmos", 0.30, 2, n3.x1 + 0.21, yo(0.15))
P0 = n4.x1 + 0.62        # NW.d 0.31 from N+ Activ, NW.c 0.31 around P+ Activ
# P select: p3 asl-[ASEL_N]-n7-[rs_n]-VDD-[PA_N]-n1-[PB_N]-rs (xp7 xp6 xp1 xp2); p1 FT-[asl]-VDD-[asl]-aln
# (xp11 xp9); p2 SW-[aln]-VDD-[rs]-rs_n (xp10, xp3: 0.84 um, one finger each)
p3 = Dev("pmos", 1.68, 4, P0, yo(0.42))
p1 = Dev("pmos", 0.84, 2, p3.x1 + 0.21, yo(0.42))
p2 = Dev("pmos", 1.68, 2, p1.x1 + 0.21, yo(0.84))
# wordline pull-up VDD-[rs_n]-n4-[WLEN_N]-WL-[WLEN_N]-n4-[rs_n]-VDD: xp4 and xp5 as two 1.2 um fingers each
pa = Dev("pmos", 4.80, 4, p2.x1 + 0.21, 0.56)
XT = pa.x1 + 0.21        # n-well tie right of the pull-up, on its VDD region (pSD.d1 0.03 from its pSD)
NWR = XT + 0.30 + 0.24   # the n-well's right edge (NW.e 0.24 around the tie)
NB0 = NWR + 0.31         # NW.d
XW = pa.r[4] + 0.56      # WLEN_N's vertical line: 0.27 from VDD's, over the n-well tie
# wordline pull-downs on VNEG (xn6a xn6b 0.6 um, xn5 as one 1.2 um finger, xn10b xn10a 0.6 um):
# VNEG-[rs_n]-n4-[rs_n]-WL | WL-[WLEN_N]-VNEG |
# VNEG-[aln]-n10-[aln]-SW, the regions between the three shared (tall_between())
nb6 = Dev("nmos", 1.20, 2, NB0, 0.86)
x5 = Dev("nmos", 1.20, 1, nb6.r[2] - 0.15, 0.56, flat=True)


def tall_between(d):
    """A one-finger device d (flattened) between two shorter ones that share its two regions: d
    loses its contacts and Metal1 there, and its Activ ends 0.23 beyond its gate on each side
    (Act.c), 0.15 from the neighbours' gates (Gat.d 0.07); their contacts serve it."""
    for spec in (CONT, M1, (8, 2)):
        for s in list(top.shapes(L(spec)).each()):
            bb = s.dbbox()
            if min(abs((bb.left + bb.right) / 2 - x) for x in d.r) < 0.01:
                top.shapes(L(spec)).erase(s)
    y = None
    for s in list(top.shapes(L(ACT)).each()):
        bb = s.dbbox()
        if bb.left > d.x0 - 0.001 and bb.right < d.x1 + 0.001:
            top.shapes(L(ACT)).erase(s)
            if y is None or bb.top - bb.bottom > y[1] - y[0]:
                y = (bb.bottom, bb.top)
    box(ACT, d.g[0] - 0.295, y[0], d.g[0] + 0.295, y[1])


tall_between(x5)
n10 = Dev("nmos", 1.20, 2, x5.r[1] - 0.15, 0.86)
# footer xft CVSS-[FT]-VSS-[FT]-CVSS, two 1.0 um fingers, 0.21 from the pull-downs (Act.b); its gate
# contact over its VSS region
xft = Dev("nmos", 2.00, 2, n10.x1 + 0.21, 0.66)
# assist switch xsw CVSS-[SW]-VNEG-[SW]-CVSS-[SW]-VNEG-[SW]-CVSS: four 1.5 um fingers (6.0 um), as tall
# as the row allows; its gates join in a poly bar under it and the footer, contacted under xn10's SW region
# shares its first CVSS region with the footer's last (share())
xsw = Dev("nmos", 6.00, 4, xft.r[2] - 0.15, 0.32, flat=True)


def share(a, b):
    """Device b's first source/drain region is device a's last (the same net): b (flattened) loses
    its contacts and Metal1 there, and its Activ starts 0.23 before its first gate (Act.c), so
    that the joined Activ steps from a's height to b's 0.15 from a's last gate (Gat.d 0.07); a's
    contacts serve both."""
    xr = b.r[0]
    for spec in (CONT, M1, (8, 2)):
        for s in list(top.shapes(L(spec)).each()):
            bb = s.dbbox()
            if abs((bb.left + bb.right) / 2 - xr) < 0.01:
                top.shapes(L(spec)).erase(s)
    for s in list(top.shapes(L(ACT)).each()):
        bb = s.dbbox()
        if abs(bb.left - b.x0) < 0.001:
            top.shapes(L(ACT)).erase(s)
            if bb.right - bb.left > 0.31:
                box(ACT, b.g[0] - 0.065 - 0.23, bb.bottom, bb.right, bb.top)


share(xft, xsw)
WC = xsw.x1 + 0.30       # cell width: 0.3 um at the right edge kept free


# ---------------------------------------------------------------- wiring
B0, B1, U1, U0 = 0.24, 0.62, 1.63, 2.08          # Metal1 levels (0.16 wide): bands and the two inner tracks
UV = 2.10                # Via1 on the top band: its Metal1 1.89..2.21, 0.18 above U1
T0, T1, TW, T3, T4 = 0.24, 0.65, 1.16, 1.67, 2.08  # Metal3 / Metal4 tracks (0.2 wide)


def m1h(x1, x2, y):                 # Metal1 line on a level
    box(M1, x1, y - 0.08, x2, y + 0.08)


def strip(x, y1, y2):               # a source/drain strip extended
    box(M1, x - 0.08, y1, x + 0.08, y2)


def poly(x1, y1, x2, y2):
    box(POLY, x1, y1, x2, y2)


def pstub(x, y1, y2):               # a gate's poly extended to a contact
    box(POLY, x - 0.065, y1, x + 0.065, y2)


def gcon(x, y, tall=False):         # poly contact; Metal1 0.26 x 0.16 (tall: 0.16 x 0.26)
    box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if tall:
        box(M1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)
    else:
        box(M1, x - 0.13, y - 0.08, x + 0.13, y + 0.08)


def via(n, x, y, tall=False, land=True):   # Via1 (n=1), Via2, Via3 with its lower metal's landing
    vl, lo = {1: (V1, M1), 2: (V2, M2), 3: (V3, M3)}[n]
    box(vl, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if not land:
        return
    if tall:
        box(lo, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    else:
        box(lo, x - 0.145, y - 0.105, x + 0.145, y + 0.105)


def upad(x, small=False):           # Via1 on a top-band contact, Metal1 0.29 x 0.32 (M1.d) or 0.21 tall
    box(M1, x - 0.145, 1.995 if small else 1.89, x + 0.145, 2.205 if small else 2.21)
    box(V1, x - 0.095, UV - 0.095, x + 0.095, UV + 0.095)


def m2v(x, y1, y2):                 # Metal2 stub 0.29 wide (Via ends 0.05 in x), at least 0.5 long (area)
    lo, hi = min(y1, y2) - 0.10, max(y1, y2) + 0.10
    if hi - lo < 0.5:
        if lo < 0.6:
            hi = lo + 0.5
        else:
            lo = hi - 0.5
    box(M2, x - 0.145, lo, x + 0.145, hi)


def m3pad(x, y, left=0.36, right=0.36):   # Metal3 landing 0.2 tall, 0.72 long (area)
    box(M3, x - left, y - 0.10, x + right, y + 0.10)


def track(layer, x1, x2, y):
    box(layer, x1 - 0.145, y - 0.10, x2 + 0.145, y + 0.10)


def rail(x1, x2, name):
    box(M2, x1, 0, x2, H)
    label(M2, name, x1, H / 2 - 0.2, x2, H / 2 + 0.2)


# --- N select
# PB_N: xn2's gate (bottom band) up to its strip, Metal3 T3, which runs east under the four PB_N tracks
# to XPB, up there to Metal4 T4 and on to xp2
m1h(n1.g[0] - 0.13, n1.g[0] + 0.45, B0)              # Metal1 area (M1.d)
gcon(n1.g[0], B0)
pstub(n1.g[0], B0, 0.95)
via(1, n1.g[0], B0)
m2v(n1.g[0], B0, T3)
via(2, n1.g[0], T3)
XPB = L0 + 4.80          # the PB_N strip's east end: 0.26 past the last PB_N track, clear of FT's Metal3
track(M3, n1.g[0], XPB, T3)
label(M3, "PB_N", n1.g[0] - 0.145, T3 - 0.10, n1.g[0] + 0.155, T3 + 0.10)
via(3, XPB, T3, land=False)
box(M4, XPB - 0.145, T3 - 0.10, XPB + 0.145, T4 + 0.10)
track(M4, XPB, p3.g[3], T4)
# PA_N: xn1's gate (top band) up to its strip, Metal3 T4, which runs east under the four PA_N tracks to xp1
gcon(n1.g[1], U0)
pstub(n1.g[1], 1.35, U0)
upad(n1.g[1])
m2v(n1.g[1], U0 - 0.30, UV)
via(2, n1.g[1], U0)
track(M3, n1.g[1], p3.g[2], T4)
label(M3, "PA_N", n1.g[1] - 0.145, T4 - 0.10, n1.g[1] + 0.155, T4 + 0.10)
# rs: n1's two rs regions and xn3's gate (contact moved under xn3's VSS region) on B1; Metal4 on TW east
strip(n1.r[0], B1 - 0.08, 1.10)
strip(n1.r[2], B1 - 0.08, 1.10)
m1h(n1.r[0] - 0.08, n2.r[0] + 0.13, B1)
gcon(n2.r[0], B1)
poly(n2.r[0] - 0.15, B1 + 0.02, n2.g[0] + 0.065, B1 + 0.15)
pstub(n2.g[0], B1 + 0.10, 0.80)
XRS = L0 + 1.40          # rs up to Metal4 between n1 and n2
via(1, XRS, B1)
m2v(XRS, B1, TW)
via(2, XRS, TW)
m3pad(XRS, TW)
via(3, XRS, TW, land=False)
track(M4, XRS, p2.g[1], TW)
# rs_n: xn3's drain to xn7's gate (contact under xn7's VSS region) on B1, down to B0 and east on B0 to
# xp6, xp3's drain, the wordline pull-up and pull-down gates
strip(n2.r[1], B1 - 0.08, 1.0)
m1h(n2.r[1] - 0.08, n3.r[0] + 0.13, B1)
gcon(n3.r[0], B1)
poly(n3.r[0] - 0.15, B1 + 0.02, n3.g[0] + 0.065, B1 + 0.15)
pstub(n3.g[0], B1 + 0.10, 0.95)
XRN = L0 + 2.60          # rs_n from B1 down to B0 between n2 and n3
box(M1, XRN - 0.08, B0 - 0.08, XRN + 0.08, B1 + 0.08)
m1h(XRN - 0.08, nb6.r[1] + 0.13, B0)
# VSS (N select): U1 across the VSS regions; a substrate tie above xn3; Metal4 T0 east to the footer
for x in (n1.r[1], n3.r[0], n3.r[2]):
    strip(x, 1.2, U1 + 0.08)
strip(n2.r[0], 1.3, U1 + 0.08)
m1h(n1.r[1] - 0.08, n3.r[2] + 0.08, U1)
ptap = pcell("ptap1", w="0.34u", l="0.51u")   # pSD 0.30 above xn3's gate (pSD.j), to the edge: 0.26 um2
XP = n3.r[0] - 0.17       # over xn7's VSS region: the cell's one substrate tie (LU.b: 20 um to the switch)
top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(0, False, XP, 1.70)))
box(PSD, XP - 0.03, 1.67, XP + 0.37, H)          # to the edge: merges with the mirrored row's
box(M1, XP + 0.09, U1, XP + 0.25, 1.98)
XVS = n3.r[0]
via(1, XVS, U1)
m2v(XVS, T0, U1)
via(2, XVS, T0)
m3pad(XVS, T0)
via(3, XVS, T0, land=False)
# asl: xn7/xn8's drain, xn9's and xn11's gates, xp7's drain, xp9/xp11's gates, all on B1
strip(n3.r[1], B1 - 0.08, 1.10)
gcon(n3.g[2], B1)
pstub(n3.g[2], B1, 0.95)
poly(n4.g[0] - 0.065, B1 - 0.15, n4.g[1] + 0.065, B1 + 0.15)
gcon(n4.r[1], B1)
for g in n4.g:
    pstub(g, B1, 0.95)
strip(p3.r[0], B1 - 0.08, 1.0)
poly(p1.g[0] - 0.065, B1 - 0.15, p1.g[1] + 0.065, B1 + 0.15)
gcon(p1.r[1], B1)
for g in p1.g:
    pstub(g, B1, 0.80)
m1h(n3.r[1] - 0.08, p1.r[1] + 0.13, B1)
# ASEL_N: a full-height Metal2 line on xn8's gate contact (top band), Metal1 U0 on to xp7's gate
gcon(n3.g[1], U0)
pstub(n3.g[1], 1.35, U0)
gcon(p3.g[0], U0)
pstub(p3.g[0], 1.50, U0)
m1h(n3.g[1] - 0.13, p3.g[0] + 0.13, U0)
upad(n3.g[1])
rail(n3.g[1] - 0.145, n3.g[1] + 0.145, "ASEL_N")
# aln: xn9's drain on U1 to xp9's drain, up to U0 and on to xp10's gate; Metal4 T4 on to xn10's gates
# (Metal3 T4 east of xp10 carries the pull-up's stack node n4)
strip(n3.r[3], 1.2, U1 + 0.08)
strip(p1.r[2], 1.3, U0 + 0.08)
m1h(n3.r[3] - 0.08, p1.r[2] + 0.08, U1)
m1h(p1.r[2] - 0.08, p2.g[0] + 0.13, U0)
gcon(p2.g[0], U0)
pstub(p2.g[0], 1.70, U0)
upad(p2.g[0])
m2v(p2.g[0], U0 - 0.30, UV)
via(2, p2.g[0], U0)
m3pad(p2.g[0], T4)
via(3, p2.g[0], T4, land=False)
# FT: xn11a's drain up to Metal3 T3, to xp11's drain and over xn10's SW region (top band), on to the footer
box(M1, n4.r[2] - 0.145, 1.00, n4.r[2] + 0.145, 1.32)
via(1, n4.r[2], TW)
m2v(n4.r[2], TW, T3)
via(2, n4.r[2], T3)
via(1, p1.r[0], 1.20)
m2v(p1.r[0], 1.20, T3)
via(2, p1.r[0], T3)
track(M3, n4.r[2], n10.r[2], T3)
# VNEG from xn11b: Metal4 T1 east to the VNEG line
box(M1, n4.r[0] - 0.145, 1.00, n4.r[0] + 0.145, 1.32)
via(1, n4.r[0], TW)
m2v(n4.r[0], T1, TW)
via(2, n4.r[0], T1)
m3pad(n4.r[0], T1)
via(3, n4.r[0], T1, land=False)

box(M1, n4.r[1] - 0.14, 1.03, n4.r[1] + 0.14, 1.37)    # n11: Metal1 area (M1.d)

# --- P select
for x in (p3.r[1], p3.r[3]):                          # n7, n1: Metal1 area
    box(M1, x - 0.11, 0.95, x + 0.11, 1.37)
# xp1 and xp2's gates (top band), reached from Metal3 T4 and Metal4 T4
gcon(p3.g[2], U0)
pstub(p3.g[2], 1.50, U0)
upad(p3.g[2])
m2v(p3.g[2], U0 - 0.30, UV)
via(2, p3.g[2], U0)
gcon(p3.g[3], U0)
pstub(p3.g[3], 1.50, U0)
upad(p3.g[3])
box(M2, p3.g[3] - 0.145, 1.70, p3.g[3] + 0.19, 2.20)
via(2, p3.g[3], U0)
m3pad(p3.g[3], T4, left=0.145, right=0.58)
via(3, p3.g[3], T4, land=False)
# xp6's gate (rs_n, bottom band)
gcon(p3.g[1], B0)
pstub(p3.g[1], B0, 0.80)
# rs to xp2's drain and xp3's gate from Metal4 TW
via(1, p3.r[4], TW)
box(M2, p3.r[4] - 0.145, 0.62, p3.r[4] + 0.145, 1.34)
via(2, p3.r[4], TW)
m3pad(p3.r[4], TW)
via(3, p3.r[4], TW, land=False)
via(3, p2.g[1], TW, land=False)
m3pad(p2.g[1], TW)
via(2, p2.g[1], TW)
m2v(p2.g[1], TW, UV)
upad(p2.g[1])
gcon(p2.g[1], U0)
pstub(p2.g[1], 1.70, U0)
# rs_n at xp3's drain: down to B0
strip(p2.r[2], B0, 0.80)
# VDD: Metal3 T1 from xp1/xp6's source to the wordline pull-up's sources, the n-well tie and the VDD line
for x in (p3.r[2], p1.r[1]):
    box(M1, x - 0.105, 0.945, x + 0.105, 1.155)
    via(1, x, 1.05)
    m2v(x, T1, 1.05)
    via(2, x, T1)
strip(p2.r[1], 0.555, 0.80)
via(1, p2.r[1], T1)
box(M2, p2.r[1] - 0.145, 0.34, p2.r[1] + 0.145, 0.84)
via(2, p2.r[1], T1)
# n-well tie (Activ, three contacts, Metal1) right of the pull-up, joined to its VDD region on Metal1
box(ACT, XT, 0.66, XT + 0.30, 1.66)
for k in range(3):
    box(CONT, XT + 0.07, 0.75 + 0.34 * k, XT + 0.23, 0.91 + 0.34 * k)
box(M1, XT + 0.07, 0.70, XT + 0.23, 1.64)
box(M1, pa.r[4], 1.08, XT + 0.15, 1.24)
for x in (pa.r[0], pa.r[4]):
    via(1, x, T1)
    box(M2, x - 0.145, 0.40, x + 0.145, 0.90)
    via(2, x, T1)
track(M3, p3.r[2], pa.r[4], T1)
rail(pa.r[4] - 0.145, pa.r[4] + 0.145, "VDD")
# SW from xp10's drain: Metal3 T0 to xn10a's drain
box(M1, p2.r[0] - 0.08, 0.74, p2.r[0] + 0.08, 0.95)
via(1, p2.r[0], 0.85)
m2v(p2.r[0], T0, 0.85)
via(2, p2.r[0], T0)
track(M3, p2.r[0], n10.r[2], T0)
via(2, n10.r[2], T0)
m2v(n10.r[2], T0, T0 + 0.20)
via(1, n10.r[2], B0)

# --- wordline pull-up: VDD-[rs_n]-n4-[WLEN_N]-WL-[WLEN_N]-n4-[rs_n]-VDD
for g in (pa.g[0], pa.g[3]):
    gcon(g, B0)
    pstub(g, B0, 0.45)
poly(pa.g[1] - 0.065, 1.93, pa.g[2] + 0.065, 2.10)     # WLEN_N bar, contact over the WL region
gcon(pa.r[2], U0)
for g in (pa.g[1], pa.g[2]):
    pstub(g, 1.85, 2.10)
for x in (pa.r[1], pa.r[3]):                           # n4: the two stack nodes joined on Metal2
    box(M1, x - 0.105, 1.555, x + 0.105, 1.765)
    via(1, x, 1.66)
box(M2, pa.r[1] - 0.145, 1.56, pa.r[3] + 0.145, 1.76)
via(1, pa.r[2], TW)                                   # WL up to Metal3 TW
box(M2, pa.r[2] - 0.19, TW - 0.19, pa.r[2] + 0.19, TW + 0.19)
via(2, pa.r[2], TW)
box(M3, pa.r[2] - 0.145, TW - 0.10, WC, TW + 0.10)    # to the right edge exactly
label(M3, "WL", WC - 0.30, TW - 0.10, WC, TW + 0.10)

# --- wordline pull-downs: VNEG-[rs_n]-n4-[rs_n]-WL-[WLEN_N]-VNEG-[aln]-n10-[aln]-SW
poly(nb6.g[0] - 0.065, 0.26, nb6.g[1] + 0.065, 0.39)  # rs_n bar, contact under the stack node
gcon(nb6.r[1], B0)
for g in nb6.g:
    pstub(g, 0.30, 0.75)
gcon(x5.g[0], U0)                                     # WLEN_N on xn5's gate, over it
pstub(x5.g[0], 1.80, 2.10)
poly(n10.g[0] - 0.065, 1.93, n10.g[1] + 0.065, 2.10)  # aln bar on top, contact over n10
gcon(n10.r[1], U0)
for g in n10.g:
    pstub(g, 1.60, 2.10)
m1h(pa.r[2] - 0.13, x5.g[0] + 0.13, U0)               # WLEN_N, its line over the pull-downs
upad(XW)                                              # its vertical line between VDD's and the pull-downs
rail(XW - 0.145, XW + 0.145, "WLEN_N")
upad(n10.r[1])                                        # aln from Metal4 T4
m2v(n10.r[1], U0 - 0.30, UV)
via(2, n10.r[1], U0)
m3pad(n10.r[1], T4)
via(3, n10.r[1], T4, land=False)
track(M4, p2.g[0], n10.r[1], T4)
# n4: the pull-up's stack node joined to the pull-down stack's middle region (one node, n4): up from
# its Metal2 join at pa.r[3] to Metal3 T4, east to the pull-downs, down to the middle region's contacts
box(M2, pa.r[3] - 0.145, 1.56, pa.r[3] + 0.145, T4 + 0.10)
via(2, pa.r[3], T4)
track(M3, pa.r[3], nb6.r[1], T4)
via(2, nb6.r[1], T4)
box(M2, nb6.r[1] - 0.145, TW - 0.145, nb6.r[1] + 0.145, T4 + 0.10)
via(1, nb6.r[1], TW)
via(1, x5.r[0], TW)                                   # WL up to Metal3 TW
box(M2, x5.r[0] - 0.145, TW - 0.25, x5.r[0] + 0.145, TW + 0.25)
via(2, x5.r[0], TW)
for x in (nb6.r[0], x5.r[1]):                         # VNEG down to Metal4 T1
    via(1, x, 0.96)
    m2v(x, T1, 0.96)
    via(2, x, T1)
    m3pad(x, T1)
    via(3, x, T1, land=False)
strip(n10.r[2], B0, 0.90)                             # SW to the switch's gate contact (bottom band)

# --- the switch's and the footer's gate contacts
gcon(n10.r[2], B0)                                    # SW: under xn10's SW region
poly(n10.r[2] - 0.15, 0.09, xsw.g[3] + 0.065, 0.22)   # SW bar under the footer and the switch
for g in xsw.g:
    pstub(g, 0.09, 0.40)
upad(n10.r[2])                                        # FT: Metal3 T3 down over xn10's SW region, Metal1
m2v(n10.r[2], T3, UV)                                 # U0 on to the footer's FT bar, contacted over its
via(2, n10.r[2], T3)                                  # VSS region
m1h(n10.r[2] - 0.145, xft.r[1] + 0.13, U0)
gcon(xft.r[1], U0)
poly(xft.g[0] - 0.065, 1.93, xft.g[1] + 0.065, 2.10)
for g in xft.g:
    pstub(g, 1.80, 2.10)

# --- footer and switch
for x in (xft.r[0], xft.r[2]):                        # CVSS: the footer's drains and the switch's
    strip(x, B0, 0.75)                                # first one on B0, the switch's on U0
m1h(xft.r[0] - 0.08, xsw.r[0] + 0.08, B0)
strip(xsw.r[0], 1.2, U0 + 0.08)                       # the shared region (the footer's contacts)
for x in (xsw.r[2], xsw.r[4]):
    strip(x, 1.7, U0 + 0.08)
m1h(xsw.r[0] - 0.08, xsw.r[4] + 0.145, U0)
via(1, xft.r[1], TW)                                  # VSS line on the footer's source
box(M2, xft.r[1] - 0.19, TW - 0.19, xft.r[1] + 0.19, TW + 0.19)
rail(xft.r[1] - 0.145, xft.r[1] + 0.145, "VSS")
via(2, xft.r[1], T0)
m3pad(xft.r[1], T0)
via(3, xft.r[1], T0, land=False)
track(M4, XVS, xft.r[1], T0)
# VNEG line over the switch's VNEG regions, four Via1 on each
VNX = (xsw.r[1] - 0.15, xsw.r[3] + 0.10)
rail(VNX[0], VNX[1], "VNEG")
for x in (xsw.r[1], xsw.r[3]):
    box(M1, x - 0.145, 0.375, x + 0.145, 1.815)
    for y in (0.48, 0.89, 1.30, 1.71):
        box(V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
XVN = xsw.r[2]
via(2, XVN, T1)
m3pad(XVN, T1)
via(3, XVN, T1, land=False)
track(M4, n4.r[0], XVN, T1)
# CVSS stack on the switch's last drain: Metal1 to Metal4, the output on Metal4
XS = xsw.r[4]
box(M1, XS - 0.145, 0.32, XS + 0.145, U0 + 0.08)
box(M2, XS - 0.145, 0.20, XS + 0.145, 2.12)
for y in (0.45, 0.86, 1.27, 1.68):
    box(V1, XS - 0.095, y - 0.095, XS + 0.095, y + 0.095)
box(M3, XS - 0.145, 0.14, XS + 0.145, 0.81)
box(M3, XS - 0.145, 1.47, XS + 0.145, 2.18)
for y in (0.30, 0.71, 1.57, 1.98):
    box(V2, XS - 0.095, y - 0.095, XS + 0.095, y + 0.095)
    box(V3, XS - 0.095, y - 0.095, XS + 0.095, y + 0.095)
box(M4, XS - 0.145, 0.20, WC, 2.12)
label(M4, "CVSS", WC - 0.30, 0.20, WC, 2.12)
# n-well: one column over all PMOS and the tie
box(NWELL, P0 - 0.31, 0, NWR, H)
top.transform(pya.DTrans(-WC, 0))

# ---------------------------------------------------------------- the gap cell (array's middle tap row)
# 1.10 um high: the vertical lines and the n-well column run on; a substrate tie on the VSS line and an
# n-well tie on the VDD line (each 0.25 um from the gap's edges, clear of the rows' bands)
GAPH = 1.10
gap = ly.create_cell("sram_rowdrv_gap")
for (x1, x2) in ((n3.g[1] - 0.145, n3.g[1] + 0.145), (pa.r[4] - 0.145, pa.r[4] + 0.145),
                 (XW - 0.145, XW + 0.145), (xft.r[1] - 0.145, xft.r[1] + 0.145), VNX):
    box(M2, x1 - WC, 0, x2 - WC, GAPH, gap)
box(NWELL, P0 - 0.31 - WC, 0, NWR - WC, GAPH, gap)
ptg = pcell("ptap1", w="0.50u", l="0.60u")
XG = xft.r[1] - WC
gap.insert(pya.DCellInstArray(ptg.cell_index(), pya.DTrans(0, False, XG - 0.25, 0.25)))
box(M1, XG - 0.145, 0.30, XG + 0.145, 0.80, gap)
box(V1, XG - 0.095, 0.455, XG + 0.095, 0.645, gap)
XN = pa.r[4] - WC                                       # n-well tie on the VDD line
box(ACT, XN - 0.15, 0.30, XN + 0.15, 0.80, gap)      # 0.31 inside the n-well (NW.e 0.24)
box(CONT, XN - 0.08, 0.40, XN + 0.08, 0.56, gap)
box(M1, XN - 0.145, 0.33, XN + 0.145, 0.77, gap)
box(V1, XN - 0.095, 0.455, XN + 0.095, 0.645, gap)

# ---------------------------------------------------------------- the bus's tracks, checked
# placed in the gaps of the cell's Metal2 over the select NMOS and the well gap (um from the left edge)
XL_BUS = {"PB_N0": 1.86, "PB_N1": 2.27, "PB_N2": 4.13, "PB_N3": 4.54,
          "PA_N0": 5.61, "PA_N1": 6.64, "PA_N2": 7.05, "PA_N3": 7.46}
if any(abs(BUS_X[n] - (XL_BUS[n] - WC)) > 1e-6 for n in BUS_X):
    raise RuntimeError("BUS_X in the header is not the tracks' place: "
                       + ", ".join(f'"{n}": {XL_BUS[n] - WC:.2f}' for n in XL_BUS))


def region(cell, spec):
    return pya.Region(cell.begin_shapes_rec(L(spec))).merged()


for c in (top, gap):
    m2 = region(c, M2)
    for n, x in BUS_X.items():
        keep = pya.Region(pya.DBox(x - BUS_W / 2 - 0.21, 0, x + BUS_W / 2 + 0.21, H).to_itype(ly.dbu))
        if not (m2 & keep).is_empty():
            raise RuntimeError(f"{c.name}: Metal2 within 0.21 um of the {n} line at x {x}")
m3 = region(top, M3)
for n, x in BUS_X.items():
    y = STRIP_Y[n[:4]]
    land = pya.Region(pya.DBox(x - 0.145, y - 0.10, x + 0.145, y + 0.10).to_itype(ly.dbu))
    if not (land - m3).is_empty():
        raise RuntimeError(f"the {n[:4]} strip does not reach the {n} line at x {x}")


def bus(cell, rows, y1):
    """The eight lines over rows (y0, mirrored, index) and a row's two Via2, as the bank draws them."""
    for n, x in BUS_X.items():
        box(M2, x - BUS_W / 2, 0, x + BUS_W / 2, y1, cell)
    for y0, mir, r in rows:
        for n in (f"PA_N{r % 4}", f"PB_N{r // 4}"):
            y = y0 + (H - STRIP_Y[n[:4]] if mir else STRIP_Y[n[:4]])
            box(V2, BUS_X[n] - 0.095, y - 0.095, BUS_X[n] + 0.095, y + 0.095, cell)


# ---------------------------------------------------------------- pair and stack
# pair: two rows, the upper mirrored in y about its own middle, as the array's rows; stack: rows 6, 7,
# the gap, rows 8, 9 (the bank's middle), for DRC of every abutment and tools/layout_rules.py; both
# with the bank's eight lines and each row's two Via2 (bus())


def row_trans(y0, mirrored):
    return pya.DTrans(pya.DTrans.M0, 0, y0 + H) if mirrored else pya.DTrans(0, False, 0, y0)


pair = ly.create_cell("sram_rowdrv_pair")
pair.insert(pya.DCellInstArray(top.cell_index(), row_trans(0, False)))
pair.insert(pya.DCellInstArray(top.cell_index(), row_trans(H, True)))
stack = ly.create_cell("sram_rowdrv_stack")
y = 0.0
rows = []
for r in (6, 7, "gap", 8, 9):
    if r == "gap":
        stack.insert(pya.DCellInstArray(gap.cell_index(), pya.DTrans(0, False, 0, y)))
        y += GAPH
    else:
        stack.insert(pya.DCellInstArray(top.cell_index(), row_trans(y, r % 2 == 1)))
        rows.append((y, r % 2 == 1, r))
        y += H
# the bank's lines and vias over the pair (rows 0, 1) and the stack, for DRC of the interface
bus(pair, [(0, False, 12), (H, True, 13)], 2 * H)    # vias of rows 12, 13 (PB_N3; the stack has PB_N1, 2)
bus(stack, rows, y)

os.makedirs(OUT, exist_ok=True)
opt = pya.SaveLayoutOptions()
opt.write_context_info = False          # plain GDS: PCells written as ordinary cells
opt.select_all_cells()
ly.write(os.path.join(OUT, "sram_rowdrv.gds"), opt)
print(f"sram_rowdrv: {WC:.2f} x {H:.2f} um = {WC * H:.1f} um2; gap cell {WC:.2f} x {GAPH:.2f} um")

# sram_col: one column's periphery (netlist/sram_col.sp), drawn from the kit's PCells (KLayout Python)
# at the array's 3.32 um column pitch.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sram_col.py
# Writes build/gds/sram_col.gds (top cell sram_col), build/gds/sram_col_pair.gds (top cell
# sram_col_pair: column 0 and column 1 mirrored in x, as the array's columns are) and
# build/gds/sram_col_row4.gds (four columns, for the DRC of both kinds of abutment); prints the size.
# Frame: x 0..3.32, y 0 at the array's top edge; 0.3 um at the bottom holds only BL and BLB.
# Rows, bottom up (N = NMOS, P = PMOS in an n-well; devices in the PCell's own orientation, gates
# vertical): VSS rail | write driver (N) | equaliser (P) | precharge pull-ups (P) | VDD rail and n-well
# tie | ptap band and VSS rail | tail (N) | input pair, two rows (N) | cross NMOS (N) | cross PMOS (P) |
# VDD rail | XA/XB resets (P) | SO/SOB resets (P) | VDD rail and n-well tie | ptap band and VSS rail |
# latch NAND NMOS (N) | latch NAND PMOS (P) | n-well tie and VDD rail | output and data inverters (P) |
# output and data inverters (N) | ptap band and VSS rail. The sense amplifier's outputs SO and SOB
# thus reach the latch past the resets only (about 3 um of Metal2 each).
# Lines across the full width (shared with the neighbours by abutment): VDD and VSS on Metal1 (rails),
# PCHB, WEN and SAE on Metal3 (SAE's line under the tail, a Metal3 spine at the right edge up to the
# resets). BL and BLB: Metal2, 0.2 wide at x 0.37 and 2.95, from the bottom edge to the input pair; DIN and DOUT: Metal2 pins at the top edge. Metal2 runs vertically, Metal3
# horizontally; Metal4 carries four vertical spines: VDD (x 0.45), VSS (0.95) joining the rails, and
# DINB (1.405), DIN (1.915) from the data inverter at the top down to the write driver.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (ACT, CONT, M1, M2, M3, M4, NWELL, OUT, PIN, POLY, PSD, TXT, V1, V2, V3,  # noqa: E402
                 Kit)

W = 3.32                # column pitch (the bitcell's width)
XBL, XBLB = 0.37, 2.95  # bitline centres, as in the array
XC = W / 2

kit = Kit()
ly, L, pcell = kit.ly, kit.L, kit.pcell
top = ly.create_cell("sram_col")


def box(spec, x1, y1, x2, y2):
    top.shapes(L(spec)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(spec, text, x1, y1, x2, y2):
    box(PIN[spec], x1, y1, x2, y2)
    top.shapes(L(TXT[spec])).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


class Dev:
    """A placed PCell: sd = contact column centres, g = gate centres, y0/y1 = Activ, py = poly ends."""


def dev(kind, w, l, ng, x, y):
    # one PCell (one at a time, cached by its parameters), its Activ's lower left corner at (x, y)
    c = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
    top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(0, False, x, y)))

    def boxes(spec):
        r = pya.Region(c.begin_shapes_rec(L(spec)))
        return sorted({(b.left, b.bottom, b.right, b.top) for b in (p.bbox().to_dtype(ly.dbu) for p in r.each())})
    d = Dev()
    d.sd = sorted({round(x + (b[0] + b[2]) / 2, 3) for b in boxes(CONT)})
    gp = boxes(POLY)
    d.g = sorted({round(x + (b[0] + b[2]) / 2, 3) for b in gp})
    d.hl = (gp[0][2] - gp[0][0]) / 2
    a = pya.Region(c.begin_shapes_rec(L(ACT))).bbox().to_dtype(ly.dbu)
    d.x0, d.x1, d.y0, d.y1 = x + a.left, x + a.right, y + a.bottom, y + a.top
    d.py0, d.py1 = y + min(b[1] for b in gp), y + max(b[3] for b in gp)
    d.ym = (d.y0 + d.y1) / 2
    return d


def via1(x, y):
    # Via1 with its Metal1 pad (0.01 at the sides, 0.05 at the ends); Metal2 drawn by the caller
    box(V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M1, x - 0.16, y - 0.145, x + 0.16, y + 0.145)          # 0.093 um2 (M1.d) on a lone strip


def via2(x, y):
    box(V2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via3(x, y):
    box(V3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def vline(spec, x, y1, y2, w=0.2):
    box(spec, x - w / 2, y1, x + w / 2, y2)


def hline(spec, x1, x2, y, w=0.2):
    box(spec, x1, y - w / 2, x2, y + w / 2)


def gcon(d, k, up, lvl=0, dx=0.0, cy=None, cont=True):
    # gate contact: the gate's poly run out to a 0.3 um pad, its contact 0.25 um from the Activ
    # (Cnt.e 0.14; the Metal1 pad then clears the source and drain strips by 0.18, M1.b), levels
    # 0.47 um apart (a 0.29 um pad and M1.b); dx moves the pad sideways on a poly jog
    g = d.g[k]
    if cy is None:
        cy = d.y1 + 0.33 + 0.47 * lvl if up else d.y0 - 0.33 - 0.47 * lvl
    x = g + dx
    if up:
        box(POLY, g - d.hl, d.py1 - 0.01, g + d.hl, cy)
    else:
        box(POLY, g - d.hl, cy, g + d.hl, d.py0 + 0.01)
    box(POLY, min(g - d.hl, x - 0.15), cy - 0.15, max(g + d.hl, x + 0.15), cy + 0.15)
    if cont:            # a second gate on the same pad draws its poly only (one contact, no bar)
        box(CONT, x - 0.08, cy - 0.08, x + 0.08, cy + 0.08)
        box(M1, x - 0.16, cy - 0.145, x + 0.16, cy + 0.145)    # 0.093 um2 (M1.d 0.09)
    return x, cy


def fat(d, k):
    # a strip that joins nothing else (the stacks' middle nodes) widened to 0.24 um for M1.d (0.09 um2)
    box(M1, d.sd[k] - 0.12, d.y0, d.sd[k] + 0.12, d.y1)


def strip(x, y1, y2):
    # a source or drain strip (0.16 wide) run on in Metal1 to a rail or a line
    box(M1, x - 0.08, y1, x + 0.08, y2)


def stub(xs, xv, y):
    # Metal1 from a strip at xs to a Via1 at xv (on a Metal2 line), at height y
    box(M1, min(xs - 0.08, xv - 0.19), y - 0.145, max(xs + 0.08, xv + 0.19), y + 0.145)
    via1(xv, y)


def rail(y1, y2):
    # 0.30 um high: the Via1 pads (0.29) stay inside, and no line is wider than 0.3 (M1.e)
    box(M1, 0, y1, W, y2)


def ntie(x1, x2, y1):
    # n-well tie, drawn (Activ, contacts, Metal1; no pSD) as in the array: the kit's ntap1 carries
    # nBuLay (NBL rules); 0.3 um high under a VDD rail
    box(ACT, x1, y1, x2, y1 + 0.30)
    n = int((x2 - x1 - 0.14 + 0.18) // 0.34)
    x0 = (x1 + x2) / 2 - (n * 0.34 - 0.18) / 2
    for k in range(n):
        box(CONT, x0 + 0.34 * k, y1 + 0.07, x0 + 0.34 * k + 0.16, y1 + 0.23)


def ptie(x1, x2, y1):
    # substrate tie band: Activ 0.3 high under a VSS rail, pSD 0.03 around (pSD.c1), contacts
    box(ACT, x1, y1, x2, y1 + 0.30)
    box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y1 + 0.33)
    n = int((x2 - x1 - 0.14 + 0.18) // 0.34)
    x0 = (x1 + x2) / 2 - (n * 0.34 - 0.18) / 2
    for k in range(n):
        box(CONT, x0 + 0.34 * k, y1 + 0.07, x0 + 0.34 * k + 0.16, y1 + 0.23)


# Metal4 spine x positions
XVDD4, XVSS4, XDINB4, XDIN4 = 0.45, 0.95, 1.405, 1.915

# ================= VSS rail at the bottom (its only tie is through the VSS spine) =================
R0 = (0.32, 0.62)       # 0.02 above the kept-free band
rail(*R0)
# VSS stack: Via1 and Via2 at the middle (Metal2 and Metal3 free there), Metal3 out to the spine
via1(XC, 0.46)
hline(M2, XC - 0.36, XC + 0.36, 0.46)                      # 0.72 x 0.2: 0.144 um2 (M2 area)
via2(XC, 0.46)
hline(M3, XVSS4 - 0.145, XC + 0.36, 0.46)
via3(XVSS4, 0.46)

# ================= write driver: one 4-finger NMOS, 0.5 um fingers (each device 0.50/0.13) =======
# BL -WEN- NBL -DINB- VSS -DIN- NBLB -WEN- BLB: both stacks share the VSS strip, the enables sit at
# the ends next to their bitline, as in the schematic (xnwa, xnda, xndb, xnwb)
wd = dev("nmos", 2.0, 0.13, 4, (W - 2.34) / 2, R0[1] + 0.18)
fat(wd, 1)
fat(wd, 3)
strip(wd.sd[2], R0[0] + 0.1, wd.y0)                         # VSS down to the rail
stub(wd.sd[0], XBL, wd.ym)
stub(wd.sd[4], XBLB, wd.ym)
# DINB and DIN gates: contacts at level 0, a Via1 to Via3 stack each onto their Metal4 spines
for k in (1, 2):                                            # on the spines XDINB4, XDIN4
    x, y = gcon(wd, k, True, 0)
    via1(x, y)
    vline(M2, x, y - 0.36, y + 0.36)
    via2(x, y)
    vline(M3, x, y - 0.36, y + 0.36)
    via3(x, y)
    yd = y
# WEN gates: contacts at level 1, joined by a Metal1 line over the level-0 pads; a stack at the
# left pad up to the Metal3 WEN line
xa, yw = gcon(wd, 0, True, 1)
xb, _ = gcon(wd, 3, True, 1)
box(M1, xa - 0.16, yw - 0.145, xb + 0.16, yw + 0.145)
via1(xa, yw)
YWEN = yw + 0.43
box(M2, xa - 0.1, yw - 0.145, xa + 0.1, YWEN + 0.165)     # 0.15 um2 (M2 area 0.144)
via2(xa, YWEN)
box(M3, 0, YWEN - 0.14, W, YWEN + 0.14)
label(M3, "WEN", 0, YWEN - 0.14, 0.3, YWEN + 0.14)

# ================= precharge: equaliser below, the pull-up pair above, their gates facing ==========
# xpeq 0.22/0.13 (BL -PCHB- BLB); pull-ups one 2-finger PMOS, 0.3 um fingers: BL -PCHB- VDD -PCHB- BLB
AEQ = yw + 0.48                                             # xpeq's poly 0.18 above the WEN pads (Gat.b)
XP0 = 0.31              # PMOS Activ 0.31 from the edge (NW.c, in the cell alone)
eq = dev("pmos", 0.22, 0.13, 1, XP0, AEQ)
stub(eq.sd[0], XBL, eq.ym)
stub(eq.sd[1], XBLB, eq.ym)
_, ypc = gcon(eq, 0, True, 0)
pu = dev("pmos", 0.6, 0.13, 2, XP0, ypc + 0.33)
gcon(pu, 0, False, 0, cont=False)
gcon(pu, 1, False, 0)
box(POLY, pu.g[0], ypc - 0.15, pu.g[1], ypc + 0.15)        # one poly pad for the three gates
box(M1, pu.g[0] - 0.16, ypc - 0.145, XC + 0.105, ypc + 0.145)
via1(XC, ypc)
vline(M2, XC, ypc - 0.36, ypc + 0.36)
via2(XC, ypc)
box(M3, 0, ypc - 0.14, W, ypc + 0.14)
label(M3, "PCHB", 0, ypc - 0.14, 0.3, ypc + 0.14)
stub(pu.sd[0], XBL, pu.ym)
stub(pu.sd[2], XBLB, pu.ym)
# one pSD over both rows and the gate channel between them (two pSD edges 0.30 apart: pSD.b 0.31)
box(PSD, 0, eq.y0 - 0.30, W, pu.y1 + 0.30)
# VDD rail R1 over an n-well tie, 0.06 above the pull-ups' pSD (which ends 0.30 beyond their Activ)
YT1 = pu.y1 + 0.36                                          # the tie 0.06 from the pull-ups' pSD
ntie(1.95, 3.05, YT1)
R1 = (YT1, YT1 + 0.30)
rail(*R1)
strip(pu.sd[1], pu.y1, R1[0] + 0.05)
# VDD stack on R1 at the middle, Metal3 out to the VDD spine
yr1 = (R1[0] + R1[1]) / 2
via1(XC, yr1)
vline(M2, XC, yr1 - 0.36, yr1 + 0.36)
via2(XC, yr1)
hline(M3, XVDD4 - 0.145, XC + 0.1, yr1)
vline(M3, XC, yr1 - 0.36, yr1 + 0.36)
via3(XVDD4, yr1)

# ================= ptap band and VSS rail above the lower n-well ===================================
XXB, XSOB = 0.80, 1.31  # Metal2 tracks: XB, SOB; XA and SO mirror them about the middle
XXA, XSO = W - XXB, W - XSOB
NWA = YT1 + 0.30 + 0.24                                     # lower n-well's top: 0.24 over the tie (NW.e)
YPA = NWA + 0.24                                            # substrate tie 0.24 from the n-well (NW.f)
ptie(0.25, W - 0.25, YPA)
RA = (YPA, YPA + 0.30)
rail(*RA)
yra = (RA[0] + RA[1]) / 2
via1(XC, yra)
hline(M2, XC - 0.36, XC + 0.36, yra)
via2(XC, yra)
hline(M3, XVSS4 - 0.145, XC + 0.36, yra)
via3(XVSS4, yra)

# ================= tail: 0.5/0.13 as two 0.25 um fingers about the middle (VSS -SAE- TAIL -SAE- VSS)
# sources down to the rail; the two gates joined by a poly bar below, one contact in the middle, a
# stack up to the Metal3 SAE line; TAIL straight up to the pair
ysa = RA[1] + 0.18 + 0.145
AT = ysa + 0.33
tl = dev("nmos", 0.5, 0.13, 2, XC - 0.72, AT)
for x in (tl.sd[0], tl.sd[2]):
    strip(x, RA[1] - 0.05, tl.y0 + 0.02)
box(POLY, tl.g[0] - tl.hl, tl.py0 - 0.12, tl.g[1] + tl.hl, tl.py0 + 0.01)
box(POLY, XC - 0.15, ysa - 0.15, XC + 0.15, tl.py0 + 0.01)
box(CONT, XC - 0.08, ysa - 0.08, XC + 0.08, ysa + 0.08)
box(M1, XC - 0.16, ysa - 0.145, XC + 0.16, ysa + 0.145)
via1(XC, ysa)
hline(M2, XC - 0.36, XC + 0.36, ysa)
via2(XC, ysa)
box(M3, 0, ysa - 0.14, W, ysa + 0.14)
label(M3, "SAE", 0, ysa - 0.14, 0.3, ysa + 0.14)

# ================= input pair: a 2 x 2 common centroid (cross-quad) with end dummies ===============
# Each of xnin1 (BL, drain XB) and xnin2 (BLB, drain XA) is two 0.25/0.20 um fingers, one in each of
# two rows, on the diagonals: lower row XB [d] XB -BL- TAIL -BLB- XA [d] XA, upper row its mirror
# XA [d] XA -BLB- TAIL -BL- XB [d] XB. Both devices have the same centre (a linear gradient cancels),
# and each finger has a dummy gate on its outer side and the other device on its inner side. A
# dummy's gate and both its diffusions are on the drain beside it, so it is off (Vgs = 0) and LVS drops
# it; every row has one dummy on XA and one on XB, so both drains carry the same diffusion and dummy
# load. The wiring is mirrored too: each row's outer ties join their drain's track (XB at x 0.80, XA at
# 2.52) directly in the lower row and by a Metal3 link of the same length in the upper row.
def quad_row(y):
    return dev("nmos", 1.0, 0.2, 4, (W - 2.86) / 2, y)


AP1 = AT + 0.95         # the lower row's ties 0.18 above the tail's strips
p1 = quad_row(AP1)
yl = p1.y0 - 0.33       # lower row's ties, below it
ym0 = p1.y1 + 0.33      # lower row's BL and BLB contacts, above it
ym1 = ym0 + 0.47        # upper row's ties, below it
AP2 = ym1 + 0.33
p2 = quad_row(AP2)
yu0 = p2.y1 + 0.33      # upper row's BLB contact
yu1 = yu0 + 0.47        # upper row's BL contact


def ties(d, y, ext):
    # dummy gates 0 and 3 with their two diffusions: one Metal1 'U' each, at height y; ext runs the
    # left tie right and the right tie left (to a Via1 of the upper row's link)
    for (i, j, k, e) in ((0, 1, 0, ext), (3, 4, 3, -ext)):
        gcon(d, k, False, cy=y)
        x1, x2 = d.sd[i] - 0.08, d.sd[j] + 0.08
        if e > 0:
            x2 += e
        if e < 0:
            x1 += e
        box(M1, x1, y - 0.145, x2, y + 0.145)
        strip(d.sd[i], y, d.y0 + 0.05)
        strip(d.sd[j], y, d.y0 + 0.05)


ties(p1, yl, 0)
via1(XXB, yl)
via1(XXA, yl)
ties(p2, ym1, 0.27)
strip(XC, tl.y1 - 0.05, p1.y0 + 0.05)                       # TAIL: tail to lower row
strip(XC, p1.y1 - 0.05, p2.y0 + 0.05)                       # TAIL: lower row to upper row
# lower row: BL and BLB contacts above it on a poly jog outward, Metal1 out to the bitlines
xbl, _ = gcon(p1, 1, True, cy=ym0, dx=-0.15)
xblb, _ = gcon(p1, 2, True, cy=ym0, dx=0.15)
stub(xbl, XBL, ym0)
stub(xblb, XBLB, ym0)
# upper row: the links of its ties, Metal2 pads 0.21 from the XB and XA tracks, Metal3 0.5 um apart
XLA, XLB = XXB + 0.41, XXA - 0.41
for xv, xt, dy in ((XLA, XXA, -0.25), (XLB, XXB, 0.25)):
    via1(xv, ym1)
    vline(M2, xv, ym1 - 0.40, ym1 + 0.40)
    via2(xv, ym1 + dy)
    hline(M3, min(xv, xt) - 0.145, max(xv, xt) + 0.145, ym1 + dy)
    via2(xt, ym1 + dy)
# upper row: BLB contact (left gate) at level 0 and BL contact (right gate) at level 1 above it
xblb2, _ = gcon(p2, 1, True, cy=yu0)
xbl2, _ = gcon(p2, 2, True, cy=yu1)
box(M1, xblb2 - 0.16, yu0 - 0.145, XBLB + 0.19, yu0 + 0.145)
via1(XBLB, yu0)
box(M1, XBL - 0.19, yu1 - 0.145, xbl2 + 0.16, yu1 + 0.145)
via1(XBL, yu1)
vline(M2, XBL, 0, yu1 + 0.145)
vline(M2, XBLB, 0, yu0 + 0.145)
label(M2, "BL", XBL - 0.1, 0, XBL + 0.1, 0.3)
label(M2, "BLB", XBLB - 0.1, 0, XBLB + 0.1, 0.3)

# ================= cross-coupled pair: NMOS row, gate channel, PMOS row ============================
# each side an inverter (shared vertical poly): input SO, output SOB on the left; the mirror on the
# right. SO and SOB run on Metal2 tracks (x 2.01, 1.31) up to the latch; the channel holds the two
# cross lines, 0.41 um apart (less coupling between SO and SOB)
AX = yu1 + 0.52         # the cross NMOS gates' poly 0.18 from the BL contact's pad
nx1 = dev("nmos", 0.4, 0.13, 1, XXB - 0.15, AX)            # XB -SO- SOB
nx2 = dev("nmos", 0.4, 0.13, 1, XSO - 0.15, AX)            # SO -SOB- XA
yla = nx1.y1 + 0.33                                        # SO line (level a)
ylb = yla + 0.70                                           # SOB line
APX = ylb + 0.33
px1 = dev("pmos", 0.3, 0.13, 1, XXB - 0.15, APX)           # VDD -SO- SOB
px2 = dev("pmos", 0.3, 0.13, 1, XSO - 0.15, APX)           # SO -SOB- VDD
for n, p in ((nx1, px1), (nx2, px2)):
    box(POLY, n.g[0] - n.hl, n.py1 - 0.01, n.g[0] + n.hl, p.py0 + 0.01)
x1, _ = gcon(nx1, 0, True, cy=yla)
x2, _ = gcon(nx2, 0, True, cy=ylb)
box(M1, x1 - 0.16, yla - 0.145, XSO + 0.105, yla + 0.145)
via1(XSO, yla)
box(M1, XSOB - 0.105, ylb - 0.145, x2 + 0.16, ylb + 0.145)
via1(XSOB, ylb)
for x in (XXB, XSOB, XSO, XXA):
    via1(x, nx1.ym)
via1(XSOB, px1.ym)
via1(XSO, px2.ym)
R2 = (px1.y1 + 0.18, px1.y1 + 0.48)
rail(*R2)
strip(px1.sd[0], px1.y1, R2[0] + 0.05)
strip(px2.sd[1], px2.y1, R2[0] + 0.05)

# ================= resets of XB and XA (0.22/0.13), their sources down to R2 =======================
ARS1 = R2[1] + 0.18
rb = dev("pmos", 0.22, 0.13, 1, XXB - 0.15, ARS1)          # XB -SAE- VDD
ra = dev("pmos", 0.22, 0.13, 1, XXA + 0.15 - 0.87, ARS1)   # VDD -SAE- XA
strip(rb.sd[1], R2[1] - 0.05, rb.y0 + 0.02)
strip(ra.sd[0], R2[1] - 0.05, ra.y0 + 0.02)
via1(XXB, rb.ym)
via1(XXA, ra.ym)
_, ysae = gcon(rb, 0, True, 0)
gcon(ra, 0, True, 0)
# XB and XA tracks: from the pair's lower ties past the cross NMOS to these resets
vline(M2, XXB, yl - 0.145, rb.ym + 0.145)
vline(M2, XXA, yl - 0.145, ra.ym + 0.145)
# ================= resets of SOB and SO (0.22/0.13), gates facing the ones below ===================
ARS2 = ysae + 0.33
rsb = dev("pmos", 0.22, 0.13, 1, XSOB + 0.15 - 0.87, ARS2)  # VDD -SAE- SOB
rso = dev("pmos", 0.22, 0.13, 1, XSO - 0.15, ARS2)          # SO -SAE- VDD
gcon(rsb, 0, False, 0, cont=False)
gcon(rso, 0, False, 0, cont=False)
XSAE1, XSAE3 = 2.66, 3.00   # SAE's Via1 and its Metal3 spine, right of the SO track
box(M1, min(rb.g[0], rsb.g[0]) - 0.16, ysae - 0.145, XSAE1 + 0.16, ysae + 0.145)
via1(XSOB, rsb.ym)
via1(XSO, rso.ym)
# SAE stack: Via1 beside the SO track, a flat Metal2 pad, Via2 over the Metal3 spine at the edge,
# which runs down to the SAE line under the tail
via1(XSAE1, ysae)
hline(M2, XSO + 0.1 + 0.22, XSAE3 + 0.15, ysae)
via2(XSAE3, ysae)
box(M3, XSAE3 - 0.1, ysa, XSAE3 + 0.1, ysae + 0.145)
# VDD rail and n-well tie above the resets
YT2 = rsb.y1 + 0.36
ntie(0.5, W - 0.5, YT2)
R2B = (YT2, YT2 + 0.30)
rail(*R2B)
strip(rsb.sd[0], rsb.y1 - 0.02, R2B[0] + 0.05)
strip(rso.sd[1], rso.y1 - 0.02, R2B[0] + 0.05)
yr2 = (R2B[0] + R2B[1]) / 2
via1(XVDD4, yr2)
vline(M2, XVDD4, yr2 - 0.36, yr2 + 0.36)
via2(XVDD4, yr2)
vline(M3, XVDD4, yr2 - 0.36, yr2 + 0.36)
via3(XVDD4, yr2)
# R2 and R2B joined by Metal1 straps 0.12 um inside both edges (0.24 um to the neighbour's strap)
box(M1, 0.12, R2[0], 0.28, R2B[1])
box(M1, W - 0.28, R2[0], W - 0.12, R2B[1])
box(PSD, 0, px1.y0 - 0.30, W, rsb.y1 + 0.30)               # cross PMOS to resets, one pSD
NWB = (px1.y0 - 0.31, YT2 + 0.30 + 0.24)

# ================= ptap band and VSS rail below the latch ==========================================
YP1 = NWB[1] + 0.24
ptie(0.25, W - 0.25, YP1)
RT = (YP1, YP1 + 0.30)
rail(*RT)
yrt = (RT[0] + RT[1]) / 2
via1(XVDD4, yrt)
hline(M2, 0.15, 0.87, yrt)              # lying flat: 0.21 from the VDD stack's pad just below
via2(XVDD4, yrt)
hline(M3, XVDD4 - 0.145, XVSS4 + 0.145, yrt)
via3(XVSS4, yrt)
ANN = RT[1] + 0.03 + 0.30                   # pSD of the band 0.30 from the NMOS gates (pSD.j)

# ================= output latch: two NAND2, NMOS and PMOS rows, shared gates =======================
# NMOS: QL -QLB- NA -SOB- VSS -SO- NB -QL- QLB (xna1, xna2, xnb2, xnb1), 0.4 um fingers
# PMOS: VDD -QLB- QL -SOB- VDD -SO- QLB -QL- VDD (xpa2, xpa1, xpb1, xpb2), 0.3 um fingers
nn = dev("nmos", 1.6, 0.13, 4, (W - 2.34) / 2, ANN)
strip(nn.sd[2], RT[1] - 0.05, nn.y0)
fat(nn, 1)
fat(nn, 3)
yl0 = nn.y1 + 0.33
yl1 = yl0 + 0.50
yl2 = yl1 + 0.70      # QL and QLB lines 0.41 apart: less coupling between them
APP = yl2 + 0.33
pp = dev("pmos", 1.2, 0.13, 4, (W - 2.34) / 2, APP)
for k in range(4):
    box(POLY, nn.g[k] - nn.hl, nn.py1 - 0.01, nn.g[k] + nn.hl, pp.py0 + 0.01)
# L0: SOB and SO gates, from their tracks
xs, _ = gcon(nn, 1, True, cy=yl0)
box(M1, XSOB - 0.105, yl0 - 0.145, xs + 0.16, yl0 + 0.145)
via1(XSOB, yl0)
xs, _ = gcon(nn, 2, True, cy=yl0)
box(M1, xs - 0.16, yl0 - 0.145, XSO + 0.105, yl0 + 0.145)
via1(XSO, yl0)
vline(M2, XSOB, nx1.ym - 0.145, yl0 + 0.145)
vline(M2, XSO, nx1.ym - 0.145, yl0 + 0.145)
# L1: QL: the NMOS strip straight up, the gate of xnb1/xpb2, Via1 to Metal2 up to the PMOS strip
xq, _ = gcon(nn, 3, True, cy=yl1)
strip(nn.sd[0], nn.y1 - 0.05, yl1)
box(M1, nn.sd[0] - 0.08, yl1 - 0.145, xq + 0.16, yl1 + 0.145)
via1(pp.sd[1], yl1)
via1(pp.sd[1], pp.ym)
vline(M2, pp.sd[1], yl1 - 0.145, pp.ym + 0.145)
# L2: QLB: from the NMOS strip on Metal2, the gate of xna1/xpa2, the PMOS strip on Metal2
xq, _ = gcon(nn, 0, True, cy=yl2)
box(M1, xq - 0.16, yl2 - 0.145, nn.sd[4] + 0.105, yl2 + 0.145)
via1(nn.sd[4], nn.ym)
via1(nn.sd[4], yl2)
via1(pp.sd[3], yl2)
via1(pp.sd[3], pp.ym)
vline(M2, pp.sd[3], yl2 - 0.145, pp.ym + 0.145)
# n-well tie and VDD rail R3 above the PMOS
YT3 = pp.y1 + 0.36
ntie(0.5, W - 0.5, YT3)
R3 = (YT3, YT3 + 0.30)
rail(*R3)
for k in (0, 2, 4):
    strip(pp.sd[k], pp.y1 - 0.05, R3[0] + 0.05)
yr3 = (R3[0] + R3[1]) / 2
via1(XVDD4, yr3)
vline(M2, XVDD4, yr3 - 0.36, yr3 + 0.36)
via2(XVDD4, yr3)
vline(M3, XVDD4, yr3 - 0.36, yr3 + 0.36)
via3(XVDD4, yr3)
# ================= output inverter (right, under QLB's track) and data inverter (left) ==============
# xpo 1.2/0.13 as two 0.6 um fingers, xno 0.6/0.13 as two 0.3 um fingers: VDD|VSS -QLB- DOUT -QLB-
# VDD|VSS, their gate line right over the QLB strip of the latch, so QLB climbs straight up on
# Metal2 (2.6 fF of wire on QLB cost about 220 ps at ss_cold in the first cut, which took it round
# by the middle); xpi 0.22/0.13 and xni 0.15/0.13: VDD|VSS -DIN- DINB
XQLB = nn.sd[4]
AO = YT3 + 0.30 + 0.36
XPO = W - XP0 - 1.32
po = dev("pmos", 1.2, 0.13, 2, XPO, AO)
pi_ = dev("pmos", 0.22, 0.13, 1, XP0, AO)
for x in (po.sd[0], po.sd[2], pi_.sd[0]):
    strip(x, R3[1] - 0.05, AO + 0.05)
box(PSD, 0, po.y0 - 0.30, W, po.y1 + 0.30)
yi = po.y1 + 0.33
ANO = yi + 0.33
no = dev("nmos", 0.6, 0.13, 2, XPO, ANO)
ni = dev("nmos", 0.15, 0.13, 1, XP0, ANO)
for p, n in ((po, no), (pi_, ni)):
    for g in p.g:
        box(POLY, g - p.hl, p.py1 - 0.01, g + p.hl, n.py0 + 0.01)
gcon(po, 0, True, cy=yi)
gcon(po, 1, True, cy=yi)
box(M1, po.g[0] - 0.16, yi - 0.145, XQLB + 0.16, yi + 0.145)
via1(XQLB, yi)
vline(M2, XQLB, nn.ym - 0.145, yi + 0.145)
XDINM2 = XVDD4
xd, _ = gcon(pi_, 0, True, cy=yi)
box(M1, XDINM2 - 0.16, yi - 0.145, xd + 0.16, yi + 0.145)
via1(XDINM2, yi)
# DOUT: the two drain strips joined on Metal2 beside QLB's, Via1 off the strip over the gate (the
# pad 0.185 from the source strip), on to the top edge
XDOUT = po.sd[1] - 0.14
for d in (po, no):
    box(M1, XDOUT - 0.105, d.ym - 0.145, d.sd[1] + 0.08, d.ym + 0.145)
    box(V1, XDOUT - 0.095, d.ym - 0.095, XDOUT + 0.095, d.ym + 0.095)
# DINB: the two drain strips joined on Metal2, a stack down to its Metal4 spine
via1(pi_.sd[1], pi_.ym)
via1(ni.sd[1], ni.ym)
vline(M2, pi_.sd[1], pi_.ym - 0.145, ni.ym + 0.145)
via2(pi_.sd[1], pi_.ym)
hline(M3, pi_.sd[1] - 0.2, XDINB4 + 0.145, pi_.ym)          # 0.144 um2 (M3 area)
via3(XDINB4, pi_.ym)
# ptap band and VSS rail at the top
YP2 = no.y1 + 0.34      # pSD 0.31 from the NMOS gates (pSD.j)
ptie(0.25, W - 0.25, YP2)
R4 = (YP2, YP2 + 0.30)
rail(*R4)
for x in (no.sd[0], no.sd[2], ni.sd[0]):
    strip(x, no.y1 - 0.05, R4[0] + 0.05)
H = round(R4[1] + 0.2, 2)
yr4 = (R4[0] + R4[1]) / 2
via1(XC, yr4)
vline(M2, XC, yr4 - 0.6, yr4 + 0.145)
via2(XC, yr4)
hline(M3, XVSS4 - 0.145, XC + 0.145, yr4)
via3(XVSS4, yr4)
vline(M2, XDOUT, po.ym - 0.145, H)
vline(M2, XDINM2, yi - 0.145, H)
# DIN: a stack from its pin down to its Metal4 spine, above the DINB stack
ydn = ni.ym
via2(XDINM2, ydn)
hline(M3, XDINM2 - 0.145, XDIN4 + 0.145, ydn)
via3(XDIN4, ydn)
label(M2, "DOUT", XDOUT - 0.1, H - 0.3, XDOUT + 0.1, H)
label(M2, "DIN", XDINM2 - 0.1, H - 0.3, XDINM2 + 0.1, H)
label(M1, "VSS", 0, R0[0], 0.3, R0[1])
label(M1, "VDD", 0, R1[0], 0.3, R1[1])

# ================= Metal4 spines ===================================================================
vline(M4, XVSS4, 0.46 - 0.145, yr4 + 0.145)
vline(M4, XVDD4, yr1 - 0.145, yr3 + 0.145)
vline(M4, XDINB4, yd - 0.145, pi_.ym + 0.145)
vline(M4, XDIN4, yd - 0.145, ydn + 0.145)

# ================= wells ===========================================================================
box(NWELL, 0, eq.y0 - 0.31, W, NWA)
box(NWELL, 0, NWB[0], W, NWB[1])
box(NWELL, 0, pp.y0 - 0.31, W, po.y1 + 0.31)

# The PMOS PCells' own n-well reaches 0.31 um beyond their Activ, past the cell's edge for the rows
# 0.22 um from it: flatten the devices and cut the n-well to the frame (the full-width n-well boxes
# above already meet the neighbour's), so that the cell is exactly 3.32 um wide
top.flatten(True)
nw = pya.Region(top.shapes(L(NWELL))).merged() & pya.Region(pya.Box(0, 0, int(round(W * 1000)), int(round(H * 1000))))
top.shapes(L(NWELL)).clear()
top.shapes(L(NWELL)).insert(nw)

# ================= the pair cell: column 0 and column 1 mirrored in x ==============================
pair = ly.create_cell("sram_col_pair")
pair.insert(pya.DCellInstArray(top.cell_index(), pya.DTrans(0, False, 0, 0)))
pair.insert(pya.DCellInstArray(top.cell_index(), pya.DTrans(pya.DTrans.M90, 2 * W, 0)))
row4 = ly.create_cell("sram_col_row4")
for c in range(4):
    t = pya.DTrans(pya.DTrans.M90, (c + 1) * W, 0) if c % 2 else pya.DTrans(0, False, c * W, 0)
    row4.insert(pya.DCellInstArray(top.cell_index(), t))

os.makedirs(OUT, exist_ok=True)
opt = pya.SaveLayoutOptions()
opt.write_context_info = False          # plain GDS: PCells written as ordinary cells
for name in ("sram_col", "sram_col_pair", "sram_col_row4"):
    out = pya.Layout()
    out.dbu = ly.dbu
    out.create_cell(name).copy_tree(ly.cell(name))
    out.write(os.path.join(OUT, name + ".gds"), opt)
bb = top.dbbox()
print(f"sram_col: {bb.width():.2f} x {bb.height():.2f} um (frame {W:.2f} x {H:.2f} um, "
      f"{W * H:.1f} um2); bbox {bb}")

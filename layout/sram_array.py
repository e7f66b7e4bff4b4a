# sram_array: the 16 x 16 sram_bitcell array, drawn from the kit's PCells (KLayout Python).
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sram_array.py
# Writes build/gds/sram_bitcell.gds and build/gds/sram_array.gds; prints both areas.
# Cell: thin 6T, one N column at each side, the two pull-ups in an n-well column between them;
# half B is half A turned 180 degrees about the cell centre. Columns mirror in x, rows in y, so
# neighbouring rows share VDD lines (Metal3) and BL/BLB lines (Metal2), never a CVSS line.
# Edge: a dummy column at each side and a dummy row above and below, every node on VDD; tap rows
# beyond the dummy rows and one tap row (GAP high) between rows 7 and 8, which halves the latch-up
# distances (LU.a, LU.b). Each row's two Metal1 CVSS lines are joined at both ends of the row by a
# pad with a Via1-Via3 stack up to a Metal4 strap over the row (Metal5 stays free).
# Edges that the bank abuts (layout/sram_bank.py): at the left edge (x = XLE, the left CVSS pads'
# edge) each row's WL on Metal3 (through a channel in the left pad stack) and its pad stack up to the
# Metal4 strap, for sram_rowdrv, which overlaps the pads by 0.595 um (CV1_Y below); at the top edge
# the bitlines on Metal2 (run through the top tap row), for sram_col. The three tap rows' Metal1 VSS
# lines are joined by a strap at the right edge, under the VDD strap.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (ACT, CONT, M1, M2, M3, M4, NWELL, OUT, PIN, POLY, PSD, TXT, V1, V2, V3,  # noqa: E402
                 Kit)

ROWS, COLS = 16, 16

# cell frame (um)
W, H = 3.32, 2.32       # 7.70 um2
XL = 0.37               # N column centre: its poly end caps 0.09 from the edge (Gat.b 0.18 to the mirror)
XP1 = XL + 0.92         # pull-up column: 0.62 from the N column (NW.c + NW.d, 0.31 each)
XP2 = W - XP1           # second pull-up column; 0.44 between them for two poly contacts (Cnt.e 0.14)
YC = 0.54               # CVSS pad centre: its line below at 0.18 from the pull-up's VDD pad (M1.b)
YLINE = (0.09, 0.25)    # CVSS line: 0.18 from the next row's line (M1.b)

kit = Kit()
ly, L, pcell = kit.ly, kit.L, kit.pcell


def box(cell, spec, x1, y1, x2, y2):
    cell.shapes(L(spec)).insert(pya.DBox(x1, y1, x2, y2))


def label(cell, spec, text, x1, y1, x2, y2):
    box(cell, PIN[spec], x1, y1, x2, y2)
    cell.shapes(L(TXT[spec])).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# devices, one PCell at a time; all turned 90 degrees so that diffusion runs up the column
nmos = pcell("nmos", w="0.2u", l="0.13u", ng="1")      # xpd*, xpg*: 0.20/0.13
pmos = pcell("pmos", w="0.15u", l="0.2u", ng="1")      # xpu*: 0.15/0.20
ptap = pcell("ptap1", w="0.5u", l="0.4u")              # substrate tie: pSD area 0.26 um2 (pSD.k)
R90 = 1

# ---- the bitcell: half A (left column, first pull-up, their wiring); half B is its turn by 180.
# One drawing serves three cells. keep(y1, y2) drops what lies outside a band of the half; dummy adds
# the shorts that put every node of a dummy on VDD (LVS drops a device whose gate, source and drain
# share a net); strap, blvia and wlvia join the cell to its CVSS line, bitline and wordline.
yg = YC + 0.22          # pull-down gate bottom edge (0.76)
ya = YC + 0.79          # access gate bottom edge (1.33)
xq = XP1 + 0.29         # QB contact: 0.14 from both pull-up columns
xw = XL + 0.31          # wordline contact: 0.16 from the N column


def draw_half(name, keep=lambda y1, y2: True, dummy=False, strap=True, blvia=True, wlvia=True):
    half = ly.create_cell(name)

    def b(spec, x1, y1, x2, y2):
        if keep(y1, y2):
            box(half, spec, x1, y1, x2, y2)

    def dev(pc, x, y, y1, y2):          # y1, y2: the device's diffusion
        if keep(y1, y2):
            half.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(R90, False, x, y)))
    # pull-down xpd1: CVSS pad at YC, gate, Q pad shared with the access device
    dev(nmos, XL + 0.15, YC - 0.15, YC - 0.15, YC + 0.72)
    # access xpg1: Q pad, gate (wordline), BL pad
    dev(nmos, XL + 0.15, YC + 0.42, YC + 0.42, YC + 1.29)
    # pull-up xpu1: VDD pad level with the CVSS pad, gate on the pull-down's poly line, Q drain
    dev(pmos, XP1 + 0.15, YC - 0.15, YC - 0.15, YC + 0.79)
    # poly: QB line from the pull-down to the pull-up gate, on to its contact between the pull-ups
    b(POLY, XL + 0.23, yg, XP1 - 0.19, yg + 0.13)
    b(POLY, xq - 0.07, yg - 0.04, xq + 0.23, yg + 0.26)
    b(CONT, xq, yg + 0.03, xq + 0.16, yg + 0.19)
    # poly: wordline stub of the access device to its contact in the N-to-well gap
    b(POLY, XL + 0.23, ya, xw + 0.23, ya + 0.13)
    b(POLY, xw - 0.07, ya + 0.02, xw + 0.23, ya + 0.32)
    b(CONT, xw, ya + 0.09, xw + 0.16, ya + 0.25)
    # Metal1: CVSS line and the pull-down's strap to it
    b(M1, 0, YLINE[0], W, YLINE[1])
    if strap:
        b(M1, XL - 0.13, YLINE[0], XL + 0.13, YC + 0.08)
    # Metal1: Q from the N column to the pull-up drain and up to the Q contact (drawn by half B)
    b(M1, XL - 0.13, YC + 0.49, XP1 + 0.01, YC + 0.65)
    b(M1, XP1 - 0.29, YC + 0.56, XP1 + 0.13, YC + 0.72)
    b(M1, XP1 - 0.13, YC + 0.56, XP1 + 0.13, YC + 1.04)
    b(M1, XP1 - 0.13, YC + 0.78, xq + 0.16, YC + 1.04)
    # Metal1 over the QB contact, down to the bridge toward the second pull-up's drain
    b(M1, xq, yg - 0.02, xq + 0.16, yg + 0.24)
    # Metal1 over the wordline contact and its via
    b(M1, xw, ya + 0.04, xw + 0.16, ya + 0.30)
    b(M1, xw, ya + 0.25, xw + 0.21, ya + 0.54)
    b(V1, xw + 0.01, ya + 0.30, xw + 0.20, ya + 0.49)
    # Metal1 and via on the BL pad (area 0.09 um2, M1.d)
    b(M1, XL - 0.13, YC + 0.97, XL + 0.13, YC + 1.32)
    if blvia:
        b(V1, XL - 0.095, YC + 1.045, XL + 0.095, YC + 1.235)
    # Metal1 and via on the pull-up's VDD pad, the via beside the pad toward the N column
    b(M1, XP1 - 0.305, YC - 0.105, XP1 + 0.13, YC + 0.105)
    b(V1, XP1 - 0.255, YC - 0.095, XP1 - 0.065, YC + 0.095)
    # Metal2: BL; the wordline jumper down to Metal3; the VDD jumper down to the row edge
    b(M2, XL - 0.10, 0, XL + 0.10, H)
    b(M2, xw + 0.005, H / 2 - 0.145, xw + 0.205, ya + 0.54)
    if wlvia and keep(H / 2 - 0.145, ya + 0.54):
        b(V2, xw + 0.01, H / 2 - 0.095, xw + 0.20, H / 2 + 0.095)
    b(M2, XP1 - 0.26, -0.145, XP1 - 0.06, YC + 0.145)
    b(V2, XP1 - 0.255, -0.095, XP1 - 0.065, 0.095)
    # Metal3: VDD at the row edge (shared with the mirrored row), wordline at mid height
    b(M3, 0, -0.2, W, 0.2)
    b(M3, 0, H / 2 - 0.1, W, H / 2 + 0.1)
    # wells and implant: n-well and pSD columns over both pull-ups, full height
    b(NWELL, XP1 - 0.46, 0, XP2 + 0.46, H / 2)
    b(PSD, XP1 - 0.375, 0, XP2 + 0.375, H / 2)
    if dummy:
        # dummy shorts: N column pads (two pieces, one a device), pull-up drain to its VDD pad,
        # QB contact to that pad, wordline contact to the BL pad
        b(M1, XL - 0.13, YC - 0.08, XL + 0.13, YC + 0.65)
        b(M1, XL - 0.13, YC + 0.49, XL + 0.13, YC + 1.32)
        b(M1, XP1 - 0.13, YC, XP1 + 0.03, YC + 0.72)
        b(M1, XP1 + 0.03, YC, xq + 0.16, YC + 0.20)
        b(M1, XL, YC + 0.97, xw + 0.16, YC + 1.13)
    return half


def two_halves(name, a, bh):
    c = ly.create_cell(name)
    c.insert(pya.DCellInstArray(a.cell_index(), pya.DTrans(0, False, 0, 0)))
    c.insert(pya.DCellInstArray(bh.cell_index(), pya.DTrans(2, False, W, H)))
    return c


half = draw_half("sram_bitcell_half")
cell = two_halves("sram_bitcell", half, half)
# Edge dummies: a dummy column is the whole cell (the outer N column faces an N column 0.44 um away);
# a dummy row is only the mirrored row's band within CLIP of the edge (nearest pull-down, pull-up and
# access device, their poly, CVSS and VDD lines), since a whole row puts the middle rows' N+ 20.8 um
# from the tap rows (LU.b 20 um). Real CVSS, WL and BL lines cross the dummies; no dummy joins them.
CLIP = 1.40             # band: the devices whose diffusion ends within 1.36 um of the edge
HD = 1.30               # band height: the tap row's ptap 0.24 um beyond the band's last diffusion
dhalf = draw_half("sram_dummy_half", dummy=True, strap=False, wlvia=False)
dummy = two_halves("sram_dummy", dhalf, dhalf)
dummy_row = two_halves("sram_dummy_row",
                       draw_half("sram_dummy_row_a", keep=lambda y1, y2: y2 <= CLIP, dummy=True, blvia=False),
                       draw_half("sram_dummy_row_b", keep=lambda y1, y2: y1 >= H - CLIP, dummy=True, blvia=False))

# ---- the array: 16 x 16 cells, a dummy column each side, a dummy row band above and below, a tap
# row between rows MID - 1 and MID
arr = ly.create_cell("sram_array")
TAP = 1.25              # tap row: ptap, n-well tie and the VSS line below them
MID = 8                 # the middle tap row lies below row MID
GAP = 1.10              # its height: VSS line and ptaps, n-well ties above them (M1.b to both CVSS lines)
X0, Y0 = 0.0, TAP + HD
XR = X0 + COLS * W
XA, XB = X0 - W, XR + W  # outer edges of the dummy columns
# CVSS ends (each side of the array): Metal1 pad over both lines of the row, Metal2 and Metal3 pads
# XS wide, 0.21 from the wordline's and the edge VDD lines' Metal3 ends, a 2 x 3 stack of Via1 to
# Via3 (9 ohm each, process specification 2.14), the Metal4 strap over the row from pad to pad
XS = 0.70               # stack pads: two vias side by side with 0.05 enclosure (V*.c1)
XE = 0.21 + XS          # pads reach XE beyond the dummy column (0.21: M3.b to the wordline's end)
XLE = XA - XE           # the left edge: the left CVSS pads' (the row driver overlaps it, below)
XVDD = XB + XE + 0.25   # VDD strap on Metal3 (M3.e 0.24 beside the CVSS pads)
XVSS = XVDD + 0.10      # VSS strap on Metal1, 0.3 wide, under the VDD strap, 0.35 right of the CVSS pads
#                         (M1.e 0.22 beside a pad), its right edge the array's
# Left CVSS ends: sram_rowdrv's CVSS column (Metal1 to Metal4, 0.29 wide, 0.305 from the driver's right
# edge) lies on the pads' first 0.29 um, and the driver's 0.3 um keep-out (WL on Metal3, CVSS on
# Metal4 only) over the next 0.3, so the driver overlaps the array by 0.595 um (layout/sram_bank.py).
# The first via column is at the driver's own via heights (row-relative y, unmirrored row), so that
# the two coincide; the second, 0.41 to the right, holds four more of each level.
CV1_Y = (0.45, 0.86, 1.27, 1.68)                        # Via1, both columns (the driver's)
CV2_Y = ((0.30, 0.71, 1.98), (0.30, 0.71, 1.61, 2.02))  # Via2 and Via3, first column (the driver's
#                                                         but 1.57, out of the upper piece) and second


def ry(r):
    # bottom edge of row r (r = -1 and ROWS: the dummy row bands)
    return Y0 + r * H + (GAP if r >= MID else 0.0)


YT = ry(ROWS)           # top edge of the last row
YG = ry(MID) - GAP      # bottom edge of the middle tap row


def place(c_, r, c):
    mx, my = c % 2 == 1, r % 2 == 1
    x = X0 + c * W + (W if mx else 0)
    y = ry(r) + (H if my else 0)
    if mx and my:
        t = pya.DTrans(2, False, x, y)
    elif mx:
        t = pya.DTrans(pya.DTrans.M90, x, y)
    elif my:
        t = pya.DTrans(pya.DTrans.M0, x, y)
    else:
        t = pya.DTrans(0, False, x, y)
    arr.insert(pya.DCellInstArray(c_.cell_index(), t))


for r in range(ROWS):
    for c in range(COLS):
        place(cell, r, c)
    for c in (-1, COLS):
        place(dummy, r, c)
for r in (-1, ROWS):
    for c in range(-1, COLS + 1):
        place(dummy_row, r, c)


def xbl(c):
    return X0 + c * W + (W - XL if c % 2 else XL)


def xblb(c):
    return X0 + c * W + (XL if c % 2 else W - XL)


# bitlines (and the dummy columns' lines) run on through the dummy rows and across the middle tap
# row; the real columns' lines also through the top tap row to the array's top edge, where the
# abutted sram_col takes them on Metal2 (the bank, layout/sram_bank.py)
for c in range(-1, COLS + 1):
    for x in (xbl(c), xblb(c)):
        box(arr, M2, x - 0.1, Y0 - HD, x + 0.1, Y0)
        box(arr, M2, x - 0.1, YT, x + 0.1, YT + HD + (1.2 if 0 <= c < COLS else 0))
        box(arr, M2, x - 0.1, YG, x + 0.1, YG + GAP)

# tap rows beyond the dummy rows: an n-well tie on every n-well column, ptap1 at every column
# boundary with a Metal1 stub down to the VSS line; the n-well ties reach the edge VDD line through
# Metal2 across the dummy row. The n-well tie is drawn (Activ, three contacts, Metal1 in the well):
# the kit's ntap1 carries nBuLay, which must stay 1 um from N+ (NBL.e), and LU.a wants the tie
# within 0.5 um of the dummy row to keep the middle rows' P+ within 20 um
for top in (False, True):
    def ym(v):
        return YT + (Y0 - v) if top else v

    def bx(spec, x1, y1, x2, y2):
        box(arr, spec, x1, min(ym(y1), ym(y2)), x2, max(ym(y1), ym(y2)))
    ye = Y0 - HD                                # outer edge of the dummy row
    for c in range(-1, COLS + 1):
        xc = X0 + c * W + W / 2
        yn = ye - 0.92                          # tie 0.18 below the pull-up's pSD (pSD.d)
        bx(ACT, xc - 0.5, yn, xc + 0.5, yn + 0.52)
        for k in range(3):
            bx(CONT, xc - 0.42 + 0.34 * k, yn + 0.18, xc - 0.26 + 0.34 * k, yn + 0.34)
        bx(M1, xc - 0.42, yn + 0.13, xc + 0.42, yn + 0.39)
        bx(NWELL, xc - 0.83, yn - 0.24, xc + 0.83, Y0)
        bx(V1, xc - 0.095, yn + 0.165, xc + 0.095, yn + 0.355)
        bx(M2, xc - 0.1, yn + 0.115, xc + 0.1, Y0 + 0.145)
        bx(V2, xc - 0.095, Y0 - 0.095, xc + 0.095, Y0 + 0.095)
    for c in range(-1, COLS + 2):
        xb = X0 + c * W
        yp = ye - 0.7
        t = pya.DTrans(0, False, xb - 0.25, ym(yp) - (0.4 if top else 0))
        arr.insert(pya.DCellInstArray(ptap.cell_index(), t))
        bx(M1, xb - 0.08, ye - 1.2, xb + 0.08, yp + 0.28)
    ys = sorted((ym(ye - 1.2), ym(ye - 1.04)))
    box(arr, M1, XLE, ys[0], XVSS + 0.3, ys[1])
    if not top:
        label(arr, M1, "VSS", XLE, ys[0], XLE + 0.3, ys[1])
# VSS strap joining the three tap rows, right of the CVSS pads (the left edge is the row driver's)
box(arr, M1, XVSS, Y0 - HD - 1.2, XVSS + 0.3, YT + HD + 1.2)

# middle tap row (YG to YG + GAP, between rows MID - 1 and MID, which face it with their VDD edges):
# the n-well columns and the VDD Metal3 run on across it; ptap1 at every column boundary on a Metal1
# VSS line 0.18 from row MID - 1's CVSS line; an n-well tie (drawn as at the edges, 0.36 um high)
# in every n-well column, 0.18 above that line in Metal1 and 0.26 below row MID's pSD, joined to
# the VDD Metal3 by Via1, Metal2 (in the cell's free middle Metal2 track) and Via2
for c in range(-1, COLS + 1):
    xc = X0 + c * W + W / 2
    yn = YG + 0.48
    box(arr, ACT, xc - 0.5, yn, xc + 0.5, yn + 0.36)
    for k in range(3):
        box(arr, CONT, xc - 0.42 + 0.34 * k, yn + 0.10, xc - 0.26 + 0.34 * k, yn + 0.26)
    box(arr, M1, xc - 0.42, yn + 0.05, xc + 0.42, yn + 0.31)
    box(arr, NWELL, xc - 0.83, YG, xc + 0.83, YG + GAP)
    box(arr, V1, xc - 0.095, yn + 0.085, xc + 0.095, yn + 0.275)
    box(arr, M2, xc - 0.1, yn + 0.035, xc + 0.1, YG + 1.25)
    box(arr, V2, xc - 0.095, YG + 0.955, xc + 0.095, YG + 1.145)
for c in range(-1, COLS + 2):
    xb = X0 + c * W
    arr.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(0, False, xb - 0.25, YG + 0.02)))
box(arr, M1, XLE, YG + 0.09, XVSS + 0.3, YG + 0.35)
box(arr, M3, XA, YG - 0.2, XVDD + 0.4, YG + GAP + 0.2)

# CVSS: each row's two lines joined at both ends by a Metal1 pad, stacked up to the row's Metal4 strap
for r in range(ROWS):
    yb, yt = ry(r), ry(r) + H
    for x1, x2 in ((XA - XE, XA - 0.21), (XB + 0.21, XB + XE)):
        m1 = (XA - XE, XA) if x1 < XA else (XB, XB + XE)
        box(arr, M1, m1[0], yb + YLINE[0], m1[1], yt - YLINE[0])
        if x1 < XA:
            # left end (XLE), where sram_rowdrv overlaps (see CV1_Y): the Metal2 pad and two Metal3
            # pieces (a channel for the wordline between them, 0.245 from it: M3.e beside a piece
            # wider than 0.39 over a run above 1 um) 0.2 from the row's edges; 2 x 4 Via1, 3 + 4
            # Via2 and Via3; the row's y mirrored as its cells are
            def yr(v1, v2):
                return (yt - v2, yt - v1) if r % 2 else (yb + v1, yb + v2)
            box(arr, M2, XLE, yb + 0.20, x2, yt - 0.20)
            for v1, v2 in ((0.20, H / 2 - 0.345), (H / 2 + 0.345, H - 0.20)):
                y1_, y2_ = yr(v1, v2)
                box(arr, M3, XLE, y1_, x2, y2_)
            box(arr, M3, XLE, yb + H / 2 - 0.1, XA, yb + H / 2 + 0.1)
            for k, vx in enumerate((XLE + 0.05, XLE + 0.46)):
                for v in CV1_Y:
                    y1_, _ = yr(v - 0.095, v + 0.095)
                    box(arr, V1, vx, y1_, vx + 0.19, y1_ + 0.19)
                for v in CV2_Y[k]:
                    y1_, _ = yr(v - 0.095, v + 0.095)
                    for via in (V2, V3):
                        box(arr, via, vx, y1_, vx + 0.19, y1_ + 0.19)
            continue
        box(arr, M2, x1, yb + 0.41, x2, yt - 0.41)
        box(arr, M3, x1, yb + 0.41, x2, yt - 0.41)
        for vx in (x1 + 0.05, x2 - 0.24):
            for k in range(3):
                vy = yb + H / 2 - 0.505 + 0.41 * k
                for via in (V1, V2, V3):
                    box(arr, via, vx, vy, vx + 0.19, vy + 0.19)
    # the Metal4 strap runs to the left edge (XLE), where the row driver's CVSS meets it
    box(arr, M4, XLE, yb + 0.2, XB + XE, yt - 0.2)
    label(arr, M1, f"CVSS{r}", XA - 0.6, yb + YLINE[0] + 0.3, XA - 0.3, yt - YLINE[0] - 0.3)
    label(arr, M3, f"WL{r}", XA, yb + H / 2 - 0.1, XA + 0.3, yb + H / 2 + 0.1)
# VDD: the Metal3 lines at every row edge, joined by a strap right of the array
for k in range(ROWS + 1):
    if k == MID:
        continue                                # the middle tap row's Metal3 joins both edges
    y = ry(k) if k < ROWS else YT
    box(arr, M3, XB, y - 0.2, XVDD + 0.4, y + 0.2)
box(arr, M3, XVDD, Y0 - 0.2, XVDD + 0.4, YT + 0.2)
label(arr, M3, "VDD", XVDD, Y0 - 0.2, XVDD + 0.4, Y0 + 0.2)
for c in range(COLS):
    label(arr, M2, f"BL{c}", xbl(c) - 0.1, YT + HD - 0.3, xbl(c) + 0.1, YT + HD)
    label(arr, M2, f"BLB{c}", xblb(c) - 0.1, YT + HD - 0.3, xblb(c) + 0.1, YT + HD)

os.makedirs(OUT, exist_ok=True)
opt = pya.SaveLayoutOptions()
opt.write_context_info = False          # plain GDS: PCells written as ordinary cells
opt.select_all_cells()
ly.write(os.path.join(OUT, "sram_array.gds"), opt)
bl = pya.Layout()
bl.dbu = ly.dbu
bl.create_cell("sram_bitcell").copy_tree(cell)
bl.write(os.path.join(OUT, "sram_bitcell.gds"), opt)
ab = arr.dbbox()
print(f"bitcell area = {W * H:.3f} um2 ({W:.2f} x {H:.2f} um)")
print(f"array area = {ab.width() * ab.height():.1f} um2 ({ab.width():.2f} x {ab.height():.2f} um, ties and dummies included)")
print(f"row pitch = {H:.2f} um; middle tap row between rows {MID - 1} and {MID}: {GAP:.2f} um "
      f"(row {MID} starts {ry(MID) - ry(MID - 1):.2f} um above row {MID - 1})")

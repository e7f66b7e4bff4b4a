# sram_bank: sram_array with 16 sram_col above it and 16 sram_rowdrv left of it, placed by abutment
# (the drivers overlapping the array's left CVSS pads; no router), with the eight predecoded lines over
# the drivers, the supply joins and the bank's port labels.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sram_bank.py
# Reads build/gds/sram_array.gds, sram_col.gds and sram_rowdrv.gds (with sram_rowdrv_gap); writes
# build/gds/sram_bank.gds and prints the bank's bounding-box area (ties included).
# Geometry (fixed with the column and row-driver scripts): the array's box is x -4.23..58.00,
# y 0.05..43.27; row r at y ry(r) (odd rows mirrored in y), its driver's right edge 0.595 um inside the
# array (x -3.635), its CVSS column on the array's first pad column, WL (Metal3) and CVSS (Metal4)
# through its 0.3 um keep-out; column c at x 3.32 c (odd columns mirrored in x), its bottom at
# y = 43.27 on BL and BLB (Metal2). The blocks' own lines are found from their labels, so this script
# assumes only the label names of netlist/sram_col.sp and netlist/sram_rowdrv.sp, lines that cross
# their cell, and the bus's named constants in the header of layout/sram_rowdrv.py.
import ast
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import OUT as GDS, Kit  # noqa: E402

ROOT = os.environ.get("SRAM_ROOT", os.getcwd())
ROWS, COLS = 16, 16
W, H = 3.32, 2.32               # column and row pitch
XE, YB, YT = -4.23, 0.05, 43.27     # the array's left, bottom and top edges
XR = 58.00                      # its right edge
MID, GAP = 8, 1.10              # the middle tap row lies below row MID


def ry(r):
    return 2.55 + H * r + (GAP if r >= MID else 0.0)


def constants(path, names):
    """The named constants of a block's script (literals in its header), read without running it."""
    got = {}
    for node in ast.parse(open(path).read()).body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1:
            t, v = node.targets[0], node.value
            pairs = zip(t.elts, v.elts) if isinstance(t, ast.Tuple) and isinstance(v, ast.Tuple) else [(t, v)]
            for tn, tv in pairs:
                if isinstance(tn, ast.Name) and tn.id in names:
                    got[tn.id] = ast.literal_eval(tv)
    if set(got) != set(names):
        raise RuntimeError(f"{path} does not define {sorted(set(names) - set(got))}")
    return got


# the predecoded bus over the row drivers: its tracks and strips as layout/sram_rowdrv.py names them
_bus = constants(os.path.join(ROOT, "layout", "sram_rowdrv.py"),
                 ["BUS_LAYER", "BUS_VIA", "BUS_W", "BUS_X", "STRIP_LAYER"])
BUS_LAYER, BUS_VIA, BUS_W, BUS_X, STRIP_LAYER = (_bus[k] for k in
                                                 ("BUS_LAYER", "BUS_VIA", "BUS_W", "BUS_X", "STRIP_LAYER"))


# metals and vias (sg13g2.map): drawing, pin and text purposes
MET = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}      # VIA[n]: Metal n to Metal n + 1
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}
TXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}
LEVEL = {v: k for k, v in TXT.items()}

kit = Kit()
ly, L = kit.ly, kit.L
top = ly.create_cell("sram_bank")


def box(m, x1, y1, x2, y2, spec=None):
    top.shapes(L(spec or MET[m])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(m, text, x1, y1, x2, y2):
    box(m, x1, y1, x2, y2)
    box(m, x1, y1, x2, y2, PIN[m])
    top.shapes(L(TXT[m])).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def vias(n, x1, y1, x2, y2):
    """Via n (Metal n to n + 1) over the box, as many as fit at 0.41 pitch, 0.05 inside it."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    nx = max(1, int((x2 - x1 - 0.29) / 0.41 + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 0.29) / 0.41 + 1e-6) + 1)
    if x2 - x1 < 0.19 or y2 - y1 < 0.19:
        raise RuntimeError(f"no room for a via {n} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    for i in range(nx):
        for j in range(ny):
            vx = round((cx + (i - (nx - 1) / 2) * 0.41 - 0.095) / 0.005) * 0.005
            vy = round((cy + (j - (ny - 1) / 2) * 0.41 - 0.095) / 0.005) * 0.005
            box(0, vx, vy, vx + 0.19, vy + 0.19, VIA[n])


def stack(m1, m2, x1, y1, x2, y2):
    """Join Metal m1 and Metal m2 over the box: vias and the metals between them."""
    lo, hi = min(m1, m2), max(m1, m2)
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    for m in range(lo, hi + 1):
        box(m, x1, y1, x2, y2)
        if lo < m < hi:                     # a pad between: at least 0.4 x 0.4 (Mn.d, 0.144 um2)
            hx, hy = max(abs(x2 - x1), 0.4) / 2, max(abs(y2 - y1), 0.4) / 2
            box(m, cx - hx, cy - hy, cx + hx, cy + hy)
    for n in range(lo, hi):
        vias(n, x1, y1, x2, y2)


# ---- the blocks: each GDS read into the bank; a cell whose name is taken (a PCell of the same
# name in two blocks, say) is read under a new name, never merged into the other
opt_in = pya.LoadLayoutOptions()
opt_in.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell


def load(fname, names):
    path = os.path.join(GDS, fname)
    if not os.path.isfile(path):
        raise RuntimeError(f"{path} is missing: build the block first")
    before = {c.cell_index() for c in ly.each_cell()}
    ly.read(path, opt_in)
    new = [c for c in ly.each_cell() if c.cell_index() not in before]
    out = {}
    for n in names:
        got = [c for c in new if c.name == n]
        if len(got) != 1:
            raise RuntimeError(f"{fname} has no cell {n}")
        out[n] = got[0]
    return out


arr = load("sram_array.gds", ["sram_array"])["sram_array"]
col = load("sram_col.gds", ["sram_col"])["sram_col"]
drv = load("sram_rowdrv.gds", ["sram_rowdrv", "sram_rowdrv_gap"])
rd, gap = drv["sram_rowdrv"], drv["sram_rowdrv_gap"]

ab = arr.dbbox()
if max(abs(ab.left - XE), abs(ab.bottom - YB), abs(ab.top - YT), abs(ab.right - XR)) > 1e-3:
    raise RuntimeError(f"sram_array's box {ab} is not the agreed x {XE}..{XR}, y {YB}..{YT}")


# ---- the blocks' lines, from their labels: (name, level, box of the labelled shape's cross-section)
def lines(cell, edge):
    """Each label of the cell with the cross-sections, at the cell's edge (a DBox strip), of the
    merged metal that it sits on (one entry a piece)."""
    res = []
    for spec, m in LEVEL.items():
        li = ly.find_layer(spec[0], spec[1])
        mi = ly.find_layer(*MET[m])
        if li is None or mi is None:
            continue
        metal = pya.Region(cell.begin_shapes_rec(mi))
        metal.merge()
        for s in cell.shapes(li).each():
            if not s.is_text():
                continue
            p = s.dtext.trans.disp
            pt = pya.Region(pya.DBox(p.x - 0.001, p.y - 0.001, p.x + 0.001, p.y + 0.001).to_itype(ly.dbu))
            shape = metal.interacting(pt)
            if shape.is_empty():
                raise RuntimeError(f"{cell.name}: label {s.text_string} is on no {MET[m]}")
            cut = shape & pya.Region(edge.to_itype(ly.dbu))
            cut.merge()
            if cut.is_empty():
                res.append((s.text_string, m, None))
            for piece in cut.each():         # a net may cross the edge more than once
                res.append((s.text_string, m, piece.bbox().to_dtype(ly.dbu)))
    return res


_lines = {}


def find(cell, edge, name):
    key = (cell.cell_index(), edge.left, edge.bottom, edge.right, edge.top)
    if key not in _lines:                # one reading of the cell's labels and metal an edge
        _lines[key] = lines(cell, edge)
    got = [(m, b) for n, m, b in _lines[key] if n == name and b is not None]
    if not got:
        raise RuntimeError(f"{cell.name}: no {name} line crosses {edge}")
    return got


cb, rb = col.dbbox(), rd.dbbox()
if cb.width() > W + 1e-3 or cb.left < -1e-3 or cb.bottom < -1e-3 or cb.top > 22.0 + 1e-3:
    raise RuntimeError(f"sram_col's box {cb} is not within 3.32 x 22 um")
if rb.right > 1e-3 or rb.bottom < -1e-3 or rb.top > H + 1e-3:
    raise RuntimeError(f"sram_rowdrv's box {rb} is not within 2.32 um high left of x = 0")
if rb.width() > 20.0 + 1e-3:
    print(f"note: sram_rowdrv is {rb.width():.2f} um wide, more than the 20 um agreed")
HC, WD = cb.top, -rb.left
# the drivers overlap the array: the driver's CVSS column (its Metal4 CVSS shape's left end, 0.595 um
# from its right edge, Metal1 to Metal4 with its vias) lies on the array's first pad column at XE,
# whose vias are at the driver's heights (CV1_Y, CV2_Y in layout/sram_array.py); the driver's 0.3 um
# keep-out (WL on Metal3, CVSS on Metal4) lies over the pads' next 0.3 um
m4 = pya.Region(rd.begin_shapes_rec(ly.find_layer(*MET[4]))).merged()
cv = [p.bbox().to_dtype(ly.dbu) for p in m4.each() if p.bbox().to_dtype(ly.dbu).right > -1e-3]
if len(cv) != 1 or find(rd, pya.DBox(-0.01, 0, 0, H), "CVSS")[0][0] != 4:
    raise RuntimeError("sram_rowdrv has not one Metal4 CVSS shape at its right edge")
XD = XE - cv[0].left                     # the row drivers' right edge
# column: shared lines at its left edge; DIN, DOUT at its top edge
cline = {n: find(col, pya.DBox(0, 0, 0.01, HC), n) for n in ("PCHB", "SAE", "WEN", "VDD", "VSS")}
ctop = {n: find(col, pya.DBox(0, HC - 0.01, W, HC), n)[0] for n in ("DIN", "DOUT")}
# row driver: vertical lines at its bottom edge, the predecode strips at its left edge
rline = {n: find(rd, pya.DBox(rb.left, 0, 0, 0.01), n)[0] for n in ("VDD", "VSS", "VNEG", "WLEN_N", "ASEL_N")}
for n, (m, b) in rline.items():          # the gap cell carries each line through, labelled or not
    gmet = pya.Region(gap.begin_shapes_rec(ly.find_layer(*MET[m])))
    for y in (0, GAP - 0.01):
        want = pya.Region(pya.DBox(b.left, y, b.right, y + 0.01).to_itype(ly.dbu))
        if not (want - gmet).is_empty():
            raise RuntimeError(f"sram_rowdrv_gap does not carry sram_rowdrv's {n} line through")

# ---- placement by abutment
top.insert(pya.DCellInstArray(arr.cell_index(), pya.DTrans(0, False, 0, 0)))
for r in range(ROWS):
    t = pya.DTrans(pya.DTrans.M0, XD, ry(r) + H) if r % 2 else pya.DTrans(0, False, XD, ry(r))
    top.insert(pya.DCellInstArray(rd.cell_index(), t))
top.insert(pya.DCellInstArray(gap.cell_index(), pya.DTrans(0, False, XD, ry(MID) - GAP)))
for c in range(COLS):
    t = pya.DTrans(pya.DTrans.M90, W * (c + 1), YT) if c % 2 else pya.DTrans(0, False, W * c, YT)
    top.insert(pya.DCellInstArray(col.cell_index(), t))

# other top cells of the blocks' files (a pair cell, say) go, with what only they use
for c in list(ly.top_cells()):
    if c.cell_index() != top.cell_index():
        c.prune_cell()


def xd(b):
    """A row driver's vertical line in bank x."""
    return XD + b.left, XD + b.right


Y0, YN = ry(0), ry(ROWS - 1) + H         # the driver column's bottom and top

# ---- predecoded lines: vertical Metal2 over the drivers, on the tracks that sram_rowdrv keeps free
# for them (BUS_X, BUS_W in its header), through the gap cell and the end bands; one Via2 a row where
# the row's line crosses its Metal3 strip (the strip found from its label, its cross-section under the
# track giving the via's height)
PRE = [f"PA_N{i}" for i in range(4)] + [f"PB_N{i}" for i in range(4)]
if set(PRE) != set(BUS_X) or BUS_LAYER != "Metal2" or BUS_VIA != "Via2" or STRIP_LAYER != "Metal3":
    raise RuntimeError("sram_rowdrv's bus is not eight Metal2 lines on Metal3 strips through Via2")
xpre = {n: XD + BUS_X[n] for n in PRE}
for n in PRE:
    box(2, xpre[n] - BUS_W / 2, YB, xpre[n] + BUS_W / 2, YN)
    label(2, n, xpre[n] - BUS_W / 2, YB, xpre[n] + BUS_W / 2, YB + 0.4)
vy = {}
for n in PRE:
    m, b = find(rd, pya.DBox(BUS_X[n] - BUS_W / 2, 0, BUS_X[n] + BUS_W / 2, H), n[:4])[0]
    if m != 3 or b.width() < BUS_W - 1e-6 or b.height() < 0.20 - 1e-6:
        raise RuntimeError(f"sram_rowdrv's {n[:4]} strip does not hold a Via2 under the {n} line: {b}")
    vy[n] = (b.bottom + b.top) / 2
for r in range(ROWS):
    for s, n in (("PA_N", f"PA_N{r % 4}"), ("PB_N", f"PB_N{r // 4}")):
        # the via centred on the line (0.005 at its sides, M2.c) and on the strip (M3.c)
        yc = ry(r) + (H - vy[n] if r % 2 else vy[n])
        yc = round(yc / 0.005) * 0.005
        box(0, xpre[n] - 0.095, yc - 0.095, xpre[n] + 0.095, yc + 0.095, VIA[2])

# ---- the driver column's vertical lines: down through the bottom band (labels, the VSS join), VDD
# and VSS up through the top band to the columns' supply lines
for n, (m, b) in rline.items():
    x1, x2 = xd(b)
    if n != "VDD":
        box(m, x1, YB, x2, Y0)
    if n in ("WLEN_N", "ASEL_N", "VNEG"):
        label(m, n, x1, YB, x2, YB + 0.4)


def supply_join(n, other):
    """Join each of the columns' supply lines n to the driver column's line n (left, across the
    empty corner above the drivers) and, for VDD, to the array's VDD strap (right)."""
    m_d, b_d = rline[n]
    x1, x2 = xd(b_d)
    mo, bo = rline[other]
    for m_c, b_c in cline[n]:
        y1, y2 = YT + b_c.bottom, YT + b_c.top
        # the column line runs left on its own metal over the drivers' other lines, which end at
        # the top row, except the other supply's, which rises to the columns too
        if m_c == m_d or (m_c == mo and xd(bo)[1] > x1):
            raise RuntimeError(f"the columns' {n} on Metal{m_c} would cross the drivers' lines")
        box(m_d, x1, YN, x2, y2)                 # the driver's line up to the column line
        box(m_c, x1, y1, 0, y2)                  # the column line on to it
        stack(m_c, m_d, x1, y1, x2, y2)
        if n == "VDD":
            # right: on to the array's VDD strap (Metal3, x 57.60..58.00, up to y 40.97)
            box(m_c, W * COLS, y1, XR, y2)
            box(3, XR - 0.40, YN, XR, y2)
            stack(m_c, 3, XR - 0.40, y1, XR, y2)


supply_join("VDD", "VSS")
supply_join("VSS", "VDD")
# the driver column's VSS to the array's tap-row VSS lines (Metal1, y 0.05..0.21 and 43.11..43.27),
# each through a via stack 0.3 um high at the line
m_d, b_d = rline["VSS"]
x1, x2 = xd(b_d)
for y1, y2, ys in ((YB, YB + 0.16, YB), (YT - 0.16, YT, YT - 0.30)):
    box(1, x1, y1, XE, y2)
    box(m_d, x1, min(ys, YN), x2, max(ys + 0.30, YN))
    stack(1, m_d, x1, ys, x2, ys + 0.30)

# ---- the bank's ports: labels on metal in the top cell
for n, port in (("PCHB", "PCHB"), ("SAE", "SAEN"), ("WEN", "WEN")):
    m, b = cline[n][0]
    label(m, port, 0, YT + b.bottom, 0.3, YT + b.top)
for c in range(COLS):
    for n in ("DIN", "DOUT"):
        m, b = ctop[n]
        if c % 2:
            x1, x2 = W * (c + 1) - b.right, W * (c + 1) - b.left
        else:
            x1, x2 = W * c + b.left, W * c + b.right
        label(m, f"{n}{c}", x1, YT + HC - 0.3, x2, YT + HC)
label(3, "VDD", XR - 0.40, ry(0) - 0.2, XR, ry(0) + 0.2)
label(1, "VSS", XE, YB, XE + 0.3, YB + 0.16)

os.makedirs(GDS, exist_ok=True)
opt = pya.SaveLayoutOptions()
opt.write_context_info = False
ly.write(os.path.join(GDS, "sram_bank.gds"), opt)
bb = top.dbbox()
print(f"bank area = {bb.width() * bb.height():.1f} um2 ({bb.width():.2f} x {bb.height():.2f} um, "
      f"x {bb.left:.2f}..{bb.right:.2f}, y {bb.bottom:.2f}..{bb.top:.2f}; ties and dummies included)")
print(f"column {W:.2f} x {HC:.2f} um, row driver {WD:.2f} x {H:.2f} um")

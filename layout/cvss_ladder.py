"""cvss_ladder: the CVSS strap's resistance read from the drawn array, and a resistor-ladder estimate
of the far cell's source offset with and without the strap.

Run (KLayout's Python module): $PYTHON_EXE layout/cvss_ladder.py build/gds/sram_array.gds
Writes nothing; its output is the record doc/runs/cvss_strap.txt.

From the GDS (flattened): each row's Metal4 strap (50/0), its length and width; the Via1, Via2 and
Via3 (19/0, 29/0, 49/0) stacked under each end of it; the Metal1 CVSS line's width (8/0, probed at a
cell's middle, where nothing else touches the line) and its run between the two end pads (the row's
CVSS polygon cut at mid-row height gives the pads). From the kit's process specification
(libs.doc/doc/SG13G2_os_process_spec.pdf, section 2.13 and 2.14), typical and maximum:
  Metal1 snake at 0.16 um (SNAKEM1)  115, 145 mohm/sq of drawn width
  Metal4 (RSMET4, DWMET4)             88, 103 mohm/sq with a line width delta of -16, -56 nm
  Via1, Via2, Via3 (RVIA1..3)          9,  20 ohm a via
  temperature coefficient TC1 of Metal1 and Metal4: 3400 and 3500 ppm/K (not applied below; at
  85 C every metal figure is about 20 % higher)
Ladder: each of the two Metal1 lines of a row is a chain of resistors between the sixteen cells'
taps (taken at the cells' centres); the pin is the left end pad (the row driver's side); the two
lines meet in the end pads; the strap (with its two stacks) joins the two end pads. The worst case
puts all sixteen read currents into one line (a word of sixteen equal bits); the currents are the
review's figures for sixteen cells at the read's start: 0.74 mA at tt, 0.9 V; 1.7 and 2.0 mA at ff,
1.32 V (taken with the typical and the maximum resistances).
"""
import sys

import numpy as np

try:
    import klayout.db as kdb
except ImportError:
    import pya as kdb

M1, V1, V2, V3, M4 = (8, 0), (19, 0), (29, 0), (49, 0), (50, 0)
NCELL = 16
SHEET = {"typ": {"m1": 0.115, "m4": 0.088, "dw4": -0.016, "via": 9.0},
         "max": {"m1": 0.145, "m4": 0.103, "dw4": -0.056, "via": 20.0}}
CASES = [("tt, 0.9 V", 0.74e-3, "typ"), ("ff, 1.32 V", 1.7e-3, "typ"), ("ff, 1.32 V", 2.0e-3, "max")]


def region(ly, top, spec):
    idx = ly.find_layer(*spec)
    if idx is None:
        raise SystemExit(f"layer {spec} missing")
    return kdb.Region(top.begin_shapes_rec(idx)).merged()


def measure(path):
    ly = kdb.Layout()
    ly.read(path)
    top = ly.top_cells()[0]
    dbu = ly.dbu
    m1, m4 = region(ly, top, M1), region(ly, top, M4)
    vias = {n: region(ly, top, s) for n, s in (("V1", V1), ("V2", V2), ("V3", V3))}
    rows = []
    for strap in sorted(m4.each(), key=lambda p: p.bbox().bottom):
        b = strap.bbox()
        sreg = kdb.Region(strap)
        v3 = vias["V3"] & sreg
        xmid = b.center().x
        ends = []
        for side in (lambda x: x < xmid, lambda x: x > xmid):
            cen = [v.bbox().center() for v in v3.each() if side(v.bbox().center().x)]
            counts = {}
            for n, reg in vias.items():
                counts[n] = sum(1 for v in reg.each() if any(v.bbox().contains(c) for c in cen))
            ends.append(counts)
        # the row's Metal1 CVSS polygon: the Metal1 under the left stack's vias
        c0 = [v.bbox().center() for v in v3.each() if v.bbox().center().x < xmid][0]
        poly = [p for p in m1.each() if p.bbox().contains(c0) and kdb.Region(p).interacting(
            kdb.Region(kdb.Box(c0.x - 1, c0.y - 1, c0.x + 1, c0.y + 1))).count()][0]
        preg = kdb.Region(poly)
        ymid = b.center().y
        cut = preg & kdb.Region(kdb.Box(b.left - 2000, ymid - 1, b.right + 2000, ymid + 1))
        pads = sorted((p.bbox() for p in cut.each()), key=lambda q: q.left)
        if len(pads) != 2:
            raise SystemExit(f"strap at y {b.bottom * dbu:.2f}: {len(pads)} end pads found, 2 expected")
        run = pads[1].left - pads[0].right
        # line width: probe the polygon at the middle of the run, below and above mid-row height
        x_probe = (pads[0].right + pads[1].left) // 2
        widths = []
        for y1, y2 in ((poly.bbox().bottom, ymid), (ymid, poly.bbox().top)):
            probe = preg & kdb.Region(kdb.Box(x_probe - 1, y1, x_probe + 1, y2))
            widths += [p.bbox().height() for p in probe.each()]
        rows.append({"len": b.width() * dbu, "wid": b.height() * dbu, "ends": ends,
                     "run": run * dbu, "m1w": [w * dbu for w in widths]})
    return rows


def ladder(i_tot, r_line, r_path, run, pitch):
    # nodes: 0 left pad (the pin, 0 V), 1..16 taps of the loaded line, 17 right pad
    n = NCELL + 2
    g = np.zeros((n, n))

    def res(a, b, r):
        g[a, a] += 1 / r
        g[b, b] += 1 / r
        g[a, b] -= 1 / r
        g[b, a] -= 1 / r
    xs = [0.0] + [(run - NCELL * pitch) / 2 + (c + 0.5) * pitch for c in range(NCELL)] + [run]
    for k in range(NCELL + 1):
        res(k, k + 1, r_line * (xs[k + 1] - xs[k]) / run)
    res(0, n - 1, r_line)                       # the row's other line, carrying no cell current
    if r_path is not None:
        res(0, n - 1, r_path)
    inj = np.zeros(n)
    inj[1:NCELL + 1] = i_tot / NCELL
    v = np.linalg.solve(g[1:, 1:], inj[1:])
    k = int(np.argmax(v[:NCELL]))
    return 1e3 * float(v[:NCELL].max()), k


def main(path):
    rows = measure(path)
    if len(rows) != NCELL:
        raise SystemExit(f"{len(rows)} Metal4 straps found, {NCELL} expected")
    lens = {round(r["len"], 3) for r in rows}
    wids = {round(r["wid"], 3) for r in rows}
    runs = {round(r["run"], 3) for r in rows}
    m1w = {round(w, 3) for r in rows for w in r["m1w"]}
    stacks = {tuple(sorted(e.items())) for r in rows for e in r["ends"]}
    if len(lens) != 1 or len(wids) != 1 or len(runs) != 1 or len(m1w) != 1 or len(stacks) != 1:
        raise SystemExit(f"rows differ: lengths {lens}, widths {wids}, runs {runs}, M1 {m1w}, stacks {stacks}")
    length, width, run, w1 = lens.pop(), wids.pop(), runs.pop(), m1w.pop()
    stack = dict(stacks.pop())
    print(f"drawing: {path}")
    print(f"  Metal4 strap, each of 16 rows: {length:.2f} um x {width:.2f} um")
    print(f"  stack at each end: {stack['V1']} Via1, {stack['V2']} Via2, {stack['V3']} Via3")
    print(f"  Metal1 CVSS line: {w1:.2f} um wide, {run:.2f} um between the end pads (two a row)")
    pitch = 3.32
    res = {}
    for corner, s in SHEET.items():
        r_strap = s["m4"] * length / (width + s["dw4"])
        r_stack = sum(s["via"] / stack[v] for v in ("V1", "V2", "V3"))
        r_line = s["m1"] * run / w1
        res[corner] = (r_strap, r_stack, r_line)
        print(f"  {corner}: strap {r_strap:.2f} ohm, each stack {r_stack:.2f} ohm, strap path pad to pad "
              f"{r_strap + 2 * r_stack:.2f} ohm; each Metal1 line {r_line:.1f} ohm")
    print("ladder estimate (all 16 read currents into one line; the pin at the left end pad):")
    for name, i_tot, corner in CASES:
        r_strap, r_stack, r_line = res[corner]
        v0, k0 = ladder(i_tot, r_line, None, run, pitch)
        v1, k1 = ladder(i_tot, r_line, r_strap + 2 * r_stack, run, pitch)
        print(f"  {name}, {i_tot * 1e3:.2f} mA, {corner} resistances: worst cell's source above the pin "
              f"{v0:.1f} mV (column {k0}) without the strap, {v1:.1f} mV (column {k1}) with it")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: cvss_ladder.py LAYOUT.gds")
    sys.exit(main(sys.argv[1]))

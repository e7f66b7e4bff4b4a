"""layout_rules: three of the kit's rules measured on a GDS by the project's own code.

Rules (text and values as in the kit's KLayout deck, $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc:
docs/main_rules.md, docs/extra_rules.md and rule_decks/sg13g2_tech_default.json):
  LU.a  Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie: 20 um.
        As the kit's deck (rule_decks/sg13g2_maximal.drc) measures it, the distance runs inside
        the NWell: the ties are grown in steps of STEP_A and cut back to the NWell after each, so
        a tie in another well, or across a gap in the well, does not count. P+Activ = Activ and
        pSD, inside NWell; a tie = N+Activ (Activ not pSD not nSD:block) inside NWell that holds a
        Cont (the deck also counts N+ without a contact; a tie without one ties nothing).
  LU.b  Max. space from any portion of N+Activ inside PWell to a pSD-PWell tie: 20 um.
        Measured here on every part of each N+ area (the deck passes an area that any of its
        parts reaches): N+Activ = Activ not pSD not nSD:block, outside NWell; a tie = P+Activ
        (Activ and pSD) outside NWell that holds a Cont.
  M1.e  Min. space of Metal1 lines if at least one is wider than 0.3 um, parallel run > 1 um: 0.22 um
  M1.f  ... wider than 10 um, parallel run > 10 um: 0.6 um
  Mn.e  (n = 2..5) wider than 0.39 um, parallel run > 1 um: 0.24 um
  Mn.f  (n = 2..5) wider than 10 um, parallel run > 10 um: 0.6 um
  TM2.bR  TopMetal2 wider than 5 um, parallel run > 50 um: 5 um
Layers (sg13g2.map, GDS layer/datatype): Activ 1/0, pSD 14/0, nSD:block 7/21, Cont 6/0,
NWell 31/0, Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal2 134/0.

Usage: python3 tools/layout_rules.py LAYOUT.gds [--top CELL]   (needs KLayout's Python module)
Prints what it measured; exits 1 on any violation, 2 on a missing or unreadable file or an empty
layer that a rule needs (Activ, Metal1).
"""
import argparse
import math
import os
import sys

try:
    import klayout.db as kdb
except ImportError:                      # KLayout's own interpreter (klayout -zz -r) has pya
    import pya as kdb

ACTIV, PSD, NSDB, CONT, NWELL = (1, 0), (14, 0), (7, 21), (6, 0), (31, 0)
METALS = [("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
          ("Metal5", (67, 0)), ("TopMetal2", (134, 0))]
LU_A = 20.0
LU_B = 20.0
STEP_A = 0.1            # um, LU.a's growth step inside the NWell (the kit's deck uses 0.1 um)
# (rule, width above, parallel run above, minimum space), um
WIDE = {"Metal1": [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)],
        "TopMetal2": [("TM2.bR", 5.0, 50.0, 5.0)]}
for _n in range(2, 6):
    WIDE[f"Metal{_n}"] = [(f"M{_n}.e", 0.39, 1.0, 0.24), (f"M{_n}.f", 10.0, 10.0, 0.6)]


class Unreadable(Exception):
    pass


def load(path, top):
    if not os.path.isfile(path):
        raise Unreadable(f"no such file: {path}")
    ly = kdb.Layout()
    try:
        ly.read(path)
    except Exception as e:               # KLayout raises RuntimeError on a garbled stream
        raise Unreadable(f"cannot read {path}: {e}")
    if top:
        cell = ly.cell(top)
        if cell is None:
            raise Unreadable(f"{path} has no cell {top}")
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise Unreadable(f"{path} has {len(tops)} top cells; name one with --top")
        cell = tops[0]
    return ly, cell


def region(ly, cell, spec):
    idx = ly.find_layer(spec[0], spec[1])
    if idx is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(idx)).merged()


def disc(r_dbu, n=64):
    # polygon inscribed in the circle of radius r: a point it covers is truly within r
    pts = [kdb.Point(round(r_dbu * math.cos(2 * math.pi * k / n)),
                     round(r_dbu * math.sin(2 * math.pi * k / n))) for k in range(n)]
    return kdb.Polygon(pts)


def reach(ties, d_dbu):
    out = kdb.Region()
    for p in ties.each():
        out += kdb.Region(p.minkowski_sum(disc(d_dbu), True))
    return out.merged()


def device_layers(ly, cell, rule):
    """Activ, pSD, nSD block, NWell and Cont of the cell, flat; an empty Activ cannot be measured."""
    act = region(ly, cell, ACTIV)
    if act.is_empty():
        raise Unreadable(f"layer Activ (1/0) is empty: {rule} has nothing to measure")
    return act, region(ly, cell, PSD), region(ly, cell, NSDB), region(ly, cell, NWELL), region(ly, cell, CONT)


def bisect_reach(lo, hi, covered, dbu):
    """The least reach in (lo, hi] (database units, covered(hi) true, covered(lo) false) at which
    covered(reach) holds, to 10 nm."""
    while hi - lo > round(0.01 / dbu):
        mid = (lo + hi) // 2
        if covered(mid):
            hi = mid
        else:
            lo = mid
    return hi


def lu_b(ly, cell):
    dbu = ly.dbu
    act, psd, nsdb, nwell, cont = device_layers(ly, cell, "LU.b")
    nplus = ((act - psd) - nsdb) - nwell
    ties = ((act & psd) - nwell).interacting(cont)
    print(f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties")
    if nplus.is_empty():
        print("LU.b: no N+ area outside NWell: nothing to hold")
        return 0
    if ties.is_empty():
        print(f"LU.b: VIOLATION: no substrate tie for {nplus.count()} N+ areas")
        return nplus.count()
    far = nplus - reach(ties, round(LU_B / dbu))
    bad = nplus.interacting(far).count() if not far.is_empty() else 0
    # worst distance of any part of any N+ area to its nearest tie, by bisection (10 nm)
    lo, hi = 0, round(LU_B / dbu)
    if bad:
        while not (nplus - reach(ties, hi)).is_empty():
            lo, hi = hi, hi * 2
    worst = bisect_reach(lo, hi, lambda d: (nplus - reach(ties, d)).is_empty(), dbu) * dbu
    if bad:
        where = far.bbox()
        print(f"LU.b: VIOLATION: {bad} N+ areas reach beyond {LU_B:g} um of a tie; worst {worst:.2f} um "
              f"(parts beyond in {where.left * dbu:.2f},{where.bottom * dbu:.2f} .. "
              f"{where.right * dbu:.2f},{where.top * dbu:.2f})")
    else:
        print(f"LU.b: every part of every N+ area within {LU_B:g} um of a tie; worst {worst:.2f} um")
    return bad


def lu_a(ly, cell):
    """LU.a: the worst distance, inside the NWell, from any part of a P+ area in an NWell to an
    n-well tie. Each step grows the reached region by an inscribed disc of radius STEP_A and cuts
    it back to the NWell (so a reach is never overstated); the step that first covers every P+
    part is refined by bisection to 10 nm. Returns the number of P+ areas that reach beyond."""
    dbu = ly.dbu
    act, psd, nsdb, nwell, cont = device_layers(ly, cell, "LU.a")
    pplus = (act & psd) & nwell
    ties = (((act - psd) - nsdb) & nwell).interacting(cont)
    print(f"LU.a: {pplus.count()} P+ areas inside NWell, {ties.count()} n-well ties")
    if pplus.is_empty():
        print("LU.a: no P+ area inside NWell: nothing to hold")
        return 0
    if ties.is_empty():
        print(f"LU.a: VIOLATION: no n-well tie for {pplus.count()} P+ areas")
        return pplus.count()
    step = round(STEP_A / dbu)

    def grow(reg, d):
        return (reach(reg, d) & nwell).merged()

    reached, k, beyond = ties, 0, None
    while not (pplus - reached).is_empty():
        nxt = grow(reached, step)
        k += 1
        if k * step >= round(LU_A / dbu) and beyond is None:
            beyond = pplus - nxt
        if nxt.area() == reached.area():          # the well is filled: the rest has no tie in reach
            far = pplus - nxt
            bad = pplus.interacting(far).count()
            where = far.bbox()
            print(f"LU.a: VIOLATION: {bad} P+ areas have parts with no n-well tie in their NWell "
                  f"(in {where.left * dbu:.2f},{where.bottom * dbu:.2f} .. "
                  f"{where.right * dbu:.2f},{where.top * dbu:.2f})")
            return bad
        prev, reached = reached, nxt
    if k == 0:
        worst = 0.0
    else:
        # within the last step
        worst = ((k - 1) * step + bisect_reach(0, step, lambda d: (pplus - grow(prev, d)).is_empty(), dbu)) * dbu
    if worst > LU_A + 1e-9:
        far = beyond if beyond is not None and not beyond.is_empty() else pplus
        bad = pplus.interacting(far).count()
        where = far.bbox()
        print(f"LU.a: VIOLATION: {bad} P+ areas reach beyond {LU_A:g} um of an n-well tie inside "
              f"the NWell; worst {worst:.2f} um (parts beyond in {where.left * dbu:.2f},"
              f"{where.bottom * dbu:.2f} .. {where.right * dbu:.2f},{where.top * dbu:.2f})")
        return bad
    print(f"LU.a: every part of every P+ area in an NWell within {LU_A:g} um of an n-well tie "
          f"inside the NWell; worst {worst:.2f} um")
    return 0


def wide_metal(ly, cell):
    dbu = ly.dbu
    bad = 0
    for name, spec in METALS:
        m = region(ly, cell, spec)
        if m.is_empty():
            if name == "Metal1":
                raise Unreadable("layer Metal1 (8/0) is empty: the wide-metal rule needs it")
            print(f"{name}: empty, nothing to check")
            continue
        for rule, w, run, space in WIDE[name]:
            half = round(w / 2 / dbu)
            nwide, dists = 0, []
            for p in m.each():
                line = kdb.Region(p)
                wide = line.sized(-half).sized(half) & line
                if wide.is_empty():
                    continue
                nwide += 1
                # edge pairs between this line's wide part and every other line over a run above
                # `run`, looked for out to twice the space so that the closest clean one is printed
                pairs = wide.separation_check(m - line, round(2 * space / dbu), False,
                                              kdb.Metrics.Projection, None, round(run / dbu) + 1, None)
                dists += [ep.distance() * dbu for ep in pairs.each()]
            if not nwide:
                print(f"{rule}: no {name} line wider than {w:g} um ({m.count()} shapes)")
                continue
            viol = [d for d in dists if d < space - 1e-6]
            near = f"closest {min(dists):.3f} um" if dists else f"none within {2 * space:g} um"
            if viol:
                bad += len(viol)
                print(f"{rule}: VIOLATION: {len(viol)} spaces under {space:g} um beside {name} wider than "
                      f"{w:g} um over a run above {run:g} um; worst {min(viol):.3f} um")
            else:
                print(f"{rule}: {nwide} {name} lines wider than {w:g} um; spaces over a run above "
                      f"{run:g} um: {near} (min {space:g})")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--top")
    a = ap.parse_args(argv)
    try:
        ly, cell = load(a.gds, a.top)
        print(f"{a.gds}: cell {cell.name}, {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
        bad = lu_a(ly, cell) + lu_b(ly, cell) + wide_metal(ly, cell)
    except Unreadable as e:
        print(f"layout_rules: FAIL: {e}")
        return 2
    print(f"layout_rules: {'FAIL' if bad else 'PASS'}: {bad} violations")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

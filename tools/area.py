#!/usr/bin/env python3
"""The macro's area table: the drawn bank from its layout, the MIM capacitors from their sizes,
the periphery not drawn yet estimated from its devices, the sequencer from the flow's die.

  drawn bank      bounding box of the top cell sram_bank in build/gds/sram_bank.gds (`make layout`:
                  the array, 16 columns and 16 row drivers by abutment, the predecoded lines, ties
                  and dummies), and of sram_array in build/gds/sram_array.gds for its share; read
                  with KLayout's Python module (run this script with $PYTHON_EXE, or give
                  --bank-um W H and --array-um W H)
  MIM             every cap_cmim of netlist/sram_assist.sp as the kit's cmim PCell draws it:
                  Metal5 0.6 um beyond the MIM plate on each side (the PCell at w = l = 10.6 and
                  11 um draws 11.8 and 12.2 um squares). Counted twice over: beside the blocks, and
                  over them (Metal5 to TopMetal1 above the periphery, where the plan puts them)
  periphery est.  each block of sram_core outside the bank, by device: a kit cell at its LEF
                  size; a hand-placed MOS at the footprint that the kit's own cells give a device
                  of its size: A = ALPHA * ng * (L + 0.35 um) * (W/ng + 0.5 um) + BETA, one poly
                  pitch per finger by the finger's width plus contact and gap, and a share of rails
                  and wells per device; ALPHA and BETA fitted on kit cells (printed with the fit's
                  spread); wire estimates (C lines) take no area
  sequencer       die area of the routed sram_seq (DIEAREA of the flow's 6_final.def, --seq-def);
                  pending until the flow has run
Prints the table (markdown); --doc FILE replaces the block between the markers
"<!-- area:begin -->" and "<!-- area:end -->" in FILE with it.
Exit status non-zero when an input is missing or garbled (no table is printed then)."""
import argparse
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
KIT_SC = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
MIM_ENCL = 0.6          # um: the cmim PCell's Metal5 beyond the MIM plate, each side
PITCH_EXTRA = 0.35      # um: a finger's poly pitch beyond L (contact and spaces)
WIDTH_EXTRA = 0.5       # um: a finger's height beyond W (diffusion end, gap to the next row)
BANK = ("sram_array", "sram_col", "sram_rowdrv")   # drawn, placed by layout/sram_bank.py
CALIBRATION = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_nand2_1",
               "sg13g2_nand3_1", "sg13g2_nor2_1", "sg13g2_and2_1", "sg13g2_o21ai_1", "sg13g2_buf_1",
               "sg13g2_buf_8", "sg13g2_mux4_1", "sg13g2_dfrbpq_1", "sg13g2_lgcp_1"]


class AreaError(Exception):
    pass


def pdk():
    p = os.environ.get("PDK_ROOT")
    if not p:
        raise AreaError("PDK_ROOT is not set")
    return pathlib.Path(p)


def lef_sizes():
    sizes, cur = {}, None
    for line in (pdk() / KIT_SC / "lef" / "sg13g2_stdcell.lef").read_text().splitlines():
        f = line.split()
        if len(f) >= 2 and f[0] == "MACRO":
            cur = f[1]
        elif cur and len(f) >= 4 and f[0] == "SIZE" and f[2] == "BY":
            sizes[cur] = float(f[1]) * float(f[3].rstrip(";"))
    return sizes


def si(v):
    """A SPICE number with an optional scale suffix, in um for u (lengths)."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise AreaError(f"not a number: {v}")
    x = float(m.group(1))
    s = m.group(2).lower()
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "m": 1e3}   # bare numbers are metres
    if s not in scale:
        raise AreaError(f"unknown scale in {v}")
    return x * scale[s]


def read_subckts(paths):
    """{name: [(kind, model, params)]}, kind 'x' for instances; continuation lines joined."""
    subs, cur = {}, None
    for path in paths:
        lines = []
        for raw in pathlib.Path(path).read_text().splitlines():
            raw = raw.split("$")[0].rstrip()
            if not raw.strip() or raw.lstrip().startswith("*"):
                continue
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            f = line.split()
            key = f[0].lower()
            if key == ".subckt":
                cur = f[1]
                subs[cur] = []
            elif key == ".ends":
                cur = None
            elif cur and key.startswith("x"):
                pos = [t for t in f[1:] if "=" not in t]
                params = dict(t.lower().split("=", 1) for t in f[1:] if "=" in t)
                subs[cur].append((pos[-1], params))
    return subs


def mos_footprint(params):
    w = si(params["w"])
    l = si(params["l"])
    ng = int(params.get("ng", "1"))
    return ng * (l + PITCH_EXTRA) * (w / ng + WIDTH_EXTRA)


def calibrate():
    """ALPHA, BETA: kit cell area = ALPHA * (sum of its devices' raw footprints) + BETA * (its
    device count), least squares in relative error over CALIBRATION; with the fit's spread (the
    least and largest of estimate over LEF area, less one)."""
    kit = read_subckts([pdk() / KIT_SC / "spice" / "sg13g2_stdcell.spice"])
    sizes = lef_sizes()
    rows = []
    for c in CALIBRATION:
        if c not in kit or c not in sizes:
            raise AreaError(f"{c} not in the kit's SPICE or LEF")
        devs = [p for m, p in kit[c] if m.startswith("sg13_")]
        rows.append((sum(mos_footprint(p) for p in devs), len(devs), sizes[c]))
    # normal equations of min sum ((alpha r + beta n) / a - 1)^2
    srr = sum((r / a) ** 2 for r, n, a in rows)
    snn = sum((n / a) ** 2 for r, n, a in rows)
    srn = sum(r * n / a ** 2 for r, n, a in rows)
    sr = sum(r / a for r, n, a in rows)
    sn = sum(n / a for r, n, a in rows)
    det = srr * snn - srn ** 2
    if det <= 0:
        raise AreaError("calibration is singular")
    alpha = (sr * snn - sn * srn) / det
    beta = (sn * srr - sr * srn) / det
    errs = [(alpha * r + beta * n) / a - 1 for r, n, a in rows]
    return alpha, beta, min(errs), max(errs)


def periphery(alpha, beta):
    """Per block of sram_core outside the bank, one instance with what it holds: [kit cells um2,
    MOS count, MOS est. um2, kit cell count]. The drawn blocks (BANK) and cap_cmim are left out."""
    paths = sorted(NETLIST.glob("sram_*.sp"))
    subs = read_subckts(paths)
    if "sram_core" not in subs:
        raise AreaError("no sram_core in netlist/")
    sizes = lef_sizes()
    blocks = {}

    def walk(name, mult, top):
        for model, params in subs[name]:
            if model in BANK or model == "cap_cmim":
                continue
            if model in subs:
                walk(model, mult, top if top != "sram_core" else model)
                continue
            blk = blocks.setdefault(top, [0.0, 0, 0.0, 0])
            if model.startswith("sg13g2_"):
                if model not in sizes:
                    raise AreaError(f"{model} not in the kit's LEF")
                blk[0] += mult * sizes[model]
                blk[3] += mult
            elif model.startswith("sg13_lv_"):
                blk[1] += mult
                blk[2] += mult * (alpha * mos_footprint(params) + beta)
            else:
                raise AreaError(f"{name}: unknown model {model}")

    # each distinct block under sram_core once; the table multiplies by its instance count
    for model, params in subs["sram_core"]:
        if model in BANK or model in blocks:
            continue
        if model not in subs:
            raise AreaError(f"sram_core: {model} has no subcircuit in netlist/")
        blocks[model] = [0.0, 0, 0.0, 0]
        walk(model, 1, model)
    return blocks


def mim():
    caps = []
    for model, params in read_subckts([NETLIST / "sram_assist.sp"])["sram_assist"]:
        if model == "cap_cmim":
            caps.append((si(params["w"]), si(params["l"])))
    if not caps:
        raise AreaError("no cap_cmim in netlist/sram_assist.sp")
    plate = sum(w * l for w, l in caps)
    foot = sum((w + 2 * MIM_ENCL) * (l + 2 * MIM_ENCL) for w, l in caps)
    return len(caps), plate, foot


def bbox(gds, name):
    try:
        import klayout.db as kdb
    except ImportError:
        try:
            import pya as kdb
        except ImportError as exc:
            raise AreaError("no KLayout Python module: run with $PYTHON_EXE, or give --bank-um and "
                            "--array-um") from exc
    if not pathlib.Path(gds).is_file():
        raise AreaError(f"{gds} missing: `make layout` draws it")
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    if cell is None:
        raise AreaError(f"{gds}: no cell {name}")
    b = cell.dbbox()
    return b.width(), b.height()


def seq_die(path):
    text = pathlib.Path(path).read_text()
    u = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text)
    d = re.search(r"DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", text)
    if not u or not d:
        raise AreaError(f"{path}: no UNITS or DIEAREA")
    s = float(u.group(1))
    x0, y0, x1, y1 = (int(g) for g in d.groups())
    return (x1 - x0) / s, (y1 - y0) / s


def table(args):
    gdsdir = pathlib.Path(args.gds_dir)

    def size(given, name):
        if given:
            return given[0], given[1], "given on the command line"
        gds = gdsdir / f"{name}.gds"
        return (*bbox(gds, name), f"bounding box of {name} in {os.path.relpath(gds, ROOT)}")
    bw, bh, b_src = size(args.bank_um, "sram_bank")
    aw, ah, a_src = size(args.array_um, "sram_array")
    alpha, beta, lo, hi = calibrate()
    blocks = periphery(alpha, beta)
    ncap, plate, foot = mim()
    rows = []
    a_bank = bw * bh
    rows.append(("bank (drawn: sram_array, 16 sram_col, 16 sram_rowdrv, predecoded lines, ties)",
                 f"{a_bank:,.0f}", f"{bw:.2f} x {bh:.2f} um, {b_src}"))
    rows.append(("of which sram_array (drawn, with ties and dummies)", f"{aw * ah:,.0f}",
                 f"{aw:.2f} x {ah:.2f} um, {a_src}"))
    names = {"sram_phasebuf": "phase buffers", "sram_assist": "assist (its devices; Cb, Cx below)",
             "sram_predec": "predecoder", "sram_wloff": "wordline-off detector"}
    per = {}
    for model, params in read_subckts([NETLIST / "sram_core.sp"])["sram_core"]:
        if model not in BANK:
            per[model] = per.get(model, 0) + 1
    total_per = 0.0
    for blk, n in per.items():
        kit, nmos, est, ncells = blocks.get(blk, [0.0, 0, 0.0, 0])
        a = n * (kit + est)
        total_per += a
        rows.append((f"{names.get(blk, blk)} ({blk} x {n}) est.", f"{a:,.0f}",
                     f"{n * nmos} MOS at {n * est:,.0f} um2 est., {n * ncells} kit cells at {n * kit:,.0f} um2"))
    rows.append(("periphery outside the bank, sum est.", f"{total_per:,.0f}", "cells and devices only, no routing"))
    rows.append(("periphery outside the bank placed at 70 % est.", f"{total_per / 0.7:,.0f}",
                 "the sum over 0.7, as a placed block"))
    rows.append((f"MIM, Cb and Cx ({ncap} cap_cmim)", f"{foot:,.0f}",
                 f"Metal5 footprint of the kit's PCell ({plate:,.0f} um2 of MIM plate)"))
    if args.seq_def:
        sw, sh = seq_die(args.seq_def)
        a_seq = sw * sh
        rows.append(("sram_seq (routed die)", f"{a_seq:,.0f}", f"{sw:.2f} x {sh:.2f} um, DIEAREA of {args.seq_def}"))
    else:
        a_seq = None
        rows.append(("sram_seq (routed die)", "pending", "pending: flow/run.sh's routed sram_seq (6_final.def)"))
    base = a_bank + total_per / 0.7 + (a_seq or 0.0)
    tail = "" if a_seq is not None else ", sequencer pending"
    rows.append(("macro, MIM over the periphery and array est.", f"{base:,.0f}", "bank + periphery placed + sequencer" + tail))
    rows.append(("macro, MIM beside the blocks est.", f"{base + foot:,.0f}", "the above + MIM footprint" + tail))
    out = ["| part | area (um2) | how |", "|---|---:|---|"]
    out += [f"| {a} | {b} | {c} |" for a, b, c in rows]
    out.append("")
    out.append(f"Device estimate (est.): a MOS takes {alpha:.2f} x ng x (L + {PITCH_EXTRA} um) x (W/ng + "
               f"{WIDTH_EXTRA} um) + {beta:.2f} um2, fitted on {len(CALIBRATION)} kit cells, whose LEF "
               f"areas it gives within {lo * 100:+.0f} % to {hi * 100:+.0f} %. The 70 % row stands in for "
               "placement and routing inside the periphery outside the bank; the wiring between it and the "
               "bank is in no figure here.")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="the macro's area table")
    ap.add_argument("--gds-dir", default=str(ROOT / "build" / "gds"))
    ap.add_argument("--bank-um", nargs=2, type=float, metavar=("W", "H"))
    ap.add_argument("--array-um", nargs=2, type=float, metavar=("W", "H"))
    ap.add_argument("--seq-def", help="the routed sram_seq's DEF (flow/run.sh WORK: results/.../6_final.def)")
    ap.add_argument("--doc", help="replace the area block of this markdown file")
    args = ap.parse_args(argv)
    try:
        text = table(args)
    except (AreaError, OSError, KeyError) as exc:
        print(f"area.py: {exc}", file=sys.stderr)
        return 1
    print(text, end="")
    if args.doc:
        doc = pathlib.Path(args.doc)
        s = doc.read_text()
        a, b = "<!-- area:begin -->", "<!-- area:end -->"
        if a not in s or b not in s:
            print(f"area.py: {doc} has no {a} ... {b} block", file=sys.stderr)
            return 1
        i, j = s.index(a) + len(a), s.index(b)
        doc.write_text(s[:i] + "\n" + text + s[j:])
    return 0


if __name__ == "__main__":
    sys.exit(main())

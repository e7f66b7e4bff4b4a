#!/usr/bin/env python3
"""Crossings record: each block's shortest bench once, nominal devices, at the crossings of the
specification's ranges (every process at -40 and 85 C, 0.9 and 1.32 V; cap_cmim wcs and bcs
under ss and ff MOS). A record made outside CI; `make crossings` runs it.

The corners are those of benches/crossings.toml. signoff sim runs snm, wtv and rowread on them (the
Makefile); this script runs the column bench, which is a plain deck outside the sign-off, by
ngspice, and writes the record from what the runs printed.

Usage:
  crossings.py stamp FILE                   the commit and the changed files now (before a run)
  crossings.py column DIR [-j N]            benches/column.sp at the typical-passive corners, both
                                            supplies, the deck's stand-in cell ground at 0.12 and 0.30 V
  crossings.py report DIR PART... [--doc F] the runs in DIR/PART (and DIR/PART.stamp.txt) -> F
                                            (doc/runs/crossings.txt); other parts keep their sections
Parts: column, snm, wtv, rowread, rowread_cap.
Exit status: non-zero when a run of a part given printed no figure or failed.
"""
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/crossings.toml"
SUPPLIES = (0.9, 1.32)
COLUMN_LOWERING = (0.12, 0.30)   # the ends of the window that the row cell_ground allows
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

# the column bench is no sign-off bench: its bars are the specification's where one applies, else
# the phase it must fit in (T = 6.25 ns at 40 MHz) and the lv MOS rating (|VGS| <= 1.65 V)
COLUMN_BARS = {
    "bit_errors": (None, 0, "none written or read wrong (main function rows)"),
    "t_write_ns": (None, 6.25, "within the WLA phase"),
    "t_dout_ns": (None, 15.0, "R1 dout_delay (the core's figure is the access bench's)"),
    "t_pch_ns": (None, 6.25, "within the PCH phase"),
}
PARTS = ("column", "snm", "wtv", "rowread", "rowread_cap")
TITLES = {
    "column": "column (benches/column.sp: precharge, write driver, sense amplifier, output latch)",
    "snm": "snm (read static noise margin, one sram_bitcell, tools/butterfly.py)",
    "wtv": "wtv (bitline write trip, one sram_bitcell, tools/write_trip.py)",
    "rowread": "rowread (assist and row driver, whole core, passives typical)",
    "rowread_cap": "rowread, passives against transistors (cap_cmim wcs / bcs under ss and ff MOS)",
}


class CrossingsError(Exception):
    pass


def load_toml(path):
    with open(os.path.join(ROOT, path), "rb") as f:
        return tomllib.load(f)


def config_tree(path):
    """A configuration and everything it includes, outermost first."""
    data = load_toml(path)
    tree = [data]
    inc = data.get("include")
    for p in ([inc] if isinstance(inc, str) else inc or []):
        tree += config_tree(p)
    return tree


def own_corners():
    corners = load_toml(CONFIG).get("corner", [])
    if not corners:
        raise CrossingsError(f"{CONFIG} lists no corner")
    return corners


def corner_words(c):
    cap = c.get("cap", "typ")
    return f"{c['process']}, {c['temp']:g} C, cap {cap}"


def row_bars():
    """Bars of the binding rows of signoff/sram16x16.toml (and its included locked file), by
    figure BENCH.NAME: [(min, max, row names)]."""
    bars = {}
    for part in config_tree("signoff/sram16x16.toml"):
        for row in part.get("spec", []):
            if row.get("stretch") or row.get("statistic") == "sigma":
                continue
            key = (row.get("min"), row.get("max"))
            names = bars.setdefault(row["figure"], {}).setdefault(key, [])
            names.append(row["name"])
    return {fig: [(lo, hi, names) for (lo, hi), names in d.items()] for fig, d in bars.items()}


def git(*args):
    try:
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.rstrip("\n")
    except (OSError, subprocess.CalledProcessError):
        return "(no git)"


def stamp(path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    changed = git("status", "--porcelain", "--", "netlist", "benches", "tools", "signoff")
    files = [l[3:] for l in changed.splitlines()] if changed != "(no git)" else []
    # each changed file with its blob hash (git hash-object), so the content run is pinned
    pinned = [f"{p}@{git('hash-object', '--', p)[:10]}" if os.path.isfile(os.path.join(ROOT, p))
              else p for p in files]
    lines = [f"commit {git('rev-parse', '--short=12', 'HEAD')}; changed against it (file@blob):"
             + ("" if pinned else " nothing")]
    row = ""
    for p in pinned:
        if row and len(row) + len(p) > 94:
            lines.append(row)
            row = ""
        row = f"{row} {p}".strip()
    if row:
        lines.append(row)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


# ---------------------------------------------------------------- column, by plain ngspice

def column_deck(text, process, vdd, temp, lowering):
    subs = [
        (r"^\.lib cornerMOSlv\.lib mos_tt$", f".lib cornerMOSlv.lib mos_{process}"),
        (r"^\.param vdd=0\.9$", f".param vdd={vdd:g}"),
        (r"^\.temp 27$", f".temp {temp:g}"),
        (r"^\.param lowering=\S+$", f".param lowering={lowering:g}"),
    ]
    for pat, new in subs:
        text, n = re.subn(pat, new, text, flags=re.M)
        if n != 1:
            raise CrossingsError(f"benches/column.sp: {pat} matched {n} lines, not 1")
    text, n = re.subn(r"^\.include \.\./netlist/", f".include {ROOT}/netlist/", text, flags=re.M)
    if n == 0:
        raise CrossingsError("benches/column.sp: no ../netlist/ include")
    return text


def run_column(folder, jobs):
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice",
                       ".spiceinit")
    if not os.path.isfile(kit):
        raise CrossingsError(f"no {kit}: is PDK_ROOT set?")
    with open(os.path.join(ROOT, "benches", "column.sp")) as f:
        deck = f.read()
    shutil.rmtree(folder, ignore_errors=True)
    runs = []
    for c in own_corners():
        if "cap" in c:
            continue          # the column has no passive of the kit
        for vdd in SUPPLIES:
            for low in COLUMN_LOWERING:
                name = f"{c['name']}_vdd_{vdd:g}_lowering_{low:g}"
                d = os.path.join(folder, name)
                os.makedirs(d)
                shutil.copy(kit, os.path.join(d, ".spiceinit"))
                with open(os.path.join(d, "column.sp"), "w") as f:
                    f.write(column_deck(deck, c["process"], vdd, c["temp"], low))
                with open(os.path.join(d, "settings.txt"), "w") as f:
                    f.write(f"{c['name']} vdd={vdd:g} lowering={low:g}\n")
                runs.append(d)
    stamp(folder.rstrip("/") + ".stamp.txt")
    env = dict(os.environ, PDK="ihp-sg13g2")

    def one(d):
        with open(os.path.join(d, "run.log"), "w") as log:
            rc = subprocess.run(["ngspice", "-b", "column.sp"], cwd=d, stdout=log,
                                stderr=subprocess.STDOUT, env=env).returncode
        with open(os.path.join(d, "rc"), "w") as f:
            f.write(f"{rc}\n")
        return d, rc

    bad = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for d, rc in pool.map(one, runs):
            print(f"column {os.path.basename(d)}: rc {rc}")
            bad += rc != 0
    return bad


# ---------------------------------------------------------------- reading the runs

def number(s):
    try:
        return float(s)
    except ValueError:
        return None


def log_figures(path):
    """(name, value) pairs, in the order that a log printed them; a value that is no number (an
    unset vector) is kept as None."""
    out = []
    if not os.path.isfile(path):
        return out
    with open(path, errors="replace") as f:
        for line in f:
            m = FIGURE.match(line.strip())
            if m:
                out.append((m.group(1), number(m.group(2))))
    return out


def info_lines(path):
    if not os.path.isfile(path):
        return []
    with open(path, errors="replace") as f:
        return [l.strip()[6:] for l in f if l.startswith("info: ")]


def read_column(folder):
    with open(os.path.join(ROOT, "benches", "column.sp")) as f:
        wanted = set(re.findall(r'^echo "([A-Za-z_][A-Za-z0-9_]*) = ', f.read(), flags=re.M))
    if not wanted:
        raise CrossingsError("benches/column.sp echoes no figure")
    runs = []
    for name in sorted(os.listdir(folder)):
        d = os.path.join(folder, name)
        if not os.path.isdir(d):
            continue
        with open(os.path.join(d, "settings.txt")) as f:
            words = f.read().split()
        corner, at = words[0], dict(w.split("=", 1) for w in words[1:])
        rc = open(os.path.join(d, "rc")).read().strip() if os.path.isfile(
            os.path.join(d, "rc")) else "not run"
        # the deck's meas lines print as "name = value" too; its figures are what it echoes
        figs = [(n, v) for n, v in log_figures(os.path.join(d, "run.log")) if n in wanted]
        runs.append({"key": name, "corner": corner, "at": at, "rc": rc, "figures": figs,
                     "info": []})
    return runs


SIM_LINE = re.compile(r"^(\S+) (\S+)((?: \S+=\S+)*): (.*)$")


def read_sim(folder, bench, corners):
    """Runs of one signoff sim: its run folders spec/BENCH/CORNER[_KEY_VALUE...]. Figures are the
    deck's (run.log) and the post script's (post.log) 'name = value' lines."""
    top = os.path.join(folder, "spec", bench)
    if not os.path.isdir(top):
        return None
    by_name = {c["name"]: c for c in corners}
    runs = []
    for name in sorted(os.listdir(top)):
        d = os.path.join(top, name)
        corner = max((c for c in by_name if name == c or name.startswith(c + "_")), key=len,
                     default=None)
        if corner is None:
            continue
        rest = name[len(corner):].lstrip("_").split("_")
        at = {}
        i = 0
        while i + 1 < len(rest):        # KEY_VALUE pairs; a key may itself hold no '_' here
            at[rest[i]] = rest[i + 1]
            i += 2
        # every "name = value" line, as signoff takes them: the deck's meas and echo lines, then
        # the post script's
        figs = log_figures(os.path.join(d, "run.log")) + log_figures(os.path.join(d, "post.log"))
        runs.append({"key": name, "corner": corner, "at": at,
                     "rc": "ok" if figs else "no figure", "figures": figs,
                     "info": info_lines(os.path.join(d, "run.log"))})
    return runs


def sort_key(run, corners):
    order = {c["name"]: i for i, c in enumerate(corners)}
    return (order.get(run["corner"], 99), sorted((k, float(v)) for k, v in run["at"].items()))


def settings(run, keys=None):
    at = run["at"]
    return " ".join([run["corner"]] + [f"{k}={at[k]}" for k in sorted(at) if keys is None
                                       or k in keys])


# ---------------------------------------------------------------- the record

def fmt(v):
    return "unset" if v is None else f"{v:.6g}"


def bars_for(part, name, rowbars):
    if part == "column":
        b = COLUMN_BARS.get(name)
        return [(b[0], b[1], [b[2]])] if b else []
    bench = "rowread" if part.startswith("rowread") else part
    return rowbars.get(f"{bench}.{name}", [])


def outside(v, bars):
    if v is None:
        return True
    return any((lo is not None and v < lo) or (hi is not None and v > hi) for lo, hi, _ in bars)


def bar_words(bars):
    words = []
    for lo, hi, names in bars:
        rng = (f"{lo:g} .. {hi:g}" if lo is not None and hi is not None
               else f">= {lo:g}" if lo is not None else f"<= {hi:g}")
        words.append(f"{rng} ({', '.join(sorted(set(names))[:3])}"
                     f"{', ...' if len(set(names)) > 3 else ''})")
    return "; ".join(words)


def section(part, runs, stampfile, command, rowbars, extra):
    out = [f"== {TITLES[part]}", ""]
    if os.path.isfile(stampfile):
        with open(stampfile) as f:
            out += [f"  {l.rstrip()}" if l.startswith("commit") else f"    {l.rstrip()}"
                    for l in f]
    else:
        out.append("  commit: not recorded")
    words, row = command.split(), "  command:"
    for w in words:
        if len(row) + len(w) > 98:
            out.append(row)
            row = "     "
        row += " " + w
    out.append(row)
    out += [f"  {l}" for l in extra] + [""]
    names = []
    misses = []
    summary = {}
    for r in runs:
        for n, _ in r["figures"]:
            if n not in names:
                names.append(n)
        seen = {}
        cells = []
        where = settings(r)
        group = " ".join(f"{k}={r['at'][k]}" for k in sorted(r["at"]))
        for n, v in r["figures"]:
            # a figure printed twice in one run (rowread: once a background) is numbered in order
            seen[n] = seen.get(n, 0) + 1
            label = n if sum(1 for m, _ in r["figures"] if m == n) == 1 else f"{n}[{seen[n]}]"
            bars = bars_for(part, n, rowbars)
            mark = " MISS" if bars and outside(v, bars) else ""
            if mark:
                misses.append(f"{where}: {label} = {fmt(v)} against {bar_words(bars)}")
            cells.append(f"{label}={fmt(v)}{mark}")
            summary.setdefault((n, group), []).append((v, r["corner"]))
        if r["rc"] not in ("0", "ok"):
            misses.append(f"{where}: run failed ({r['rc']})")
            cells.append(f"RUN FAILED ({r['rc']})")
        out.append(f"  {where}: " + " ".join(cells))
        for i in r["info"]:
            out.append(f"      {i}")
    groups = []
    for r in runs:
        g = " ".join(f"{k}={r['at'][k]}" for k in sorted(r["at"]))
        if g not in groups:
            groups.append(g)
    groups.sort(key=lambda g: [float(w.split("=")[1]) for w in g.split()])
    out += ["", "  least .. greatest over the corners (at which corner); bar"]
    for n in names:
        bars = bars_for(part, n, rowbars)
        out.append(f"    {n}: " + (bar_words(bars) if bars else "no bar"))
        for g in groups:
            vals = [(v, c) for v, c in summary.get((n, g), []) if v is not None]
            if not vals:
                out.append(f"      {g}: no value")
                continue
            lo = min(vals, key=lambda t: t[0])
            hi = max(vals, key=lambda t: t[0])
            out.append(f"      {g}: {fmt(lo[0])} ({lo[1]}) .. {fmt(hi[0])} ({hi[1]})")
    out += [f"  misses: {len(misses)}"] + [f"    {m}" for m in misses] + [""]
    return out, misses


def sim_netlists(folder):
    """Which netlists a signoff sim ran: its values.csv's netlist column, else the cells it
    copied (netlists/CELL.schematic.spice or another view)."""
    path = os.path.join(folder, "spec", "values.csv")
    kinds = set()
    if os.path.isfile(path):
        with open(path) as f:
            head = f.readline().strip().split(",")
            if "netlist" in head:
                i = head.index("netlist")
                kinds = {l.strip().split(",")[i] for l in f if l.count(",") >= i}
    nets = os.path.join(folder, "netlists")
    views = sorted(os.listdir(nets)) if os.path.isdir(nets) else []
    views = [v for v in views if v.endswith(".spice")]
    what = ", ".join(sorted(kinds)) if kinds else "no row judged here"
    cells = [v[:-6] if v.endswith(".schematic.spice") else f"{v[:-6]} (extracted layout)"
             for v in views]
    return f"{what} (signoff's values.csv); cells {', '.join(cells) or 'none'}"


def signoff_table(folder):
    path = os.path.join(folder, "spec", "table.md")
    if not os.path.isfile(path):
        return []
    with open(path) as f:
        rows = [l.rstrip() for l in f if l.startswith("|")]
    return ["signoff's own table of the rows that apply at these corners:"] + [
        "  " + r for r in rows]


def split_sections(text):
    """Existing record -> {part: lines}, by the '== TITLE' headers."""
    parts = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = next((p for p, t in TITLES.items() if line[3:] == t), None)
            if current:
                parts[current] = [line]
            continue
        if current:
            parts[current].append(line)
    return {p: l for p, l in parts.items()}


HEADER = """\
Crossings record: each block's shortest bench once, nominal devices (no mismatch), at the
crossings that the specification's ranges allow. GENERATED by tools/crossings.py (make crossings)
from the runs' own output; do not edit by hand. Not a sign-off and not part of CI.

Corners (benches/crossings.toml): tt, ss, ff, sf, fs MOS at -40 and 85 C, each at 0.9 and 1.32 V,
passives typical (20 crossings); and cap_cmim (the assist's Cb and Cx) at wcs and bcs under ss and
ff MOS at -40 and 85 C, 0.9 and 1.32 V (16 more, rowread only: no other bench holds a passive of
the kit; the macro has no kit resistor). Netlists: what signoff/sram16x16.toml gives each bench,
as the sign-off simulates it; each signoff section names the netlists that signoff reports (the
column bench includes netlist/*.sp itself: schematic). Each section names the commit and the files
changed against it (with their blob hashes) when it was run.

Bars: the rows of signoff/sram16x16.toml and its locked limits file that hold each figure:
cell_ground 120 .. 300 mV (rowread.lowering_mv, both backgrounds), and the own rows on the same
figure, cell_ground_top (at most 200 mV at 1.32 V) and cell_ground_mid (120 .. 200 mV, held in CI at
1.0 to 1.2 V): each row's bars are applied at every crossing whatever its `at`, which is stricter
than the rows themselves (at 0.9 V the level must then lie within 120 .. 200 mV too). snm and wtv are single nominal
runs, so they are compared with the rows' mean bars (read_snm >= 20 mV, write_trip >= 80 mV); the
goals on mean - 4 sigma are judged in CI on 200 mismatch samples, at the five CI corners and 0.9 V,
not here. The read margin at lowering 0 is for the record (no row holds it). The column bench is
no sign-off bench: bit_errors 0; t_write_ns and t_pch_ns within one phase (6.25 ns); t_dout_ns
(WLA edge to DOUT, the column alone) against R1's 15 ns; the other figures are printed with no bar.
A MISS mark is a figure outside its bar; a run that printed nothing is a RUN FAILED.
"""


def report(folder, parts, doc):
    corners = own_corners()
    rowbars = row_bars()
    old = {}
    if os.path.isfile(doc):
        with open(doc) as f:
            old = split_sections(f.read())
    plain = ",".join(c["name"] for c in corners if "cap" not in c)
    caps = ",".join(c["name"] for c in corners if "cap" in c)
    commands = {
        "column": "make crossings-column: python3 tools/crossings.py column OUT/column -j N "
                  "(benches/column.sp by ngspice; the deck's process, supply, temperature and "
                  "lowering lines set per run, the other lines as committed)",
        "snm": f"make crossings-bitcell: signoff sim {CONFIG} snm --corner {plain} --samples 0 "
               "--at vdd=0.9,1.32 --at lowering=0,0.12,0.3 -j N --out OUT/snm",
        "wtv": f"make crossings-bitcell: signoff sim {CONFIG} wtv --corner {plain} --samples 0 "
               "--at vdd=0.9,1.32 -j N --out OUT/wtv",
        "rowread": f"make crossings-rowread: signoff sim {CONFIG} rowread --corner {plain} "
                   "--samples 0 --at vdd=0.9,1.32 -j N --out OUT/rowread",
        "rowread_cap": f"make crossings-rowread: signoff sim {CONFIG} rowread --corner {caps} "
                       "--samples 0 --at vdd=0.9,1.32 -j N --out OUT/rowread_cap",
    }
    extra = {
        "column": ["the assist, phase buffers and wordline drivers are the deck's stand-ins "
                   "(behind 20 ohm and 1 kohm);",
                   "its cell ground at 0.12 and 0.30 V below VSS, the ends of the cell_ground "
                   "window; 15 background cells as in the deck"],
        "snm": [], "wtv": [], "rowread": [], "rowread_cap": [],
    }
    sections = {}
    all_misses = {}
    failed = 0
    for part in parts:
        d = os.path.join(folder, part)
        if not os.path.isdir(d):
            print(f"{part}: no folder {d}", file=sys.stderr)
            failed += 1
            continue
        runs = read_column(d) if part == "column" else read_sim(d, part.split("_")[0], corners)
        if not runs:
            print(f"{part}: no run in {d}", file=sys.stderr)
            failed += 1
            continue
        runs.sort(key=lambda r: sort_key(r, corners))
        ex = list(extra[part])
        if part != "column":
            ex.append(f"netlists: {sim_netlists(d)}")
        if part.startswith("rowread"):
            ex += signoff_table(d)
        lines, misses = section(part, runs, d + ".stamp.txt", commands[part],
                                rowbars, ex)
        sections[part] = lines
        all_misses[part] = misses
        failed += sum(1 for r in runs if r["rc"] not in ("0", "ok"))
    out = [HEADER, "Corners of benches/crossings.toml:"]
    for c in corners:
        out.append(f"  {c['name']:<15} {corner_words(c)}")
    out.append("")
    out.append("Summary: misses by part (each section names the commit it was run on):")
    for part in PARTS:
        if part in sections:
            out.append(f"  {part}: {len(all_misses[part])} miss(es)")
        elif part in old:
            n = next((l.split(":", 1)[1].strip() for l in old[part]
                      if l.startswith("  misses: ")), "?")
            out.append(f"  {part}: {n} miss(es)")
        else:
            out.append(f"  {part}: not run yet")
    out.append("")
    for part in PARTS:
        if part in sections:
            out += sections[part]
        elif part in old:
            out += old[part]
            if old[part][-1].strip():
                out.append("")
    os.makedirs(os.path.dirname(os.path.abspath(doc)), exist_ok=True)
    with open(doc, "w") as f:
        f.write("\n".join(out).rstrip() + "\n")
    print(f"wrote {doc}")
    return failed


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=("stamp", "column", "report"))
    ap.add_argument("dir", help="stamp: the stamp file; column: its run folder; report: the "
                    "folder that holds the parts")
    ap.add_argument("parts", nargs="*", help=f"report: the parts to rewrite, of {' '.join(PARTS)}")
    ap.add_argument("-j", type=int, default=1)
    ap.add_argument("--doc", default=os.path.join(ROOT, "doc", "runs", "crossings.txt"))
    a = ap.parse_args(argv)
    try:
        if a.what == "stamp":
            stamp(a.dir)
            return 0
        if a.what == "column":
            bad = run_column(a.dir, a.j)
            if bad:
                print(f"column: {bad} run(s) failed", file=sys.stderr)
            return 1 if bad else 0
        bad = [p for p in a.parts if p not in PARTS]
        if bad or not a.parts:
            raise CrossingsError(f"report: parts {' '.join(a.parts)}: each one of {' '.join(PARTS)}")
        return 1 if report(a.dir, a.parts, a.doc) else 0
    except CrossingsError as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

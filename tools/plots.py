#!/usr/bin/env python3
"""The datasheet's plots (doc/img/*.png, about 640 px wide) from the outputs of recorded runs.

Usage:
  plots.py butterfly OUT.png DIR...     read butterflies from snm runs (snm_q.dat, snm_qb.dat in each
                                        DIR; the lowering is read from the folder's name)
  plots.py wtv OUT.png DIR              write-trip sweep of one wtv run (wtv.dat)
  plots.py rowread OUT.png TABLE        cell ground against time in one read (rowread_wave.txt)
  plots.py access OUT.png TABLE         one read, one write, one read (access_wave.txt)
  plots.py all RUNS                     every plot from the run folders under RUNS (as the Makefile's
                                        `plots` target makes them); prints what it made from what
Each table is ngspice wrdata with `wr_singlescale` and `wr_vecnames`: one time column and a header
of vector names; each plot picks its columns by name (COLUMNS below) and fails when one is missing.
"""
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

WIDTH_IN, DPI = 6.4, 100   # 640 px


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- tables
def read_named(path):
    """wrdata with wr_singlescale and wr_vecnames -> {name: array}; names lower case, 'time' first."""
    import numpy as np
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise PlotError(f"cannot read {path}: {exc}") from exc
    if len(lines) < 3:
        raise PlotError(f"{path}: empty")
    names = [n.lower() for n in lines[0].split()]
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as exc:
        raise PlotError(f"{path}: garbled: {exc}") from exc
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 10:
        raise PlotError(f"{path}: {len(names)} names, data of shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: non-finite values")
    return {n: data[:, i] for i, n in enumerate(names)}


def pick(table, role, path):
    """The first column of COLUMNS[role] that the table has."""
    for name in COLUMNS[role]:
        if name in table:
            return table[name]
    raise PlotError(f"{path}: no column for {role} (looked for {', '.join(COLUMNS[role])})")


# Column names per role: the core-level plot deck's (rowread_wave) first, then the macro's (xmac).
COLUMNS = {
    "time": ["time"],
    "vdd": ["v(vdd)"],
    "clk4": ["v(clk4)"],
    "pch": ["v(pch)", "v(xmac.pch)"],
    "wla": ["v(wla)", "v(xmac.wla)"],
    "sae": ["v(sae)", "v(xmac.sae)"],
    "out": ["v(out)", "v(xmac.out)"],
    "we": ["v(we)"],
    "wl_a": ["v(xcore.wl0)", "v(xmac.xcore.wl0)"],
    "bl": ["v(xcore.bl0)", "v(xmac.xcore.bl0)"],
    "blb": ["v(xcore.blb0)", "v(xmac.xcore.blb0)"],
    "cvss": ["v(xcore.cvss0)", "v(xmac.xcore.cvss0)"],
    "vneg": ["v(xcore.vneg)", "v(xmac.xcore.vneg)"],
    "dout": ["v(dout0)"],
    # rowread_wave (core xcmp, row 9)
    "r_saen": ["v(xcmp.saen)"],
    "r_wl": ["v(xcmp.wl9)"],
    "r_cvss": ["v(xcmp.cvss9)"],
    "r_cvss_other": ["v(xcmp.cvss8)"],
    "r_vneg": ["v(xcmp.vneg)"],
    "r_platea": ["v(xcmp.xas.platea)"],
}


def figure(rows=1, height=3.6, sharex=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.1})
    fig, ax = plt.subplots(rows, 1, figsize=(WIDTH_IN, height), sharex=sharex, squeeze=False)
    return plt, fig, [a[0] for a in ax]


def save(plt, fig, out):
    fig.tight_layout()
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    try:   # fewer colours: the PNG stays small
        from PIL import Image
        im = Image.open(out).convert("RGB").quantize(colors=64)
        im.save(out, optimize=True)
    except ImportError:
        pass
    return out.stat().st_size


# ---------------------------------------------------------------- plots
LOWER = re.compile(r"lowering_([0-9.]+)")


def plot_butterfly(out, dirs, title):
    """One butterfly a run folder, sorted by lowering; the first drawn thin and grey (the assist
    off), the others in colour; each with the margin that butterfly.py prints for it."""
    import butterfly
    plt, fig, (ax,) = figure(height=4.4)
    styles = [dict(color="grey", lw=0.8), dict(color="tab:blue", lw=1.3),
              dict(color="tab:orange", lw=1.0, ls="--"), dict(color="tab:green", lw=1.0, ls=":")]
    for k, d in enumerate(dirs):
        d = pathlib.Path(d)
        m = LOWER.search(d.name)
        if not m:
            raise PlotError(f"{d}: no lowering_<V> in the folder's name")
        low = float(m.group(1)) * 1000
        xq, yqb = butterfly.read_curve(d / butterfly.CURVE_Q)
        xqb, yq = butterfly.read_curve(d / butterfly.CURVE_QB)
        st = styles[k % len(styles)]
        snm = margin(d)
        ax.plot(xq, yqb, label=f"cell ground {low:.0f} mV below VSS: margin {snm:.1f} mV", **st)
        ax.plot(yq, xqb, **st)
    ax.set_xlabel("Q [V]")
    ax.set_ylabel("QB [V]")
    ax.set_aspect("equal", adjustable="box")
    ax.legend(loc="lower left", fontsize=7)
    ax.set_title(title, fontsize=8)
    return save(plt, fig, out)


def margin(d):
    """The read margin that butterfly.py prints for the run folder d (run as the bench's post)."""
    import subprocess
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "butterfly.py"), str(d)],
                       capture_output=True, text=True)
    m = re.search(r"read_snm_mv = (\S+)", r.stdout)
    if r.returncode or not m:
        raise PlotError(f"butterfly.py on {d}: {r.stderr.strip()}")
    return float(m.group(1))


def plot_wtv(out, d, title):
    import subprocess
    import wrtable
    d = pathlib.Path(d)
    cols = wrtable.read_columns(d / "wtv.dat", 3, 4, PlotError)
    bl, q, qb = cols[0], cols[1], cols[2]
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "write_trip.py"), str(d)],
                       capture_output=True, text=True)
    m = re.search(r"(\w+) = (\S+)", r.stdout)
    if r.returncode or not m:
        raise PlotError(f"write_trip.py on {d}: {r.stderr.strip()}")
    wt = float(m.group(2))
    plt, fig, (ax,) = figure(height=3.4)
    ax.plot(bl, q, label="Q")
    ax.plot(bl, qb, label="QB")
    ax.axvline(wt / 1000, color="grey", ls="--", lw=0.8)
    ax.annotate(f"write trip {wt:.1f} mV", (wt / 1000, 0.5 * max(q)), xytext=(8, 0),
                textcoords="offset points", fontsize=8)
    ax.set_xlabel("BL [V] (swept down from VDD; WL and BLB at VDD)")
    ax.set_ylabel("V")
    ax.invert_xaxis()
    ax.legend(loc="center left", fontsize=7)
    ax.set_title(title, fontsize=8)
    return save(plt, fig, out)


def phase_spans(t, tab, path):
    """[(name, t_start, t_end)] of each phase's high time (above half the supply)."""
    import numpy as np
    vdd = pick(tab, "vdd", path)[0]
    spans = []
    for role, name in (("pch", "PCH"), ("wla", "WLA"), ("sae", "SAE"), ("out", "OUT")):
        hi = pick(tab, role, path) > vdd / 2
        edges = np.flatnonzero(np.diff(hi.astype(int)))
        start = t[0] if hi[0] else None
        for e in edges:
            if hi[e + 1]:
                start = t[e + 1]
            elif start is not None:
                spans.append((name, start, t[e + 1]))
                start = None
        if start is not None:
            spans.append((name, start, t[-1]))
    return spans


SHADE = {"PCH": "#e8e8e8", "WLA": "#cfe3f5", "SAE": "#f7dcc4", "OUT": "#dcefd5"}


def shade(axes, spans, tmin, tmax, label_ax):
    """Phases as shaded bands on every axis, named along the top of label_ax."""
    for name, t0, t1 in spans:
        if tmax is not None and (t1 < tmin or t0 > tmax):
            continue
        for ax in axes:
            ax.axvspan(t0, t1, color=SHADE[name], lw=0, zorder=0)
        lo = max(t0, tmin) if tmin is not None else t0
        hi = min(t1, tmax) if tmax is not None else t1
        label_ax.text((lo + hi) / 2, 1.02, name, transform=label_ax.get_xaxis_transform(),
                      ha="center", va="bottom", fontsize=7)


def at_crossing(t, v, level, y):
    """y at the first upward crossing of level by v, interpolated; None when there is none."""
    import numpy as np
    i = int(np.argmax(v > level))
    if i == 0:
        return None, None
    f = (level - v[i - 1]) / (v[i] - v[i - 1])
    return t[i - 1] + f * (t[i] - t[i - 1]), y[i - 1] + f * (y[i] - y[i - 1])


def window(tab, path, tmin, tmax):
    """The table cut to tmin..tmax ns (all of it when tmin is None), and its time in ns."""
    t = pick(tab, "time", path) * 1e9
    if tmin is None:
        return tab, t
    keep = (t >= tmin) & (t <= tmax)
    if keep.sum() < 10:
        raise PlotError(f"{path}: fewer than 10 points in {tmin}..{tmax} ns")
    return {k: v[keep] for k, v in tab.items()}, t[keep]


def plot_rowread(out, path, title, tmin=None, tmax=None):
    tab, t = window(read_named(path), path, tmin, tmax)
    vdd = pick(tab, "vdd", path)[0]
    plt, fig, (a1, a2) = figure(rows=2, height=4.4)
    shade((a1, a2), phase_spans(t, tab, path), tmin, tmax, a1)
    a1.plot(t, pick(tab, "r_wl", path), label="WL, read row", color="k")
    a1.plot(t, pick(tab, "r_saen", path), label="sense enable (buffered)", color="tab:orange", lw=0.9)
    a1.plot(t, pick(tab, "r_platea", path), label="plate A of Cb", color="tab:purple", ls="--")
    a1.set_ylabel("V")
    a1.legend(loc="center left", fontsize=6)
    cv = pick(tab, "r_cvss", path) * 1000
    a2.plot(t, cv, label="CVSS, read row", color="tab:red")
    a2.plot(t, pick(tab, "r_vneg", path) * 1000, label="VNEG (node B)", color="tab:blue", ls="--")
    a2.plot(t, pick(tab, "r_cvss_other", path) * 1000, label="CVSS, a row not read", color="grey", lw=0.8)
    ts, lv = at_crossing(t, pick(tab, "r_saen", path), vdd / 2, cv)
    if ts is not None:
        a2.plot([ts], [lv], "o", color="tab:red", ms=3)
        a2.annotate(f"{lv:.0f} mV at sense enable", (ts, lv), xytext=(12, 34), textcoords="offset points",
                    fontsize=7)
    a2.set_ylabel("mV")
    a2.set_xlabel("time [ns]")
    a2.legend(loc="lower left", fontsize=6)
    if tmin is not None:
        a2.set_xlim(tmin, tmax)
    fig.suptitle(title, fontsize=8)
    return save(plt, fig, out)


def plot_access(out, path, title, tmin=None, tmax=None):
    tab, t = window(read_named(path), path, tmin, tmax)
    plt, fig, ax = figure(rows=4, height=6.0)
    a1, a2, a3, a4 = ax
    shade(ax, phase_spans(t, tab, path), tmin, tmax, a1)
    if "v(clk4)" in tab:
        a1.plot(t, tab["v(clk4)"], label="CLK4", color="k", lw=0.8)
    a1.plot(t, pick(tab, "we", path), label="WE", color="tab:brown")
    a1.plot(t, pick(tab, "wl_a", path), label="WL0", color="k", lw=1.3)
    a1.legend(loc="center left", fontsize=6)
    a1.set_ylabel("V")
    a2.plot(t, pick(tab, "bl", path), label="BL0", color="tab:blue")
    a2.plot(t, pick(tab, "blb", path), label="BLB0", color="tab:orange")
    a2.legend(loc="center left", fontsize=6)
    a2.set_ylabel("V")
    a3.plot(t, pick(tab, "cvss", path) * 1000, label="CVSS0", color="tab:red")
    a3.plot(t, pick(tab, "vneg", path) * 1000, label="VNEG (node B)", color="tab:blue", ls="--")
    a3.legend(loc="lower left", fontsize=6)
    a3.set_ylabel("mV")
    a4.plot(t, pick(tab, "dout", path), label="DOUT0", color="tab:green")
    a4.legend(loc="center left", fontsize=6)
    a4.set_ylabel("V")
    a4.set_xlabel("time [ns]")
    if tmin is not None:
        a4.set_xlim(tmin, tmax)
    fig.suptitle(title, fontsize=8)
    return save(plt, fig, out)


# ---------------------------------------------------------------- all
def find_one(base, pattern):
    hits = sorted(pathlib.Path(base).glob(pattern))
    if not hits:
        raise PlotError(f"no {pattern} under {base}")
    return hits


def cmd_all(runs):
    """The plots from the run folders that the Makefile's `plots` target makes under RUNS."""
    runs = pathlib.Path(runs)
    img = ROOT / "doc" / "img"
    made = []
    dirs = [p.parent for p in find_one(runs / "snm", "spec/snm/*/snm_q.dat")]
    dirs.sort(key=lambda p: float(LOWER.search(p.name).group(1)))
    made.append(("butterfly_ff_hot.png", plot_butterfly(
        img / "butterfly_ff_hot.png", dirs,
        "Read butterfly, ff_hot 0.9 V 85 C, nominal cell (schematic), WL and bitlines at VDD"), dirs))
    d = find_one(runs / "wtv", "spec/wtv/*/wtv.dat")[0].parent
    made.append(("write_trip_sf_cold.png", plot_wtv(
        img / "write_trip_sf_cold.png", d,
        "Write trip, sf_cold 0.9 V -40 C, nominal cell (schematic)"), [d]))
    p = find_one(runs / "rowread_wave", "spec/rowread_wave/tt*/rowread_wave.txt")[0]
    made.append(("cell_ground_read.png", plot_rowread(
        img / "cell_ground_read.png", p,
        "One read of row 9 (other rows hold its complement), tt 0.9 V, extracted array", 15, 40), [p]))
    p = find_one(runs / "access_wave", "spec/access_wave/tt*/access_wave.txt")[0]
    made.append(("access_write_read.png", plot_access(
        img / "access_write_read.png", p,
        "Word 0 read, written with A5C3, read again (bit 0 shown), tt 0.9 V, extracted array", 20, 105), [p]))
    for name, size, src in made:
        print(f"doc/img/{name}: {size / 1024:.0f} kB from " + ", ".join(str(s) for s in src))


def main(argv):
    if not argv:
        print(__doc__)
        return 2
    cmd, rest = argv[0], argv[1:]
    try:
        if cmd == "butterfly":
            plot_butterfly(rest[0], rest[1:], "Read butterfly")
        elif cmd == "wtv":
            plot_wtv(rest[0], rest[1], "Write trip")
        elif cmd == "rowread":
            plot_rowread(rest[0], rest[1], "Cell ground in one read", 15, 40)
        elif cmd == "access":
            plot_access(rest[0], rest[1], "Word 0 read, written with A5C3, read again (bit 0 shown), tt 0.9 V, extracted array", 20, 105)
        elif cmd == "all":
            cmd_all(rest[0])
        else:
            print(__doc__)
            return 2
    except (PlotError, IndexError) as exc:
        print(f"plots.py: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

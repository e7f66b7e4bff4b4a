#!/usr/bin/env python3
"""Setup and hold of sram_seq's inputs on its gate netlist (benches/seq_sample.sp), by bisection.

Usage: seq_sample.py OUT [--conditions NAME,...] [--iterations N] [-j JOBS] [--record FILE]

Each run of the deck holds four accesses; slot k's request is taken at the CLK4 falling edge
E_k = (4.5 + 4 k) T (source at 50 %, T = 6.25 ns), after a reset whose clearing capture leaves
WEQ, AQ and DINQ at 0:
  slot 0  every data input (WE, A, DIN) rises (0 -> 1) at E_0 + its group's offset ("WE rise" ...)
  slot 1  every data input falls (1 -> 0) at E_1 + its group's offset           ("WE fall" ...)
  slot 2  data all 1 (set 3 ns before E_2); CS low before, high from E_2 + its offset to E_2 + 2.5 ns
                                                                              ("CS rise")
  slot 3  data all 0 (set 3 ns before E_3); CS high from 3 ns before E_3, falling at E_3 + its
          offset                                                              ("CS fall")
CS is high around E_0 and E_1 (from 3 ns before E_0 to 3 ns after E_1), so slots 0 and 1 are two
accesses back to back. A run with every data offset at -1.5 ns (the flow's setup) gives the CLK4
falling edge to WEQ, AQ, DINQ delays (slot 0 rising, slot 1 falling).
The bits of a pin group (WE; A; DIN) move together, as a bus does (a bit's own sampling
instant moves by tens of ps with the other bits' activity near the edge). A group takes the new
value when every bit's captured output (WEQ, AQ, DINQ) is within 10 % of the new value's rail just
before the CLK4 rising edge that starts WLA; CS does when the access starts (WLA high 2 ns after
that edge), and the captured data must agree with it (new data with an access, the old data
without). Each group and direction is bisected on its own: [lo, hi] starts at [-1.0, 1.5] ns and
halves every run (lo takes the new value, hi does not). Runs then check the bracket: every group at
its lo must take the new value, every group at its hi must keep the old one cleanly (every bit
within 10 % of its rail); a group that does not moves outwards by one bisection step and is run
again, at most three times. The offsets are measured at the pins (50 % of the input against 50 %
of CLK4's falling edge). Setup of a group = the largest -offset at lo over its bits and both
directions (an input that arrives that long before the edge is taken); hold = the largest offset
at hi (an input that moves that long after the edge is not). Any run that fails, any waveform that
cannot be read, an edge not found or a check that does not hold is an error (exit 1).
"""
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "seq_sample.sp")
TP = 6.25e-9
EDGE = 0.1e-9                     # every source edge, 0 to 100 %
CLEAN = 3e-9                      # clean data changes this long before the slot's edge
SLOTS = 4
T_STOP = 110e-9
CS_END = 2.5e-9                 # the rise probe's CS pulse ends this long after its edge
LO0, HI0 = -1.0e-9, 1.5e-9
SETUP_SDC = -1.5e-9             # the clean run's offsets: inputs valid 1.5 ns before the edge        # the bisection's starting bracket (offset of the source's 50 %)

# name: (process, vdd, temperature)
CONDITIONS = {
    "ss_cold": ("mos_ss", 0.9, -40),
    "sf_cold": ("mos_sf", 0.9, -40),
    "tt": ("mos_tt", 0.9, 27),
    "ff_hot": ("mos_ff", 0.9, 85),
    "fs_hot": ("mos_fs", 0.9, 85),
    "ff_hot_1p32": ("mos_ff", 1.32, 85),
}

DATA_PINS = ["we"] + [f"a{i}" for i in range(4)] + [f"din{i}" for i in range(16)]
OUT_OF = {"we": "weq", **{f"a{i}": f"aq{i}" for i in range(4)},
          **{f"din{i}": f"dq{i}" for i in range(16)}}
PROBES = [(p, d) for p in DATA_PINS for d in ("rise", "fall")] + [("cs", "rise"), ("cs", "fall")]
GROUPS = {"CS": ["cs"], "WE": ["we"], "A": [f"a{i}" for i in range(4)],
          "DIN": [f"din{i}" for i in range(16)]}
# the bisection's probes: each pin group moves as one (the bits of a bus switch together: a bit's
# own sampling instant moves by tens of ps with the activity of the others near the edge)
GPROBES = [(g, d) for g in ("WE", "A", "DIN") for d in ("rise", "fall")] + [("CS", "rise"), ("CS", "fall")]


def expand(goffs):
    """Pin offsets from group offsets."""
    return {(p, d): goffs[(g, d)] for (g, d) in GPROBES for p in GROUPS[g]}


def collapse(res):
    """Group results from pin results: (every bit took the new value, every bit kept the old one
    cleanly, the least and the largest pin offset)."""
    out = {}
    for (g, d) in GPROBES:
        rs = [res[(p, d)] for p in GROUPS[g]]
        out[(g, d)] = (all(r[0] for r in rs), all(r[1] for r in rs),
                       min(r[2] for r in rs), max(r[2] for r in rs))
    return out


class SampleError(Exception):
    pass


def edge_time(k):
    """Slot k's CLK4 falling edge at the source, 50 %."""
    return (4.5 + 4 * k) * TP + EDGE / 2


# ---- stimulus ----
def pwl(changes, v0, vdd):
    """PWL text from an initial level and [(time of the 50 % point, new level 0/1)], 100 ps edges."""
    pts = [(0.0, v0 * vdd)]
    level = v0
    for t, v in sorted(changes):
        if v == level:
            continue
        a, b = t - EDGE / 2, t + EDGE / 2
        if a <= pts[-1][0]:
            raise SampleError(f"PWL edges overlap at {t:.4g} s")
        pts += [(a, level * vdd), (b, v * vdd)]
        level = v
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


def stimulus(offsets, vdd):
    """The deck's stimulus file: offsets {(pin, dir): seconds from the slot's edge}."""
    lines = ["* seq_sample_stim.inc: written by tools/seq_sample.py for one run; do not edit",
             f"vsrst srst 0 pwl(0 0 2.95e-09 0 3.05e-09 {vdd:.4g})", "rrst srst rst_n 1k"]
    e = edge_time
    cs = [(e(0) - CLEAN, 1), (e(1) + CLEAN, 0), (e(2) + offsets[("cs", "rise")], 1),
          (e(2) + CS_END, 0), (e(3) - CLEAN, 1), (e(3) + offsets[("cs", "fall")], 0)]
    lines += [f"vscs scs 0 pwl({pwl(cs, 0, vdd)})", "rcs scs cs 1k"]
    for p in DATA_PINS:
        ch = [(e(0) + offsets[(p, "rise")], 1), (e(1) + offsets[(p, "fall")], 0),
              (e(2) - CLEAN, 1), (e(3) - CLEAN, 0)]
        lines += [f"vs{p} s{p} 0 pwl({pwl(ch, 0, vdd)})", f"r{p} s{p} {p} 1k"]
    return "\n".join(lines) + "\n"


# ---- waveforms ----
def read_wrdata(path):
    """{name: [values]} with 'time' from ngspice's wrdata (wr_singlescale, wr_vecnames)."""
    if not os.path.exists(path):
        raise SampleError(f"no waveform file {path}")
    with open(path) as f:
        head = f.readline().split()
        if not head or head[0] != "time":
            raise SampleError(f"{path}: no header line")
        names = ["time"] + [re.sub(r"^v\((.*)\)$", r"\1", h) for h in head[1:]]
        cols = [[] for _ in names]
        for n, line in enumerate(f, 2):
            w = line.split()
            if len(w) != len(names):
                raise SampleError(f"{path}:{n}: {len(w)} columns, {len(names)} expected")
            try:
                vals = [float(x) for x in w]
            except ValueError:
                raise SampleError(f"{path}:{n}: not a number")
            for c, v in zip(cols, vals):
                c.append(v)
    if len(cols[0]) < 100:
        raise SampleError(f"{path}: {len(cols[0])} points, the run did not complete")
    if cols[0][-1] < T_STOP * 0.999:
        raise SampleError(f"{path}: ends at {cols[0][-1]:.4g} s, before {T_STOP:.4g} s")
    return dict(zip(names, cols))


def crossing(t, v, level, lo, hi, rising=None):
    """The first time in [lo, hi] where v crosses level (rising True/False/None = either)."""
    for i in range(1, len(t)):
        if t[i] < lo:
            continue
        if t[i - 1] > hi:
            break
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0 <= b and rising is not False) or (a > 0 >= b and rising is not True):
            if b == a:
                return t[i]
            x = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
            if lo <= x <= hi:
                return x
    return None


def value_at(t, v, when):
    """Linear interpolation of v at time when."""
    if when < t[0] or when > t[-1]:
        raise SampleError(f"time {when:.4g} s outside the waveform")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def level(v, vdd):
    """1 or 0 within 10 % of a rail, None in between."""
    if v > 0.9 * vdd:
        return 1
    if v < 0.1 * vdd:
        return 0
    return None


def evaluate(w, offsets, vdd, with_delays=False):
    """One run's results: {probe: (new taken, cleanly old, measured pin offset)}, delays, errors."""
    t = w["time"]
    half = vdd / 2
    errors = []
    clk = []
    for k in range(SLOTS):
        x = crossing(t, w["clk4"], half, edge_time(k) - 0.5e-9, edge_time(k) + 0.5e-9, rising=False)
        if x is None:
            raise SampleError(f"slot {k}: no CLK4 falling edge")
        clk.append(x)
    check = [edge_time(k) + TP / 2 - 0.1e-9 for k in range(SLOTS)]   # just before WLA's edge

    def captured(k, pin):
        return level(value_at(t, w[OUT_OF[pin]], check[k]), vdd)

    def access(k):
        return level(value_at(t, w["wla"], edge_time(k) + TP / 2 + 2e-9), vdd)

    # slots 0 and 1: both accesses run
    for k in (0, 1):
        if access(k) != 1:
            errors.append(f"slot {k}: no access")
    res = {}
    for (p, d), off in offsets.items():
        k = {("cs", "rise"): 2, ("cs", "fall"): 3}.get((p, d), 0 if d == "rise" else 1)
        src = edge_time(k) + off
        x = crossing(t, w[p], half, src - 0.3e-9, src + 0.3e-9, rising=(d == "rise"))
        if x is None:
            raise SampleError(f"{p} {d}: no edge at the pin near {src:.4g} s")
        meas = x - clk[k]
        if p != "cs":
            v = captured(k, p)
            want = 1 if d == "rise" else 0
            res[(p, d)] = (v == want, v == 1 - want, meas)
    for (p, d), k, offered in ((("cs", "rise"), 2, 1), (("cs", "fall"), 3, 0)):
        src = edge_time(k) + offsets[(p, d)]
        x = crossing(t, w["cs"], half, src - 0.3e-9, src + 0.3e-9, rising=(d == "rise"))
        if x is None:
            raise SampleError(f"cs {d}: no edge at the pin near {src:.4g} s")
        meas = x - clk[k]
        acc = access(k)
        # with an access every output takes the data offered; without one each keeps what it held
        for q in DATA_PINS:
            before = captured(k - 1, q)
            now = captured(k, q)
            if acc == 1 and now != offered:
                errors.append(f"cs {d} at {meas * 1e9:+.3f} ns: an access without the new {OUT_OF[q]}")
            if acc == 0 and now != before:
                errors.append(f"cs {d} at {meas * 1e9:+.3f} ns: {OUT_OF[q]} moved without an access")
        if acc is None:
            errors.append(f"cs {d} at {meas * 1e9:+.3f} ns: WLA not at a rail")
        new = (acc == 1) if d == "rise" else (acc == 0)
        old_clean = (acc == 0) if d == "rise" else (acc == 1)
        res[(p, d)] = (new, old_clean, meas)
    delays = {}
    for k, edge in ((0, "rise"), (1, "fall")) if with_delays else ():
        for grp, pins in (("WEQ", ["we"]), ("AQ", GROUPS["A"]), ("DINQ", GROUPS["DIN"])):
            worst = None
            for p in pins:
                x = crossing(t, w[OUT_OF[p]], half, clk[k], clk[k] + TP / 2, rising=(edge == "rise"))
                if x is None:
                    raise SampleError(f"slot {k}: {OUT_OF[p]} does not cross 50 %")
                worst = x - clk[k] if worst is None else max(worst, x - clk[k])
            delays[(grp, edge)] = worst
    return res, delays, errors


# ---- runs ----
def run_deck(folder, cond, offsets, tmax):
    """One ngspice run in folder; returns (waveforms, CPU seconds)."""
    proc, vdd, temp = CONDITIONS[cond]
    os.makedirs(folder, exist_ok=True)
    text = open(DECK).read()
    for old, new in ((".lib cornerMOSlv.lib mos_tt", f".lib cornerMOSlv.lib {proc}"),
                     (".param vdd=0.9", f".param vdd={vdd}"), (".temp 27", f".temp {temp}"),
                     ("../netlist/", os.path.join(ROOT, "netlist") + "/"),
                     ("tran 0.05n 110n 0 0.05n", f"tran 0.05n 110n 0 {tmax}")):
        if old not in text:
            raise SampleError(f"{DECK}: '{old}' not found")
        text = text.replace(old, new)
    open(os.path.join(folder, "seq_sample.sp"), "w").write(text)
    open(os.path.join(folder, "seq_sample_stim.inc"), "w").write(stimulus(offsets, vdd))
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    for f in ("seq_sample.txt",):
        if os.path.exists(os.path.join(folder, f)):
            os.remove(os.path.join(folder, f))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root)
    with open(os.path.join(folder, "seq_sample.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", "seq_sample.sp"], cwd=folder, env=env, stdout=log,
                           stderr=subprocess.STDOUT, timeout=3600)
    logtext = open(os.path.join(folder, "seq_sample.log")).read()
    if r.returncode != 0:
        raise SampleError(f"ngspice failed in {folder} (exit {r.returncode})")
    m = re.search(r"Total analysis time \(seconds\) = ([\d.]+)", logtext)
    if not m:
        raise SampleError(f"{folder}: no analysis time in the log")
    return read_wrdata(os.path.join(folder, "seq_sample.txt")), float(m.group(1))


def bisect_condition(out, cond, iterations, tmax="0.1n"):
    """Bisection of every group probe at one condition; returns its summary."""
    vdd = CONDITIONS[cond][1]
    lo = {p: LO0 for p in GPROBES}
    hi = {p: HI0 for p in GPROBES}
    # the clean run: inputs valid from the flow's setup, CS dropped 2 ns after the last edge
    clean = {p: SETUP_SDC for p in GPROBES}
    clean[("CS", "fall")] = 2.0e-9
    w, cpu = run_deck(os.path.join(out, cond, "clean"), cond, expand(clean), tmax)
    runs = 1
    res, delays, errors = evaluate(w, expand(clean), vdd, with_delays=True)
    res = collapse(res)
    for p in GPROBES:
        if not (res[p][1] if p == ("CS", "fall") else res[p][0]):
            errors.append(f"{p[0]} {p[1]}: the clean run did not take its input")
    if errors:
        raise SampleError(f"{cond} clean run: " + "; ".join(errors[:5]))
    for it in range(iterations):
        offs = {p: (lo[p] + hi[p]) / 2 for p in GPROBES}
        w, s = run_deck(os.path.join(out, cond, f"it{it}"), cond, expand(offs), tmax)
        cpu += s
        runs += 1
        res, _, errors = evaluate(w, expand(offs), vdd)
        if errors:
            raise SampleError(f"{cond} run {it}: " + "; ".join(errors[:5]))
        res = collapse(res)
        for p in GPROBES:
            if res[p][0]:
                lo[p] = offs[p]
            else:
                hi[p] = offs[p]
    # the checks: every group at lo takes the new value, and at hi keeps the old one cleanly; a
    # group that does not (a bit still between the rails at the check, or moved by the others'
    # activity) moves one more step outwards, up to GUARDS
    step = hi[GPROBES[0]] - lo[GPROBES[0]]
    res_lo = check(out, cond, "check_lo", lo, -step, 0, tmax)
    res_hi = check(out, cond, "check_hi", hi, step, 1, tmax)
    cpu += res_lo.pop("cpu") + res_hi.pop("cpu")
    runs += res_lo.pop("runs") + res_hi.pop("runs")
    return summarize(res_lo, res_hi, delays, cpu, runs, step)


GUARDS = 3


def check(out, cond, name, offsets, step, which, tmax):
    """Runs with every group at its offset until each gives the expected outcome (which = 0: the
    new value taken, 1: the old one kept cleanly), moving a group that does not by step (outwards)
    up to GUARDS times; returns {group probe: result} plus "cpu" and "runs"."""
    vdd = CONDITIONS[cond][1]
    offs = dict(offsets)
    final = {}
    cpu, runs = 0.0, 0
    for g in range(GUARDS + 1):
        w, s = run_deck(os.path.join(out, cond, f"{name}{g}"), cond, expand(offs), tmax)
        cpu += s
        runs += 1
        res, _, errors = evaluate(w, expand(offs), vdd)
        if errors:
            raise SampleError(f"{cond} {name}{g}: " + "; ".join(errors[:5]))
        res = collapse(res)
        for p in offs:
            if p in final:
                continue
            if res[p][which]:
                final[p] = res[p]
            else:
                offs[p] += step
        if len(final) == len(offs):
            break
    missing = [p for p in offs if p not in final]
    if missing:
        raise SampleError(f"{cond} {name}: " + "; ".join(
            f"{p[0]} {p[1]} not {'kept' if which else 'taken'} at {offs[p] * 1e9:+.3f} ns" for p in missing[:6]))
    final["cpu"], final["runs"] = cpu, runs
    return final


def summarize(res_lo, res_hi, delays, cpu, runs, step):
    """Setup and hold of each pin group from its group results at lo and hi: setup = -(the least
    pin offset at lo), hold = the largest pin offset at hi, the worse of the two directions."""
    groups = {}
    for g in GROUPS:
        setup = hold = None
        worst_s = worst_h = None
        for d in ("rise", "fall"):
            if (g, d) not in res_lo or (g, d) not in res_hi:
                raise SampleError(f"no result for {g} {d}")
            su = -res_lo[(g, d)][2]
            h = res_hi[(g, d)][3]
            if setup is None or su > setup:
                setup, worst_s = su, d
            if hold is None or h > hold:
                hold, worst_h = h, d
        groups[g] = (setup, worst_s, hold, worst_h)
    return {"groups": groups, "delays": delays, "cpu": cpu, "runs": runs, "step": step}


def report(results, command):
    """The record's text."""
    lines = ["# sram_seq: setup and hold of CS, WE, A and DIN against the CLK4 falling edge that takes",
             "# a request, on the routed gate netlist (netlist/sram_seq.sp) alone with the kit's cells",
             "# (benches/seq_sample.sp, tools/seq_sample.py). Written by the runner from its runs.",
             f"# command: {command}",
             "# Setup: an input that reaches its pin (50 %) this long before CLK4's falling edge at its pin",
             "# (50 %) is taken (negative: up to that long after the edge). Hold: an input that moves",
             "# this long after the edge is not taken. Each the worst over the pin's bits and both",
             "# directions (which probe in brackets); the bracket between them is the bisection's step.",
             "# CLK4 falling edge to the captured outputs at 50 %, worst bit, loads of flow/sram_seq.sdc.",
             ""]
    order = [c for c in CONDITIONS if c in results]
    hdr = f"{'condition':<13} {'pin':<4} {'setup ns':>9} {'':<12} {'hold ns':>8} {'':<12}"
    lines.append(hdr)
    for c in order:
        r = results[c]
        for g in GROUPS:
            s, ws, h, wh = r["groups"][g]
            lines.append(f"{c:<13} {g:<4} {s * 1e9:>9.3f} {'(' + ws + ')':<12} {h * 1e9:>8.3f} {'(' + wh + ')':<12}")
    lines.append("")
    lines.append(f"{'condition':<13} " + " ".join(f"{g + ' ' + e:>10}" for g in ("WEQ", "AQ", "DINQ")
                                                  for e in ("rise", "fall")) + "   (ns)")
    for c in order:
        d = results[c]["delays"]
        lines.append(f"{c:<13} " + " ".join(f"{d[(g, e)] * 1e9:>10.3f}" for g in ("WEQ", "AQ", "DINQ")
                                             for e in ("rise", "fall")))
    lines.append("")
    worst = {}
    for c in order:
        if CONDITIONS[c][1] != 0.9:
            continue
        for g in GROUPS:
            s, _, h, _ = results[c]["groups"][g]
            ws, wh = worst.get(g, (None, None))
            worst[g] = ((s, c) if ws is None or s > ws[0] else ws, (h, c) if wh is None or h > wh[0] else wh)
    for g, ((s, cs), (h, ch)) in worst.items():
        lines.append(f"worst at 0.9 V: {g} setup {s * 1e9:.3f} ns ({cs}), hold {h * 1e9:.3f} ns ({ch})")
    lines.append("")
    for c in order:
        r = results[c]
        lines.append(f"{c}: {r['runs']} runs, {r['cpu']:.1f} s of analysis (ngspice), bisection step "
                     f"{r['step'] * 1e12:.1f} ps")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("--conditions", default=",".join(CONDITIONS))
    ap.add_argument("--iterations", type=int, default=7)
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--tmax", default="0.1n", help="the deck's maximum time step")
    ap.add_argument("--record", help="write the record here as well")
    a = ap.parse_args(argv)
    conds = a.conditions.split(",")
    for c in conds:
        if c not in CONDITIONS:
            ap.error(f"unknown condition {c}")
    if not 1 <= a.jobs <= 2:
        ap.error("at most 2 ngspice runs at a time")
    results, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = {ex.submit(bisect_condition, a.out, c, a.iterations, a.tmax): c for c in conds}
        for f in concurrent.futures.as_completed(futs):
            c = futs[f]
            try:
                results[c] = f.result()
            except (SampleError, subprocess.TimeoutExpired) as e:
                failed.append(f"{c}: {e}")
    command = "python3 tools/seq_sample.py " + " ".join(argv if argv is not None else sys.argv[1:])
    text = report(results, command) if results else ""
    for f in failed:
        text += f"FAILED {f}\n"
    sys.stdout.write(text)
    if a.record:
        open(a.record, "w").write(text)
    return 1 if failed or not results else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Setup and hold of sram_seq's inputs on its gate netlist (benches/seq_sample.sp), by bisection.

Usage: seq_sample.py OUT [--conditions NAME,...] [--iterations N] [-j JOBS] [--record FILE]

Each run of the deck holds six requests; slot k's is taken at the CLK4 falling edge
E_k = (4.5 + 4 k) T (source at 50 %, T = 6.25 ns), after a reset whose clearing capture leaves
WEQ, AQ and DINQ at 0. WE, A and DIN move together, as the user's flip-flops launch them (a bit's
own sampling instant moves by tens of ps with the other inputs' edges near it):
  slot 0  every data input rises (0 -> 1) at E_0 + the offset of probe "setup rise"
  slot 1  every data input falls (1 -> 0) at E_1 + the offset of "setup fall"
  slot 2  every data input rises at E_2 + the offset of "hold rise"
  slot 3  every data input falls at E_3 + the offset of "hold fall"
  slot 4  data all 1 (set 3 ns before E_4); CS low before, high from E_4 + the offset of "cs rise"
          to E_4 + 2.5 ns (before the next falling edge, at which a parked ring would take it)
  slot 5  data all 0 (set 3 ns before E_5); CS high from 3 ns before E_5, falling at E_5 + the
          offset of "cs fall"
CS is high from 3 ns before E_0 to 3 ns after E_3: slots 0 to 3 are accesses back to back.
The data take the new value when every bit's captured output (WEQ, AQ, DINQ) is within 10 % of the
new value's rail just before the CLK4 rising edge that starts WLA, and keep the old one when every
bit is within 10 % of the old rail; the bits' sampling instants differ by tens of ps (clock skew),
so the setup probes look for the latest offset at which every bit takes the new value and the hold
probes for the earliest at which every bit keeps the old one. CS takes the new value when the
access starts (WLA high 2 ns after that edge) in slot 4 or does not in slot 5, and the captured
data must agree with it (the data offered with an access, the old data without).
Each probe is bisected on its own: [lo, hi] starts at [-1.0, 1.5] ns and halves every run (the new
value taken at lo; not at hi, or for a hold probe the old value kept at hi and not at lo). Check
runs then put every probe where the record claims it (a setup or CS probe at lo, taking the new
value; a hold probe at hi, keeping the old one; a CS probe at hi, keeping the old one); a probe
that fails moves outwards by one bisection step and runs again, at most three times (--guards). The offsets
are measured at the pins (50 % of the input against 50 % of CLK4's falling edge). Setup = the
largest -offset at the claimed bound over the bits and both directions (an input that arrives that
long before the edge is taken); hold = the largest offset at the claimed bound (an input that moves
that long after the edge is not). A clean run (data valid from 1.5 ns before the edge, the flow's
setup) gives the CLK4 falling edge to WEQ, AQ, DINQ delays (slots 0 and 1). Any run that fails, any
waveform that cannot be read, an edge not found or a check that does not hold is an error (exit 1).
"""
import argparse
import concurrent.futures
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
SLOTS = 6
T_STOP = 160e-9
CS_END = 2.5e-9                   # the CS rise probe's pulse ends this long after its edge
LO0, HI0 = -1.0e-9, 1.5e-9        # the bisection's starting bracket (offset of the source's 50 %)
SETUP_SDC = -1.5e-9               # the clean run: inputs valid 1.5 ns before the edge
TRAN = "tran 0.05n 160n 0 0.05n uic"
GUARDS = 3                        # steps outwards that a check may take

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
DELAY_GROUPS = {"WEQ": ["we"], "AQ": [f"a{i}" for i in range(4)], "DINQ": [f"din{i}" for i in range(16)]}
# probe: its slot
PROBES = {"setup rise": 0, "setup fall": 1, "hold rise": 2, "hold fall": 3, "cs rise": 4, "cs fall": 5}
CLEAN_OFFSETS = {"setup rise": SETUP_SDC, "setup fall": SETUP_SDC, "hold rise": SETUP_SDC,
                 "hold fall": SETUP_SDC, "cs rise": SETUP_SDC, "cs fall": 2.0e-9}


class SampleError(Exception):
    pass


def edge_time(k):
    """Slot k's CLK4 falling edge at the source, 50 %."""
    return (4.5 + 4 * k) * TP + EDGE / 2


def rising(probe):
    return probe.endswith("rise")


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
    """The deck's stimulus file: offsets {probe: seconds from its slot's edge}."""
    lines = ["* seq_sample_stim.inc: written by tools/seq_sample.py for one run; do not edit",
             f"vsrst srst 0 pwl(0 0 2.95e-09 0 3.05e-09 {vdd:.4g})", "rrst srst rst_n 1k"]
    e = edge_time
    cs = [(e(0) - CLEAN, 1), (e(3) + CLEAN, 0), (e(4) + offsets["cs rise"], 1),
          (e(4) + CS_END, 0), (e(5) - CLEAN, 1), (e(5) + offsets["cs fall"], 0)]
    lines += [f"vscs scs 0 pwl({pwl(cs, 0, vdd)})", "rcs scs cs 1k"]
    ch = [(e(0) + offsets["setup rise"], 1), (e(1) + offsets["setup fall"], 0),
          (e(2) + offsets["hold rise"], 1), (e(3) + offsets["hold fall"], 0),
          (e(4) - CLEAN, 1), (e(5) - CLEAN, 0)]
    body = pwl(ch, 0, vdd)
    for p in DATA_PINS:
        lines += [f"vs{p} s{p} 0 pwl({body})", f"r{p} s{p} {p} 1k"]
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
    """One run: ({probe: (new taken, old kept, least pin offset, largest pin offset)}, delays,
    errors). For a data probe, new and old are over every bit."""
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

    def pin_offset(pin, k, probe):
        src = edge_time(k) + offsets[probe]
        x = crossing(t, w[pin], half, src - 0.3e-9, src + 0.3e-9, rising=rising(probe))
        if x is None:
            raise SampleError(f"{probe}: no edge at {pin} near {src:.4g} s")
        return x - clk[k]

    for k in range(4):
        if access(k) != 1:
            errors.append(f"slot {k}: no access")
    res = {}
    for probe in ("setup rise", "setup fall", "hold rise", "hold fall"):
        k = PROBES[probe]
        want = 1 if rising(probe) else 0
        got = [captured(k, p) for p in DATA_PINS]
        meas = [pin_offset(p, k, probe) for p in DATA_PINS]
        res[probe] = (all(v == want for v in got), all(v == 1 - want for v in got), min(meas), max(meas))
    for probe, offered in (("cs rise", 1), ("cs fall", 0)):
        k = PROBES[probe]
        meas = pin_offset("cs", k, probe)
        acc = access(k)
        # with an access every output takes the data offered; without one each keeps what it held
        for q in DATA_PINS:
            before, now = captured(k - 1, q), captured(k, q)
            if acc == 1 and now != offered:
                errors.append(f"{probe} at {meas * 1e9:+.3f} ns: an access without the new {OUT_OF[q]}")
            if acc == 0 and now != before:
                errors.append(f"{probe} at {meas * 1e9:+.3f} ns: {OUT_OF[q]} moved without an access")
        if acc is None:
            errors.append(f"{probe} at {meas * 1e9:+.3f} ns: WLA not at a rail")
        new = (acc == 1) if probe == "cs rise" else (acc == 0)
        old = (acc == 0) if probe == "cs rise" else (acc == 1)
        res[probe] = (new, old, meas, meas)
    delays = {}
    for k, edge in ((0, "rise"), (1, "fall")) if with_delays else ():
        for grp, pins in DELAY_GROUPS.items():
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
                     (TRAN, TRAN.replace("0 0.05n uic", f"0 {tmax} uic"))):
        if old not in text:
            raise SampleError(f"{DECK}: '{old}' not found")
        text = text.replace(old, new)
    open(os.path.join(folder, "seq_sample.sp"), "w").write(text)
    open(os.path.join(folder, "seq_sample_stim.inc"), "w").write(stimulus(offsets, vdd))
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    if os.path.exists(os.path.join(folder, "seq_sample.txt")):
        os.remove(os.path.join(folder, "seq_sample.txt"))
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


def bisect_step(probe, result, d, lo, hi):
    """The bracket after a run at offset d: the new value taken moves lo up (a setup or CS probe),
    the old one kept moves hi down (a hold probe)."""
    if probe.startswith("hold"):
        return (lo, d) if result[1] else (d, hi)
    return (d, hi) if result[0] else (lo, d)


def bisect_condition(out, cond, iterations, tmax="0.1n", guards=GUARDS):
    """Bisection of every probe at one condition, then the checks; returns its summary."""
    vdd = CONDITIONS[cond][1]
    w, cpu = run_deck(os.path.join(out, cond, "clean"), cond, CLEAN_OFFSETS, tmax)
    runs = 1
    res, delays, errors = evaluate(w, CLEAN_OFFSETS, vdd, with_delays=True)
    for p in PROBES:
        if not (res[p][1] if p == "cs fall" else res[p][0]):
            errors.append(f"{p}: the clean run did not take its input")
    if errors:
        raise SampleError(f"{cond} clean run: " + "; ".join(errors[:5]))
    lo = {p: LO0 for p in PROBES}
    hi = {p: HI0 for p in PROBES}
    for it in range(iterations):
        offs = {p: (lo[p] + hi[p]) / 2 for p in PROBES}
        w, s = run_deck(os.path.join(out, cond, f"it{it}"), cond, offs, tmax)
        cpu += s
        runs += 1
        res, _, errors = evaluate(w, offs, vdd)
        if errors:
            raise SampleError(f"{cond} run {it}: " + "; ".join(errors[:5]))
        for p in PROBES:
            lo[p], hi[p] = bisect_step(p, res[p], offs[p], lo[p], hi[p])
    step = hi["setup rise"] - lo["setup rise"]
    # the checks: (offset, which outcome: 0 new taken / 1 old kept, the way outwards)
    claim = {p: (hi[p], 1, +step) if p.startswith("hold") else (lo[p], 0, -step) for p in PROBES}
    final, c1, r1 = check(out, cond, "check_a", claim, tmax, guards=guards)
    cs_hi = {p: (hi[p], 1, +step) for p in ("cs rise", "cs fall")}
    final_hi, c2, r2 = check(out, cond, "check_b", cs_hi, tmax,
                             others={p: final[p][4] for p in PROBES if p not in cs_hi}, guards=guards)
    return summarize(final, final_hi, delays, cpu + c1 + c2, runs + r1 + r2, step)


def check(out, cond, name, targets, tmax, others=None, guards=None):
    """Runs with every probe of targets {probe: (offset, which, step)} at its offset (the others at
    theirs) until each gives its outcome (which = 0: new taken, 1: old kept), moving a probe that
    does not by its step up to GUARDS times. Returns ({probe: result + (offset,)}, cpu, runs)."""
    vdd = CONDITIONS[cond][1]
    offs = dict(others or {})
    offs.update({p: v[0] for p, v in targets.items()})
    final = {}
    cpu, runs = 0.0, 0
    for g in range((GUARDS if guards is None else guards) + 1):
        w, s = run_deck(os.path.join(out, cond, f"{name}{g}"), cond, offs, tmax)
        cpu += s
        runs += 1
        res, _, errors = evaluate(w, offs, vdd)
        if errors:
            raise SampleError(f"{cond} {name}{g}: " + "; ".join(errors[:5]))
        for p, (_, which, step) in targets.items():
            if p in final:
                continue
            if res[p][which]:
                final[p] = res[p] + (offs[p],)
            else:
                offs[p] += step
        if len(final) == len(targets):
            return final, cpu, runs
    missing = [p for p in targets if p not in final]
    raise SampleError(f"{cond} {name}: " + "; ".join(
        f"{p} not {'kept' if targets[p][1] else 'taken'} at {offs[p] * 1e9:+.3f} ns" for p in missing))


def summarize(claim, cs_hi, delays, cpu, runs, step):
    """Setup and hold from the checked bounds: data setup = the largest -(least pin offset) of the
    setup probes, data hold = the largest (largest pin offset) of the hold probes; CS setup from its
    probes at lo, its hold from them at hi. Each the worse direction, named."""
    def worst(items):
        v, d = max(items)
        return v, d

    groups = {
        "WE, A, DIN": worst([(-claim["setup rise"][2], "rise"), (-claim["setup fall"][2], "fall")])
        + worst([(claim["hold rise"][3], "rise"), (claim["hold fall"][3], "fall")]),
        "CS": worst([(-claim["cs rise"][2], "rise"), (-claim["cs fall"][2], "fall")])
        + worst([(cs_hi["cs rise"][3], "rise"), (cs_hi["cs fall"][3], "fall")]),
    }
    return {"groups": groups, "delays": delays, "cpu": cpu, "runs": runs, "step": step}


def report(results, command):
    """The record's text."""
    lines = ["# sram_seq: setup and hold of CS, WE, A and DIN against the CLK4 falling edge that takes",
             "# a request, on the routed gate netlist (netlist/sram_seq.sp) alone with the kit's cells",
             "# (benches/seq_sample.sp, tools/seq_sample.py). Written by the runner from its runs.",
             f"# command: {command}",
             "# Setup: an input that reaches its pin (50 %) this long before CLK4's falling edge at its pin",
             "# (50 %) is taken (negative: up to that long after the edge). Hold: an input that moves",
             "# this long after the edge is not taken. Each the worst over the bits and both directions",
             "# (which in brackets). WE, A and DIN move together (a bus launched by one clock).",
             "# CLK4 falling edge to the captured outputs at 50 %, worst bit, loads of flow/sram_seq.sdc.",
             ""]
    order = [c for c in CONDITIONS if c in results]
    hdr = f"{'condition':<13} {'pins':<11} {'setup ns':>9} {'':<7} {'hold ns':>8}"
    lines.append(hdr)
    for c in order:
        r = results[c]
        for g in ("WE, A, DIN", "CS"):
            s, ws, h, wh = r["groups"][g]
            lines.append(f"{c:<13} {g:<11} {s * 1e9:>9.3f} {'(' + ws + ')':<7} {h * 1e9:>8.3f} ({wh})")
    lines.append("")
    lines.append(f"{'condition':<13} " + " ".join(f"{g + ' ' + e:>10}" for g in DELAY_GROUPS
                                                  for e in ("rise", "fall")) + "   (ns)")
    for c in order:
        d = results[c]["delays"]
        lines.append(f"{c:<13} " + " ".join(f"{d[(g, e)] * 1e9:>10.3f}" for g in DELAY_GROUPS
                                             for e in ("rise", "fall")))
    lines.append("")
    worst = {}
    for c in order:
        if CONDITIONS[c][1] != 0.9:
            continue
        for g in ("WE, A, DIN", "CS"):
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
    ap.add_argument("--guards", type=int, default=GUARDS, help="steps outwards a check may take")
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
        futs = {ex.submit(bisect_condition, a.out, c, a.iterations, a.tmax, a.guards): c for c in conds}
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

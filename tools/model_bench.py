#!/usr/bin/env python3
"""The model bench: block simulations -> the model's parameters -> the model against the extracted core.

Runs as the command of signoff's bench `model`, once for each corner, from the project's root, with
SIGNOFF_HEADER (the corner's models, temperature and .param vdd), SIGNOFF_NETLIST (the listed
blocks; sram_array extracted, capacitance only), SIGNOFF_DIR (the run folder) and SIGNOFF_VDD set.
Steps, each ngspice run on one thread, decks in benches/model/:
  1. block simulations:
       bitcell.sp   one sram_bitcell: read current against the wordline level (fit: V_T, ALPHA)
                    and against bitline and cell-ground level (fit: I_RD, K_CG, V_K), leakage of an unselected cell into a sub-ground bitline, the
                    load that a cell puts on its wordline and on its cell ground
       bitlines.sp  the extracted sram_array with its 16 columns (sram_col, extracted); ideal
                    sinks pull down the 16 lines that a read of row 9 discharges:
                    C_BL, the couplings K_IN, K_NB, K_BW, K_WL, the precharge's step V_PK
       periph.sp    sram_core (columns and row drivers extracted) with the array as its loads (the
                    extracted capacitance of each wordline and cell-ground line and 16 cells' load),
                    one read of row 9 with an ideal charge injected into CVSS9: the timing (the
                    wordline's rise T_WL10, T_WL, T_WL90, T_WL97; T_PA, T_FALL, T_WLOFF, T_SAEN),
                    B's step V_BR, R_SW; with B's waveform (periph_b.txt), C_B, C_X and B's
                    leakage law (assist_fit: B's drift at two depths, each figure with the
                    leakage's integral over its interval taken out)
  2. the model (model/sram_core_model.sv, benches/model/model_tb.sv) in Icarus with those
     parameters (defparam lines in model_params.svh), one read of row 9 over the same background;
  3. the extracted core (benches/model/core_read.sp), the same read.
The background is rowread's complement preset (benches/stim/ic_rowread.inc, core xcmp): row 9
holds A5C3, the other rows its complement. The figure compares V(BL) - V(BLB) of each column at the
latches' enable (the 50 % crossing of the core's buffered SAE, xcore.saen; in the model T_SAEN
after the SAE edge):
  bl_diff_error_pct = mean over the 16 columns of |model - transistors|
                      / mean over the 16 columns of |transistors| x 100
so a column whose two differentials have opposite signs counts its whole difference. Two more
figures look at the read while the bitlines move and at the assist:
  bl_diff_mid_error_pct  the same error at t_mid, the time at which the transistors' mean |V(BL) -
                      V(BLB)| over the 16 columns last rises through MID_FRAC (40 %) of its value at
                      the latches' enable (both waveforms, the transistors' from core_wave.txt and
                      the model's from +MODEL_WAVE, taken at t_mid by linear interpolation)
  cvss_error_mv       |model - transistors| of the read row's cell ground at the latches' enable
Info lines
give each parameter with the simulation it comes from, both differentials by column and their
means, the cell-ground levels and the CPU time of each step. Exits non-zero, printing no figure,
when a simulation fails or its output is missing or garbled.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "sram_core_model.sv"
NCOL = 16
READ_ROW = 9
READ_WORD = 0xA5C3
MID_FRAC = 0.4


class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set (the bench runs under signoff)")
    return v


def run_ngspice(name, body, rundir, header, netlist, subs=None):
    """Writes rundir/NAME.sp (header, blocks, deck with its %KEY% fields filled) and runs it;
    returns the log text."""
    text = body.replace("$ROOT", str(ROOT))
    for k, v in (subs or {}).items():
        text = text.replace(f"%{k}%", v)
    left = re.findall(r"%[A-Z]+%", text)
    if left:
        raise BenchError(f"deck {name}: unfilled fields {sorted(set(left))}")
    deck = rundir / f"{name}.sp"
    deck.write_text(f"* {name}: composed by tools/model_bench.py\n.include {header}\n.include {netlist}\n"
                    + text)
    log = rundir / f"{name}.log"
    t0 = os.times()
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, stdout=f, stderr=subprocess.STDOUT)
    t1 = os.times()
    cpu = (t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)
    out = log.read_text(errors="replace")
    if r.returncode != 0:
        raise BenchError(f"ngspice {name} exited {r.returncode} (see {log})")
    for line in out.splitlines():
        low = line.lower()
        if ("error" in low or "failed" in low or "timestep too small" in low) and "warning" not in low:
            raise BenchError(f"ngspice {name}: {line.strip()} (see {log})")
    return out, cpu


def tagged(out, tag):
    """Lines 'TAG: key v1 v2 ...' -> {key: [floats]}; keys of the form NAME INDEX ... (the
    per-column and per-line figures) are kept as {key: {index: [floats]}}."""
    res = {}
    for line in out.splitlines():
        if not line.startswith(tag + ": "):
            continue
        parts = line[len(tag) + 2:].split()
        if not parts:
            raise BenchError(f"garbled line: {line!r}")
        key, rest = parts[0], parts[1:]
        try:
            vals = [float(p) for p in rest]
        except ValueError:
            raise BenchError(f"garbled line: {line!r}")
        if any(not math.isfinite(v) for v in vals):
            raise BenchError(f"not a number in: {line!r}")
        if key in ("bl_blb_v", "bl_diff_mv"):
            if not vals or vals[0] != int(vals[0]):
                raise BenchError(f"garbled line: {line!r}")
            res.setdefault(key, {})[int(vals[0])] = vals[1:]
        else:
            res[key] = vals
    return res


def need(d, key, n=1):
    if key not in d or len(d[key]) < n:
        raise BenchError(f"missing figure {key}")
    return d[key] if n > 1 else d[key][0]


# ---- the background: rowread's complement preset (core xcmp), the single source of both runs ----

def background():
    """Returns (the 256 .ic lines of core xcmp, with 'xcmp.xarr.' as the array's prefix, and the
    16 words, bit c of word r = the Q of cell r, c)."""
    src = (ROOT / "benches" / "stim" / "ic_rowread.inc").read_text().splitlines()
    lines = [ln for ln in src if ln.startswith(".ic") and "xcmp.xarr." in ln]
    if len(lines) != 256:
        raise BenchError(f"ic_rowread.inc: {len(lines)} preset lines for xcmp, 256 expected")
    words = [0] * 16
    seen = set()
    for ln in lines:
        m = re.search(r"v\(xcmp\.xarr\.xr(\d+)c(\d+)_q\)=\{([01])\*vdd\}", ln)
        if not m:
            raise BenchError(f"ic_rowread.inc: garbled line {ln!r}")
        r, c, q = int(m.group(1)), int(m.group(2)), int(m.group(3))
        words[r] |= q << c
        seen.add((r, c))
    if len(seen) != 256:
        raise BenchError("ic_rowread.inc: not every cell is preset")
    if words[READ_ROW] != READ_WORD:
        raise BenchError(f"ic_rowread.inc: row 9 holds {words[READ_ROW]:04X}, A5C3 expected")
    return lines, words


def write_ic(lines, prefix, path, extra=""):
    path.write_text("* the array's preset, from benches/stim/ic_rowread.inc (core xcmp)\n"
                    + "\n".join(ln.replace("xcmp.xarr.", prefix) for ln in lines) + "\n" + extra)


# ---- capacitances read from the netlists ----

def extracted_wires(netlist):
    """Sum of the extracted capacitances that touch each net of sram_array (the other end taken
    as fixed), and the coupling between pairs of bitlines."""
    tot, pair = {}, {}
    inside = False
    with open(netlist) as f:
        for ln in f:
            if ln.startswith(".subckt sram_array"):
                inside = True
                continue
            if inside and ln.startswith(".ends"):
                break
            if inside and ln[:1] in "Cc":
                p = ln.split()
                a, b, v = p[1], p[2], spice_num(p[3])
                tot[a] = tot.get(a, 0.0) + v
                tot[b] = tot.get(b, 0.0) + v
    if not inside or not tot:
        raise BenchError("SIGNOFF_NETLIST holds no extracted sram_array capacitance")
    return tot


def spice_num(s):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    if not m:
        raise BenchError(f"not a number: {s!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    unit = m.group(2).lower()
    unit = "meg" if unit.startswith("meg") else unit[:1]
    if unit not in scale:
        raise BenchError(f"unknown unit in {s!r}")
    return float(m.group(1)) * scale[unit]


def core_text():
    return (ROOT / "netlist" / "sram_core.sp").read_text()


def periph_subckt(c_wl, c_cg, i_inj, text=None):
    """sram_core with the array taken out (its lines become loads, the bitlines are held); the
    columns stay sram_col (drawn, extracted) and the row drivers sram_rowdrv."""
    lines = (text if text is not None else core_text()).splitlines()
    out, inside, found, ncol = [], False, False, 0
    for ln in lines:
        if ln.startswith(".subckt sram_core "):
            inside = True
            out.append(ln.replace(".subckt sram_core ", ".subckt sram_periph ", 1))
            continue
        if not inside:
            continue
        if ln.startswith("xarr "):
            found = True
            out.append("* the array's loads")
            for r in range(16):
                out.append(f"Cl_WL{r} WL{r} VSS {c_wl[r]:.4e}")
                out.append(f"Cl_CVSS{r} CVSS{r} VSS {c_cg[r]:.4e}")
            for c in range(NCOL):
                out.append(f"Vh_BL{c} BL{c} VSS {{vdd}}")
                out.append(f"Vh_BLB{c} BLB{c} VSS {{vdd}}")
            out.append(f"Iinj VSS CVSS9 pwl(0 0 22.3n 0 22.31n {i_inj:.4e} 23.3n {i_inj:.4e} 23.31n 0)")
            continue
        if re.match(r"xcol\d+\s+.*\s+sram_col\s*$", ln):
            ncol += 1
        out.append(ln)
        if ln.startswith(".ends"):
            break
    if not found or ncol != NCOL or not out[-1].startswith(".ends"):
        raise BenchError("sram_core.sp: no array instance xarr, not 16 columns sram_col or no .ends")
    return "\n".join(out) + "\n"


# ---- parameter derivation ----

def fit_read(rd0, rd1, lcg):
    """Fits i = I_RD (1 + K_CG x) (1 - exp(-vds / V_K)) to the two sweeps (x = 0 and lcg)."""
    import numpy as np
    best = None
    for vk in np.linspace(0.02, 0.6, 581):
        rows, rhs = [], []
        for data, x in ((rd0, 0.0), (rd1, lcg)):
            vds = data[:, 0] + x
            f = 1.0 - np.exp(-vds / vk)
            rows.append(np.stack([f, f * x], axis=1))
            rhs.append(data[:, 1])
        a = np.concatenate(rows)
        b = np.concatenate(rhs)
        coef, *_ = np.linalg.lstsq(a, b, rcond=None)
        err = float(np.sum((a @ coef - b) ** 2))
        if best is None or err < best[0]:
            best = (err, vk, coef)
    err, vk, (i0, i1) = best
    rms = math.sqrt(err / (len(rd0) + len(rd1)))
    return i0, i1 / i0, float(vk), rms


def fit_wordline(data, vdd):
    """Fits i = I_VDD ((v - V_T) / (VDD - V_T))^ALPHA (0 below V_T) to the read current against the
    wordline level (columns v, i; I_VDD the current at v = VDD). Returns V_T, ALPHA, the rms error
    relative to I_VDD over the points above 2 % of it."""
    import numpy as np
    v, i = data[:, 0], data[:, 1]
    top = int(np.argmax(v))
    if abs(v[top] - vdd) > 1e-3 or not i[top] > 0:
        raise BenchError("wordline sweep: no point at VDD with a read current")
    y = i / i[top]
    use = y > 0.02
    if use.sum() < 10:
        raise BenchError("wordline sweep: fewer than 10 points above 2 % of the current at VDD")
    best = None
    for vt in np.arange(0.0, 0.9 * vdd, 0.002):
        m = use & (v > vt + 1e-3)
        if m.sum() < 10:
            continue
        x = np.log((v[m] - vt) / (vdd - vt))
        alpha = float(np.sum(x * np.log(y[m])) / np.sum(x * x))
        f = np.where(v > vt, np.clip((v - vt) / (vdd - vt), 0.0, None) ** alpha, 0.0)
        err = float(np.sqrt(np.mean((f[use] - y[use]) ** 2)))
        if best is None or err < best[0]:
            best = (err, float(vt), alpha)
    if best is None:
        raise BenchError("wordline sweep: no fit")
    return best[1], best[2], best[0]


def load_wave(path, ncol=NCOL):
    """A waveform file: rows of time and NCOL values (wrdata with a single scale). Returns the
    times and an array of NCOL columns; fails on a missing, short or garbled file or times that
    do not rise."""
    import numpy as np
    if not path.exists():
        raise BenchError(f"missing {path.name}")
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise BenchError(f"garbled {path.name}: {e}")
    if d.shape[0] < 20 or d.shape[1] != ncol + 1 or not np.all(np.isfinite(d)):
        raise BenchError(f"garbled {path.name}: {d.shape[0]} rows of {d.shape[1]} columns, "
                         f"{ncol + 1} columns expected")
    if np.any(np.diff(d[:, 0]) < 0):
        raise BenchError(f"garbled {path.name}: time runs backwards")
    return d[:, 0], d[:, 1:]


def model_wave(text):
    """The model's '+MODEL_WAVE' lines 'model: wave T d0 .. d15' (ns, mV) -> times [s], values [V]."""
    import numpy as np
    rows = []
    for ln in text.splitlines():
        if not ln.startswith("model: wave "):
            continue
        try:
            vals = [float(p) for p in ln.split()[2:]]
        except ValueError:
            raise BenchError(f"garbled line: {ln!r}")
        if len(vals) != NCOL + 1 or not all(math.isfinite(x) for x in vals):
            raise BenchError(f"garbled line: {ln!r}")
        rows.append(vals)
    if len(rows) < 20:
        raise BenchError(f"model: {len(rows)} waveform lines, at least 20 expected")
    d = np.array(rows)
    if np.any(np.diff(d[:, 0]) <= 0):
        raise BenchError("model waveform: time does not rise")
    return d[:, 0] * 1e-9, d[:, 1:] * 1e-3


def at_time(times, values, t):
    """Each column of values linearly interpolated at time t (inside the waveform)."""
    import numpy as np
    if not times[0] <= t <= times[-1]:
        raise BenchError(f"time {t:.4e} s outside the waveform ({times[0]:.4e} to {times[-1]:.4e} s)")
    return [float(np.interp(t, times, values[:, c])) for c in range(values.shape[1])]


def mid_time(times, values, t_end, frac=MID_FRAC):
    """The time at which the mean over the columns of |values| last rises through frac of its value
    at t_end, before t_end (linear interpolation between the waveform's points)."""
    import numpy as np
    m = np.mean(np.abs(values), axis=1)
    final = float(np.mean(np.abs(at_time(times, values, t_end))))
    if not final > 0:
        raise BenchError("mean differential at the latches' enable is zero")
    level = frac * final
    k = int(np.searchsorted(times, t_end, side="right")) - 1
    while k >= 0 and m[k] >= level:
        k -= 1
    if k < 0:
        raise BenchError(f"the mean differential never lies under {100 * frac:g} % of its final value")
    if k + 1 >= len(times) or times[k + 1] > t_end:
        raise BenchError("no rising crossing before the latches' enable")
    t0, t1, m0, m1 = times[k], times[k + 1], m[k], m[k + 1]
    return float(t0 + (level - m0) / (m1 - m0) * (t1 - t0))


def load_sweep(path):
    import numpy as np
    if not path.exists():
        raise BenchError(f"missing {path.name}")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[0] < 20 or d.shape[1] < 2 or not np.all(np.isfinite(d)):
        raise BenchError(f"garbled {path.name}")
    return d[:, :2]


def layout_lines():
    """The bitlines in the array's order (columns mirrored in x): BL0 BLB0 BLB1 BL1 BL2 BLB2 ..."""
    order = []
    for c in range(NCOL):
        order += [f"bl{c}", f"blb{c}"] if c % 2 == 0 else [f"blb{c}", f"bl{c}"]
    return order


def leak_law(i_s, v_s, i_d, v_d):
    """B's leakage I(v) = I_S exp((V_S - v) / V_L) through two drifts: I_S at level V_S (shallow)
    and I_D at V_D (deeper, V_D < V_S). Returns V_L; 0 (a constant I_S) when the deeper drift is
    not the larger one or either is not positive (a cold corner, where both are at the bench's
    resolution)."""
    if not (math.isfinite(i_s) and math.isfinite(i_d) and v_d < v_s):
        raise BenchError(f"leakage law: drifts {i_s} A at {v_s} V and {i_d} A at {v_d} V")
    if i_s > 0 and i_d > i_s:
        return (v_s - v_d) / math.log(i_d / i_s)
    return 0.0


def leak_current(v, i_s, v_s, v_l):
    import numpy as np
    if v_l > 0:
        return i_s * np.exp((v_s - np.asarray(v)) / v_l)
    return i_s * np.ones_like(np.asarray(v, dtype=float))


SETTLED = 0.005      # plate A settled: within this share of its swing of its level at t_end
MIN_WINDOW = 0.3e-9  # s, the shortest interval for the deep drift


def assist_fit(t, vb, va, q_inj, t_wla, t_pa10, a, b, t_end=22.25e-9, t_inj=(22.3e-9, 24.4e-9),
               t_late=(24.4e-9, 24.9e-9), iters=20):
    """C_B, C_X and B's leakage from periph.sp: B's fall against plate A's (read at t_end) gives
    C_B / (C_B + C_X), the injected charge over B's step (24.4 ns against t_end) gives C_B + C_X,
    and B's drift at two depths its leakage law (after the injection, and from the plate's settling
    to t_end, B near its deepest). Each figure has the leakage's integral over its interval taken
    out, through the law, which itself needs C_B + C_X: solved by iteration. a, b: plate A's and
    B's levels (start, t_end, 24.4 ns, 24.9 ns); t, vb, va: the waveform."""
    import numpy as np
    va_start, va_end, va_inj, va_late = a
    vb_start, vb_end, vb_inj, vb_late = b
    if not (t[0] <= t_wla < t_pa10 < t_end < t_inj[0] < t_inj[1] <= t_late[0] < t_late[1] <= t[-1]):
        raise BenchError("periph: the waveform does not cover the fit's intervals")
    if not va_start - va_end > 0.5 * va_start:
        raise BenchError(f"periph: plate A fell from {va_start} to {va_end} V only")
    # the deep drift: from the time plate A has settled (within SETTLED of its swing of its level at
    # t_end) to t_end, if that leaves at least MIN_WINDOW; otherwise (a slow corner, the plates
    # still falling at t_end) there is none and the law is a constant
    after = (t > t_pa10) & (t < t_end) & (np.abs(va - va_end) > SETTLED * va_start)
    t_d0 = max(float(t[after][-1]) if after.any() else t_pa10, t_pa10)
    deep = t_end - t_d0 >= MIN_WINDOW

    def at(x, tt):
        return float(np.interp(tt, t, x))

    def integ(lo, hi, law):
        m = (t > lo) & (t < hi)
        tt = np.concatenate([[lo], t[m], [hi]])
        vv = np.concatenate([[at(vb, lo)], vb[m], [at(vb, hi)]])
        return float(np.trapezoid(leak_current(vv, *law), tt))

    v_s = 0.5 * (vb_inj + vb_late)
    m = (t >= t_d0) & (t <= t_end)
    v_d = float(np.mean(vb[m])) if m.any() else 0.5 * (at(vb, t_d0) + vb_end)
    ratio = (vb_start - vb_end) / (va_start - va_end)
    c_tot = q_inj / ((vb_inj - vb_end) - ratio * (va_inj - va_end))
    law = (0.0, v_s, 0.0)
    for _ in range(iters):
        i_s = c_tot * ((vb_late - vb_inj) - ratio * (va_late - va_inj)) / (t_late[1] - t_late[0])
        if deep:
            i_d = c_tot * ((vb_end - at(vb, t_d0)) - ratio * (va_end - at(va, t_d0))) / (t_end - t_d0)
            law = (i_s, v_s, leak_law(i_s, v_s, i_d, v_d))
        else:
            i_d, law = float("nan"), (i_s, v_s, 0.0)
        q_inj_leak = integ(t_inj[0], t_inj[1], law)
        q_fall = integ(t_wla, t_end, law)
        c_tot = (q_inj + q_inj_leak) / ((vb_inj - vb_end) - ratio * (va_inj - va_end))
        ratio = (vb_start - (vb_end - q_fall / c_tot)) / (va_start - va_end)
    c_b = c_tot * ratio
    if not (c_tot > 0 and 0 < ratio < 1):
        raise BenchError(f"periph: implausible C_B + C_X {c_tot} F, C_B / (C_B + C_X) {ratio}")
    return {"c_b": c_b, "c_x": c_tot - c_b, "i_b": law[0], "v_b": law[1], "v_l": law[2],
            "i_d": i_d, "v_d": v_d, "q_leak_inj": q_inj_leak, "dv_fall": q_fall / c_tot}


def derive():
    import numpy as np
    rundir = pathlib.Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    cpu = {}
    ic_lines, words = background()
    word = words[READ_ROW]
    low = [f"blb{c}" if (word >> c) & 1 else f"bl{c}" for c in range(NCOL)]

    # 1. bitcell: read current, leakage, loads
    lcg = 0.2
    out, cpu["bitcell"] = run_ngspice("bitcell", (DECKS / "bitcell.sp").read_text(), rundir, header,
                                      netlist, {"VDD": f"{vdd:g}", "LCG": f"{lcg:g}"})
    bc = tagged(out, "bitcell")
    rd0 = load_sweep(rundir / "bitcell_rd0.txt")
    rd1 = load_sweep(rundir / "bitcell_rd1.txt")
    i_rd, k_cg, v_k, rms = fit_read(rd0, rd1, lcg)
    v_t, alpha, rms_wl = fit_wordline(load_sweep(rundir / "bitcell_wl.txt"), vdd)
    i_leak_cell = need(bc, "i_leak")
    c_wl_cell = need(bc, "q_wl") / lcg
    c_cg_cell = need(bc, "q_cg") / lcg
    if not (1e-6 < i_rd < 1e-3 and c_wl_cell > 0 and c_cg_cell > 0):
        raise BenchError(f"bitcell: implausible figures I_RD {i_rd} C_wl {c_wl_cell} C_cg {c_cg_cell}")

    # 2. bitlines: capacitance, couplings, precharge step (extracted array and columns)
    wires = extracted_wires(netlist)
    # each column as drawn (the extracted sram_col holds the bitlines' run into the column)
    cols = [f"xcol{c} bl{c} blb{c} pchb 0 0 0 dout{c} vdd 0 sram_col" for c in range(NCOL)]
    t_sink = 1.01e-9
    i_sink = 17e-15 * (vdd + 0.17) / t_sink
    sinks = [f"isink{k} {n} 0 pwl(0 0 1.5n 0 1.51n {i_sink:.4e} 2.5n {i_sink:.4e} 2.51n 0)"
             for k, n in enumerate(low)]
    pre = " ".join(f"v({n})={{vdd}}" for n in layout_lines())
    write_ic(ic_lines, "xarr.", rundir / "bitlines_ic.inc", f".ic {pre}\n")
    out, cpu["bitlines"] = run_ngspice("bitlines", (DECKS / "bitlines.sp").read_text(), rundir, header,
                                       netlist, {"COLUMNS": "\n".join(cols), "SINKS": "\n".join(sinks)})
    bl = tagged(out, "bitlines")
    order = layout_lines()
    for n in order:
        need(bl, n, 2)
    v_pk = sum(bl[n][0] for n in order) / len(order) - vdd
    drop = {n: bl[n][0] - bl[n][1] for n in order}
    pos = {n: i for i, n in enumerate(order)}

    def partner(n):
        i = pos[n]
        return order[i + 1] if i % 2 == 0 else order[i - 1]

    def facing(n):
        i = pos[n]
        j = i - 1 if i % 2 == 0 else i + 1
        return order[j] if 0 <= j < len(order) else None

    # high lines: drop_h = K_IN drop_partner + K_NB drop_facing
    a, b = [], []
    for n in order:
        if n in low:
            continue
        f = facing(n)
        a.append([drop[partner(n)], drop[f] if f else 0.0])
        b.append(drop[n])
    (k_in, k_nb), *_ = np.linalg.lstsq(np.array(a), np.array(b), rcond=None)
    # low lines: C_BL (drop - K_IN drop_partner - K_NB drop_facing) = charge pulled
    cbl = []
    for n in low:
        f = facing(n)
        eff = drop[n] - k_in * drop[partner(n)] - (k_nb * drop[f] if f else 0.0)
        cbl.append(i_sink * t_sink / eff)
    c_bl = sum(cbl) / len(cbl)
    # coupling to the nets on B: the charge through vnb over the lines' total fall
    q_nb = need(bl, "q_nb")
    k_bw = abs(q_nb) / sum(drop.values()) / c_bl
    k_wl = abs(need(bl, "q_w9")) / sum(drop.values()) / c_bl

    # 3. periphery: timing, B's capacitance and steps, the switch
    c_wl = [wires.get(f"WL{r}", 0.0) + 16 * c_wl_cell for r in range(16)]
    c_cg = [wires.get(f"CVSS{r}", 0.0) + 16 * c_cg_cell for r in range(16)]
    if min(c_wl) <= 16 * c_wl_cell or min(c_cg) <= 16 * c_cg_cell:
        raise BenchError("SIGNOFF_NETLIST: no extracted capacitance on a wordline or cell-ground line")
    i_inj = 0.25e-3
    (rundir / "periph_sub.inc").write_text("* sram_core without its array: written by tools/model_bench.py\n"
                                           + periph_subckt(c_wl, c_cg, i_inj))
    out, cpu["periph"] = run_ngspice("periph", (DECKS / "periph.sp").read_text(), rundir, header, netlist,
                                     {"IINJ": f"{i_inj * 1e3:g} mA"})
    pr = tagged(out, "periph")
    t_wla, t_wl, t_pa, t_pa90, t_pa10, t_wlaf, t_wloff, t_sae, t_saen = need(pr, "times", 9)
    t_wl10, t_wl50, t_wl90, t_wl97 = need(pr, "wl_rise", 4)
    if not t_wla < t_wl10 < t_wl50 < t_wl90 < t_wl97:
        raise BenchError(f"periph: the wordline's crossings are out of order: {t_wl10} {t_wl50} {t_wl90} {t_wl97}")
    va_start, va_end, va_inj, va_late = need(pr, "plate_a", 4)
    vb_start, vb_end, vb_inj, vb_late = need(pr, "node_b", 4)
    vb_mid, vc_mid = need(pr, "switch", 2)
    q_inj = i_inj * 1.0e-9 + i_inj * 0.01e-9
    tb, wb = load_wave(rundir / "periph_b.txt", ncol=2)
    fit = assist_fit(tb, wb[:, 0], wb[:, 1], q_inj, t_wla, t_pa10,
                     (va_start, va_end, va_inj, va_late), (vb_start, vb_end, vb_inj, vb_late))
    c_b, c_x = fit["c_b"], fit["c_x"]
    r_sw = (vc_mid - vb_mid) / i_inj
    i_lb, v_lb, v_l = fit["i_b"], fit["v_b"], fit["v_l"]
    i_leak = NCOL * 15 * i_leak_cell
    if not (c_b > 0 and c_x > 0 and r_sw > 0):
        raise BenchError(f"periph: implausible C_B {c_b} C_X {c_x} R_SW {r_sw}")
    cell = "schematic block simulation: sram_bitcell, bitcell.sp"
    lines = "block simulation: extracted sram_array and sram_col, bitlines.sp"
    peri = ("block simulation: the core's periphery (sram_col and sram_rowdrv extracted), the array "
            "as its extracted line capacitances, periph.sp")
    params = {
        "VDD": (vdd, "V", "the corner's supply"),
        "T_WL10": ((t_wl10 - t_wla) * 1e9, "ns", f"{peri}: WLA 50 % to WL9 10 %"),
        "T_WL": ((t_wl - t_wla) * 1e9, "ns", f"{peri}: WLA 50 % to WL9 50 %"),
        "T_WL90": ((t_wl90 - t_wla) * 1e9, "ns", f"{peri}: WLA 50 % to WL9 90 %"),
        "T_WL97": ((t_wl97 - t_wla) * 1e9, "ns", f"{peri}: WLA 50 % to WL9 97 %"),
        "T_PA": ((t_pa - t_wla) * 1e9, "ns", f"{peri}: WLA 50 % to plate A 50 %"),
        "T_FALL": ((t_pa10 - t_pa90) / 0.8 * 1e9, "ns", f"{peri}: plate A 90 to 10 % over 0.8"),
        "T_WLOFF": ((t_wloff - t_wlaf) * 1e9, "ns", f"{peri}: WLA 50 % fall to WL9 50 % fall"),
        "T_SAEN": ((t_saen - t_sae) * 1e9, "ns", f"{peri}: SAE 50 % to SAEN 50 %"),
        "I_RD": (i_rd, "A", f"{cell}: fit to the two BL sweeps, rms {rms * 1e6:.2f} uA"),
        "K_CG": (k_cg, "1/V", f"{cell}: the same fit"),
        "V_K": (v_k, "V", f"{cell}: the same fit"),
        "V_T": (v_t, "V", f"{cell}: fit to the wordline sweep, rms {100 * rms_wl:.1f} % of I(VDD)"),
        "ALPHA": (alpha, "", f"{cell}: the same fit"),
        "C_BL": (c_bl, "F", f"{lines}: sunk charge over the fall, less the couplings' share"),
        "K_IN": (float(k_in), "", f"{lines}: fit of the high lines' fall"),
        "K_NB": (float(k_nb), "", f"{lines}: the same fit"),
        "K_BW": (k_bw, "", f"{lines}: charge of the nets on B over the lines' fall"),
        "K_WL": (k_wl, "", f"{lines}: charge of the read wordline over the lines' fall"),
        "V_PK": (v_pk, "V", f"{lines}: the lines' mean step as the precharge lets go"),
        "V_A0": (va_start, "V", f"{peri}: plate A's highest level before it falls"),
        "C_B": (c_b, "F", f"{peri}: B's step against plate A's, B's leakage over the run taken out "
                          f"({1e3 * fit['dv_fall']:.2f} mV by 22.25 ns)"),
        "C_X": (c_x, "F", f"{peri}: injected charge and B's leakage over the injection "
                          f"({1e15 * fit['q_leak_inj']:.2f} fC) over B's step, less C_B"),
        "V_BR": (vb_start, "V", f"{peri}: B before plate A falls"),
        "R_SW": (r_sw, "ohm", f"{peri}: CVSS9 - VNEG over the injected current"),
        "I_LEAK": (i_leak, "A", f"240 unselected cells x {i_leak_cell * 1e9:.3f} nA ({cell})"),
        "I_LB": (i_lb, "A", f"{peri}: B's drift from 24.4 to 24.9 ns, after the injection"),
        "V_LB": (v_lb, "V", f"{peri}: B's mean level in that drift"),
        "V_L": (v_l, "V", f"{peri}: against B's drift at {1e3 * fit['v_d']:.1f} mV "
                          f"({1e9 * fit['i_d']:.1f} nA) before the injection"
                          if math.isfinite(fit["i_d"]) and v_l > 0 else
                          f"{peri}: no drift before the injection with plate A settled"
                          if not math.isfinite(fit["i_d"]) else
                          f"{peri}: B's drift before the injection ({1e9 * fit['i_d']:.1f} nA) not "
                          f"above the one after: the leakage taken as constant"),
    }
    return params, cpu, words, rundir, header, netlist


def run_model(params, words, rundir):
    """The model in Icarus: one read of row 9 over the background, with these parameters."""
    (rundir / "model_params.svh").write_text(
        "// model parameters at this corner: written by tools/model_bench.py\n"
        + "".join(f"defparam dut.{k} = {v[0]:.6e};\n" for k, v in params.items()))
    (rundir / "model_mem.hex").write_text("".join(f"{w:04x}\n" for w in words))
    t0 = os.times()
    r = subprocess.run(["iverilog", "-g2012", "-I", str(rundir), "-o", str(rundir / "model_tb.vvp"),
                        str(DECKS / "model_tb.sv"), str(MODEL)], capture_output=True, text=True, cwd=rundir)
    if r.returncode != 0:
        raise BenchError(f"iverilog: {r.stderr.strip()}")
    r = subprocess.run(["vvp", "-n", str(rundir / "model_tb.vvp"), "+MODEL_TRACE", "+MODEL_WAVE",
                        f"+MEM={rundir / 'model_mem.hex'}"], capture_output=True, text=True, cwd=rundir)
    (rundir / "model.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"vvp exited {r.returncode}")
    res = tagged(r.stdout, "model")
    cols = res.get("bl_diff_mv", {})
    if sorted(cols) != list(range(NCOL)):
        raise BenchError(f"model: columns {sorted(cols)}, 16 expected")
    dout = re.findall(r"^tb: DOUT ([0-9a-fA-F]{4})$", r.stdout, re.M)
    t1 = os.times()
    cpu = (t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)
    wave = model_wave(r.stdout)
    return [cols[c][0] / 1000.0 for c in range(NCOL)], res, dout, cpu, wave


def run_core(rundir, header, netlist, ic_lines):
    write_ic(ic_lines, "xcore.xarr.", rundir / "core_ic.inc")
    out, cpu = run_ngspice("core_read", (DECKS / "core_read.sp").read_text(), rundir, header, netlist)
    res = tagged(out, "core")
    return core_differential(res), res, cpu, load_wave(rundir / "core_wave.txt")


def core_differential(res):
    """Per-column V(BL) - V(BLB) at the latches' enable, from the core deck's lines."""
    cols = res.get("bl_blb_v", {})
    if sorted(cols) != list(range(NCOL)):
        raise BenchError(f"core deck: columns {sorted(cols)}, 16 expected")
    return [cols[c][0] - cols[c][1] for c in range(NCOL)]


def error_pct(model, trans):
    """Mean over the columns of |model - transistors| over the mean of |transistors|, in %."""
    if len(model) != NCOL or len(trans) != NCOL:
        raise BenchError("differentials: 16 columns expected")
    mean_t = sum(abs(x) for x in trans) / NCOL
    if not mean_t > 0:
        raise BenchError("transistor differential is zero")
    return 100.0 * sum(abs(m - t) for m, t in zip(model, trans)) / NCOL / mean_t


def ground_error_mv(model_mv, trans_mv):
    """|model - transistors| of the cell ground at the latches' enable, mV."""
    if not (math.isfinite(model_mv) and math.isfinite(trans_mv)):
        raise BenchError("cell ground: not a number")
    return abs(model_mv - trans_mv)


def t_wl_core(tres):
    return need(tres, "t_wl_ns") * 1e9


def report():
    params, cpu, words, rundir, header, netlist = derive()
    ic_lines, _ = background()
    d_m, mres, dout, cpu_model, wave_m = run_model(params, words, rundir)
    d_t, tres, cpu["core_read"], wave_t = run_core(rundir, header, netlist, ic_lines)
    t_saen = need(tres, "t_saen_ns")
    t_mid = mid_time(*wave_t, t_saen)
    m_mid = at_time(*wave_m, t_mid)
    t_mid_d = at_time(*wave_t, t_mid)
    cg_m, cg_t = need(mres, "cvss_mv"), 1000 * need(tres, "cvss_v")
    for k, (v, unit, src) in params.items():
        print(f"info: model parameter {k} {v:.5g} {unit} ({src})")
    mean_m = sum(abs(x) for x in d_m) / NCOL
    mean_t = sum(abs(x) for x in d_t) / NCOL
    print(f"info: model: cell ground at SAEN {need(mres, 'cvss_mv'):.1f} mV "
          f"(charge balance {need(mres, 'balance_mv'):.1f} mV), DOUT "
          f"{dout[-1] if dout else 'none'} (word {READ_WORD:04x})")
    print(f"info: transistors (extracted array, schematic periphery): cell ground at SAEN "
          f"{1000 * need(tres, 'cvss_v'):.1f} mV, WL9 50 % at {need(tres, 't_wl_ns') * 1e9:.3f} ns, "
          f"SAEN 50 % at {need(tres, 't_saen_ns') * 1e9:.3f} ns")
    print("info: V(BL) - V(BLB) at SAEN by column [mV], model / transistors: "
          + " ".join(f"{1000 * m:.0f}/{1000 * t:.0f}" for m, t in zip(d_m, d_t)))
    print(f"info: bitline differential at SAEN, mean over 16 columns: model {1000 * mean_m:.1f} mV, "
          f"transistors {1000 * mean_t:.1f} mV")
    print(f"info: mid-read: t_mid {t_mid * 1e9:.3f} ns ({t_mid * 1e9 - t_wl_core(tres):.3f} ns after WL9's "
          f"50 %), the transistors' mean |differential| at {100 * MID_FRAC:g} % of its value at SAEN")
    print("info: V(BL) - V(BLB) at t_mid by column [mV], model / transistors: "
          + " ".join(f"{1000 * m:.0f}/{1000 * t:.0f}" for m, t in zip(m_mid, t_mid_d)))
    print(f"info: bitline differential at t_mid, mean over 16 columns: model "
          f"{1000 * sum(abs(x) for x in m_mid) / NCOL:.1f} mV, transistors "
          f"{1000 * sum(abs(x) for x in t_mid_d) / NCOL:.1f} mV")
    print(f"info: WL9 at 90 %: model {params['T_WL90'][0] + 18.8:.3f} ns (periph), transistors "
          f"{need(tres, 't_wl90_ns') * 1e9:.3f} ns")
    print(f"info: CPU time [s]: " + ", ".join(f"ngspice {k} {v:.1f}" for k, v in cpu.items())
          + f", Icarus {cpu_model:.1f}")
    print(f"bl_diff_error_pct = {error_pct(d_m, d_t):.3f}")
    print(f"bl_diff_mid_error_pct = {error_pct(m_mid, t_mid_d):.3f}")
    print(f"cvss_error_mv = {ground_error_mv(cg_m, cg_t):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(report())
    except BenchError as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)

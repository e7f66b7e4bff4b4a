#!/usr/bin/env python3
"""Bit errors and data-out delay of a whole-circuit bench (access, pattern).

Reads the waveform table that the deck writes with wrdata (columns: time, v(vdd), v(clk4), then
v(dout0)..v(dout15), each value preceded by its own time column as wrdata writes it) and the
expected accesses (benches/stim/NAME.txt, from tools/stimgen.py: access k's PCH period starts at
tk = t0 + 4 k T; a slot is R or W, I for an idle slot or XR / XW for an access that a reset
interrupts, which are not checked). For every read k:
  - bit errors: each DOUT<i> sampled 0.2 ns before the end of the read's OUT phase, taken as 1
    above vdd/2, compared with bit i of the expected word;
  - t_dout: from the 50 % crossing of the CLK4 rising edge that starts the read's WLA (the one
    rising crossing between tk + T/2 and tk + 3T/2) to the last instant at which any DOUT
    bit is still outside 10 % of vdd from its final rail (the rail that the expected bit names),
    up to the sample point. A bit that is never outside counts 0.
With --wl, a second table ($SIGNOFF_DIR/NAME_wl.txt: v(wla), the sequencer's WLA output, then
v(wl0)..v(wl15), each after its own time column) gives the read wordline delay: for every read k,
from the first rising 50 % crossing of WLA between tk + T/2 and tk + 3T/2 to the first rising 50 %
crossing of the read row's wordline after it, within the same WLA period.
Prints `bit_errors = N` (with --info as an info line instead), with --delay `t_dout_ns = X`
(worst read) and with --wl `t_wl_read_ns = X` (worst read). Exits non-zero, printing
no figure, when an input is missing or garbled, when the table does not reach every read's sample
point, or when that CLK4 edge is not found (a figure that cannot be measured is never printed)."""
import argparse
import os
import pathlib
import sys

import numpy as np

NBITS = 16
SAMPLE_BEFORE_END = 0.2e-9
BAND = 0.10


class MeasureError(Exception):
    pass


def read_expect(path):
    meta, accesses = {}, []
    text = pathlib.Path(path).read_text()
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        f = line.split()
        if f[0] in ("period_ns", "t0_ns", "accesses"):
            if len(f) != 2:
                raise MeasureError(f"garbled line in {path}: {line!r}")
            meta[f[0]] = float(f[1])
            continue
        if len(f) != 4 or f[1] not in ("R", "W", "I", "XR", "XW"):
            raise MeasureError(f"garbled line in {path}: {line!r}")
        idx, op, addr, word = int(f[0]), f[1], int(f[2]), int(f[3], 16)
        if idx != len(accesses) or not 0 <= addr < 16 or not 0 <= word < 1 << NBITS:
            raise MeasureError(f"bad access in {path}: {line!r}")
        accesses.append((op, addr, word))
    for key in ("period_ns", "t0_ns", "accesses"):
        if key not in meta:
            raise MeasureError(f"{path} lacks {key}")
    if int(meta["accesses"]) != len(accesses) or not accesses:
        raise MeasureError(f"{path}: {len(accesses)} accesses listed, header says {meta['accesses']:.0f}")
    if not any(op == "R" for op, _, _ in accesses):
        raise MeasureError(f"{path} has no read")
    return meta["period_ns"] * 1e-9, meta["t0_ns"] * 1e-9, accesses


def read_wrdata(path, nvec):
    """wrdata of nvec vectors, each value after its own time column: returns t, values[nvec, n].
    Raises MeasureError on a missing, garbled, short or non-finite table, or time not increasing."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    if raw.shape[1] != 2 * nvec or raw.shape[0] < 10:
        raise MeasureError(f"{path}: expected {2 * nvec} columns and a waveform, got shape {raw.shape}")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: non-finite values")
    t = raw[:, 0]
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return t, raw[:, 1::2].T


def read_table(path):
    """The deck's table: returns t, vdd, clk4, dout[NBITS, n]."""
    t, v = read_wrdata(path, 2 + NBITS)
    return t, v[0], v[1], v[2:]


def rising(t, v, level, lo, hi):
    """First rising crossing of `level` by v within [lo, hi], interpolated; None if there is none."""
    m = (t >= lo) & (t <= hi)
    tw, vw = t[m], v[m]
    up = np.nonzero((vw[:-1] < level) & (vw[1:] >= level))[0]
    if len(up) == 0:
        return None
    i = up[0]
    return tw[i] + (level - vw[i]) * (tw[i + 1] - tw[i]) / (vw[i + 1] - vw[i])


def measure_wl(t, wla, wl, v, period, t0, accesses):
    """Worst delay over the reads from the WLA output's rising 50 % crossing to the read row's
    wordline's, both inside the read's WLA period (see the module's docstring)."""
    worst = None
    for k, (op, addr, _word) in enumerate(accesses):
        if op != "R":
            continue
        tk = t0 + 4 * k * period
        if tk + 2 * period > t[-1]:
            raise MeasureError(f"read {k}: the wordline table ends at {t[-1]:.3e} s, before its WLA period ends")
        t_wla = rising(t, wla, v / 2, tk + 0.5 * period, tk + 1.5 * period)
        if t_wla is None:
            raise MeasureError(f"read {k}: WLA does not rise between {tk + 0.5 * period:.3e} and "
                               f"{tk + 1.5 * period:.3e} s")
        t_wl = rising(t, wl[addr], v / 2, t_wla, tk + 2 * period)
        if t_wl is None:
            raise MeasureError(f"read {k}: wordline {addr} does not rise in its WLA period")
        delay = t_wl - t_wla
        worst = delay if worst is None else max(worst, delay)
    return worst


def measure(t, vdd, clk, dout, period, t0, accesses):
    errors = 0
    worst = None
    v = float(np.median(vdd))
    for k, (op, _addr, word) in enumerate(accesses):
        if op != "R":
            continue
        tk = t0 + 4 * k * period
        t_sample = tk + 4 * period - SAMPLE_BEFORE_END
        if t_sample > t[-1]:
            raise MeasureError(f"read {k}: the waveform ends at {t[-1]:.3e} s, before its sample point")
        # the CLK4 edge that starts WLA: first rising 50 % crossing within tk + T (+- half a period)
        lo, hi = tk + 0.5 * period, tk + 1.5 * period
        t_edge = rising(t, clk, v / 2, lo, hi)
        if t_edge is None:
            raise MeasureError(f"read {k}: no rising CLK4 edge between {lo:.3e} and {hi:.3e} s")
        last_out = t_edge
        for b in range(NBITS):
            want = (word >> b) & 1
            got = 1 if np.interp(t_sample, t, dout[b]) > v / 2 else 0
            errors += got != want
            rail = v if want else 0.0
            mb = (t >= t_edge) & (t <= t_sample)
            outside = np.abs(dout[b][mb] - rail) > BAND * v
            if np.any(outside):
                j = np.nonzero(outside)[0][-1]
                idx = np.nonzero(mb)[0]
                # instant where the bit enters the band after its last sample outside it
                if j + 1 < len(idx):
                    t1, t2 = t[idx[j]], t[idx[j + 1]]
                    d1, d2 = abs(dout[b][idx[j]] - rail), abs(dout[b][idx[j + 1]] - rail)
                    tin = t1 + (d1 - BAND * v) * (t2 - t1) / (d1 - d2) if d1 != d2 else t2
                else:
                    tin = t_sample      # still outside at the sample point
                last_out = max(last_out, tin)
        delay = last_out - t_edge
        worst = delay if worst is None else max(worst, delay)
    return errors, worst


def in_run_dir(name, option):
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError(f"SIGNOFF_DIR is not set and no {option} given")
    return os.path.join(d, name)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("name", help="bench name: reads benches/stim/NAME.txt and $SIGNOFF_DIR/NAME_dout.txt")
    ap.add_argument("--delay", action="store_true", help="also print t_dout_ns")
    ap.add_argument("--info", action="store_true",
                    help="print the bit errors as an info line, not as a figure (benches with no such row)")
    ap.add_argument("--wl", action="store_true", help="also print t_wl_read_ns (reads NAME_wl.txt)")
    ap.add_argument("--table", help="waveform table (default $SIGNOFF_DIR/NAME_dout.txt)")
    ap.add_argument("--wl-table", help="WLA and wordline table (default $SIGNOFF_DIR/NAME_wl.txt)")
    ap.add_argument("--expect", help="expected accesses (default benches/stim/NAME.txt)")
    a = ap.parse_args(argv)
    try:
        table = a.table or in_run_dir(f"{a.name}_dout.txt", "--table")
        expect = a.expect or os.path.join("benches", "stim", f"{a.name}.txt")
        period, t0, accesses = read_expect(expect)
        t, vdd, clk, dout = read_table(table)
        errors, worst = measure(t, vdd, clk, dout, period, t0, accesses)
        if a.wl:
            tw, vw = read_wrdata(a.wl_table or in_run_dir(f"{a.name}_wl.txt", "--wl-table"), 1 + NBITS)
            worst_wl = measure_wl(tw, vw[0], vw[1:], float(np.median(vdd)), period, t0, accesses)
    except MeasureError as exc:
        print(f"readcheck: {exc}", file=sys.stderr)
        return 2
    if a.info:
        print(f"info: bit errors {errors}, slowest data out {worst * 1e9:.3f} ns")
    else:
        print(f"bit_errors = {errors}")
    if a.delay:
        print(f"t_dout_ns = {worst * 1e9:.4f}")
    if a.wl:
        print(f"t_wl_read_ns = {worst_wl * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

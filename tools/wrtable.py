"""Reads a table that an ngspice deck wrote with wrdata (wr_singlescale, optional wr_vecnames
header): whitespace-separated numbers, a fixed number of columns. Shared by the post scripts
tools/butterfly.py and tools/write_trip.py. Plain Python (no numpy: a post script runs once a
sample, and numpy's start-up cost more than the simulation)."""
import math
import os


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_columns(path, ncols, min_points, error):
    """-> list of ncols columns (lists of floats). Raises `error` (an exception class) with a
    message for a missing or empty file, a data line that is not ncols numbers, fewer than
    min_points rows, or a value that is not finite."""
    if not os.path.isfile(path):
        raise error(f"{path}: missing")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines:
        raise error(f"{path}: empty")
    if lines[0] and not is_number(lines[0][0]):
        lines = lines[1:]             # wrdata's header (wr_vecnames)
    rows = []
    words = {2: "two", 3: "three"}.get(ncols, str(ncols))
    for n, fields in enumerate(lines, start=1):
        if len(fields) != ncols or not all(is_number(t) for t in fields):
            raise error(f"{path}: data line {n} is not {words} numbers: {' '.join(fields)!r}")
        rows.append([float(t) for t in fields])
    if len(rows) < min_points:
        raise error(f"{path}: {len(rows)} points, at least {min_points} needed")
    if not all(math.isfinite(t) for row in rows for t in row):
        raise error(f"{path}: a value is not finite")
    return [[r[i] for r in rows] for i in range(ncols)]

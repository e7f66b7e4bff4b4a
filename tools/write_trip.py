#!/usr/bin/env python3
"""Bitline write-trip voltage of the bitcell (post script of benches/wtv.sp).

The deck writes wtv.dat into $SIGNOFF_DIR (ngspice wrdata, one scale column and a header line):
three columns, BL (swept down from VDD), Q and QB, in the order of the sweep. The cell must start
in the state that the sweep flips (Q high, QB low, Q - QB at least half the starting BL voltage),
flip once (Q - QB changes sign), and stay flipped to the end of the sweep. The write-trip voltage is
the BL voltage at which Q - QB crosses zero, interpolated linearly between the two points around the
crossing; larger is easier to write. The cell flips at a fold of its DC curve, so Q - QB jumps
between two points of the sweep (1 mV apart in benches/wtv.sp): the figure lies inside that step,
which is its resolution.

A missing, empty or garbled file, a sweep that does not run downwards, a cell that does not start
in the right state, never flips, or flips back, makes the script exit non-zero with a message on
stderr; it never prints 0 or a placeholder.

Usage: python3 tools/write_trip.py [DIR]      (DIR defaults to $SIGNOFF_DIR)
Prints:  write_trip_mv = X
"""
import os
import sys

import wrtable

SWEEP = "wtv.dat"
MIN_POINTS = 4
START_SPLIT = 0.5     # Q - QB at the first point, as a fraction of the first BL voltage (VDD)


class WriteTripError(Exception):
    """The input does not give a write-trip voltage."""


def read_sweep(path):
    """Three columns (BL, Q, QB) in sweep order; one optional header line of names."""
    bl, q, qb = wrtable.read_columns(path, 3, MIN_POINTS, WriteTripError)
    return bl, q, qb


def write_trip(bl, q, qb):
    """BL voltage (V) at which the cell, starting with Q high, flips (Q - QB crosses zero)."""
    if not all(b < a for a, b in zip(bl, bl[1:])):
        raise WriteTripError("BL does not fall strictly along the sweep; the sweep must run down "
                             "from VDD")
    split = [a - b for a, b in zip(q, qb)]
    if not split[0] >= START_SPLIT * bl[0]:
        raise WriteTripError(f"the cell does not start holding Q high (Q - QB = {split[0]:.4f} V at "
                             f"BL = {bl[0]:.4f} V); the sweep cannot show a write")
    below = [k for k, e in enumerate(split) if e <= 0]
    if not below:
        raise WriteTripError(f"the cell never flips down to BL = {bl[-1]:.4f} V (Q - QB = "
                             f"{split[-1]:.4f} V at the end)")
    k = below[0]
    if len(below) != len(split) - k:
        raise WriteTripError(f"the cell flips at BL = {bl[k]:.4f} V and then flips back")
    # linear between the last point with Q above QB and the first at or below
    a, b = split[k - 1], split[k]
    return bl[k - 1] + (bl[k] - bl[k - 1]) * a / (a - b)


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("write_trip: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        vtrip = write_trip(*read_sweep(os.path.join(directory, SWEEP)))
    except WriteTripError as err:
        print(f"write_trip: {err}", file=sys.stderr)
        return 1
    print(f"write_trip_mv = {vtrip * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

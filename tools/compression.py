#!/usr/bin/env python3
"""Reduce the compression bench's levels to Dawlet's gain compression curve and input 1 dB point.

Reads compression.dat, written by benches/compression.sp in $SIGNOFF_DIR (or the folder given as the
first argument): one row a level, columns pin_dbm pout_dbm gain_db gain_early_db vg_mv isup_ma, under a
header line '* pin_dbm ...'. Writes pin_dbm,pout_dbm,gain_db to the CSV file (--csv, default
build/char/compression.csv, from the project's root) and prints, as 'name = number' lines:
  p1db_in_dbm    available input power at which the gain is 1 dB under the lowest level's, by linear
                 interpolation between the two levels around it
  p1db_out_dbm   the output power there, p1db_in_dbm + gain_small_db - 1
The gain reference is the lowest level's gain; the first level at which the gain has fallen 1 dB or
more below it closes the interval (a small expansion before compression does not count as a crossing).
Refused, with the reason on stderr and exit 1 (no CSV written): a missing or empty file, a header other
than the deck's, a row that is not six plain finite numbers, input levels that do not rise, fewer
than four levels, a sweep whose second level is already 0.2 dB or more under the first (its reference
is not small-signal), or one that never reaches 1 dB of compression.
"""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

COLUMNS = ("pin_dbm", "pout_dbm", "gain_db", "gain_early_db", "vg_mv", "isup_ma")
MIN_LEVELS = 4
SMALL_SIGNAL_DB = 0.2      # the second level's compression at most this: the first is small-signal


def fail(message):
    print(f"compression.py: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_levels(path):
    if not path.is_file():
        fail(f"{path} is missing (the compression bench writes it)")
    rows, header = [], None
    for number, line in enumerate(path.read_text(encoding="ascii", errors="replace").splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("*") or text.startswith("#"):
            if header is None:
                header = tuple(text.lstrip("*#").split())
            continue
        fields = text.split()
        if len(fields) != len(COLUMNS):
            fail(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}: {text!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            fail(f"{path}:{number}: not a number: {text!r}")
        if not all(math.isfinite(value) for value in values):
            fail(f"{path}:{number}: not finite: {text!r}")
        rows.append(dict(zip(COLUMNS, values)))
    if header != COLUMNS:
        fail(f"{path}: header {header!r}, not {' '.join(COLUMNS)!r}")
    if len(rows) < MIN_LEVELS:
        fail(f"{path}: {len(rows)} levels, fewer than {MIN_LEVELS}")
    for before, after in zip(rows, rows[1:]):
        if after["pin_dbm"] <= before["pin_dbm"]:
            fail(f"{path}: input levels do not rise ({before['pin_dbm']:g} then {after['pin_dbm']:g} dBm)")
    return rows


def p1db(rows):
    """(p1db_in_dbm, gain_small_db): the first crossing of 1 dB of compression, linear in pin."""
    gain_small = rows[0]["gain_db"]
    compression = [gain_small - row["gain_db"] for row in rows]
    if compression[1] >= SMALL_SIGNAL_DB:
        fail(f"the second level ({rows[1]['pin_dbm']:g} dBm) is already {compression[1]:.2f} dB compressed: "
             "the first level is not small-signal")
    for i in range(1, len(rows)):
        if compression[i] >= 1.0:
            p0, p1 = rows[i - 1]["pin_dbm"], rows[i]["pin_dbm"]
            c0, c1 = compression[i - 1], compression[i]
            return p0 + (1.0 - c0) * (p1 - p0) / (c1 - c0), gain_small
    fail(f"the sweep ends at {rows[-1]['pin_dbm']:g} dBm with {compression[-1]:.2f} dB of compression, "
         "short of 1 dB")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the bench's run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--csv", default="build/char/compression.csv", help="CSV file to write")
    args = parser.parse_args()
    if not args.dir:
        fail("no run folder: give it, or set SIGNOFF_DIR")
    rows = read_levels(Path(args.dir) / "compression.dat")
    p1db_in, gain_small = p1db(rows)
    out = Path(args.csv)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("pin_dbm", "pout_dbm", "gain_db"))
        for row in rows:
            writer.writerow((f"{row['pin_dbm']:g}", f"{row['pout_dbm']:.4f}", f"{row['gain_db']:.4f}"))
    print(f"p1db_in_dbm = {p1db_in:.3f}")
    print(f"p1db_out_dbm = {p1db_in + gain_small - 1.0:.3f}")


if __name__ == "__main__":
    main()

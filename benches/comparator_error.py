#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

COMPARATORS = ("high", "low")
PATHS = ("vin", "vout")


class RecordError(Exception):
    pass


def read_record(path):
    """Rows of (threshold, level, sig, decision) in volts, in the order they were simulated."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["threshold", "level", "sig", "decision"]:
        raise RecordError(f"{path}: no header line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            row = tuple(float(word) for word in words)
        except ValueError:
            row = ()
        if len(row) != 4 or not all(map(math.isfinite, row)):
            raise RecordError(f"{path}:{number}: expected four numbers, found {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise RecordError(f"{path}: no bisection steps")
    if len({row[0] for row in rows}) != 1:
        raise RecordError(f"{path}: the threshold changes between steps")
    return rows


def decision_error(rows):
    """Trip point minus threshold in volts, and whether the trip point lay inside the searched range.

    The trip point is referred to v(sig) just before the strobe, so that the offset of the
    OTA on the vout path is not charged to the comparator.
    """
    threshold = rows[0][0]
    highs = [row for row in rows if row[3] > 0]
    lows = [row for row in rows if row[3] <= 0]
    if highs and lows:
        lowest_high = min(highs, key=lambda row: row[1])
        highest_low = max(lows, key=lambda row: row[1])
        if highest_low[1] >= lowest_high[1]:
            raise RecordError(f"a low decision at {highest_low[1]} V lies above a high decision at {lowest_high[1]} V")
        bracket = (lowest_high, highest_low)
        inside = True
    else:
        edge = min(rows, key=lambda row: row[1]) if highs else max(rows, key=lambda row: row[1])
        bracket = (edge,)
        inside = False
    trip = sum(row[2] for row in bracket) / len(bracket)
    return trip - threshold, inside


def main(folder):
    errors, lines = {}, []
    for comparator in COMPARATORS:
        for path in PATHS:
            record = Path(folder, f"comparator_{comparator}_{path}.txt")
            error, inside = decision_error(read_record(record))
            if not inside:
                print(f"note: {record.name} never changed its decision; the error is a bound", file=sys.stderr)
            errors[comparator, path] = error * 1e3
            lines.append(f"error_{comparator}_{path}_mv = {errors[comparator, path]:.4f}")
        worst = max((errors[comparator, path] for path in PATHS), key=abs)
        lines.append(f"error_{comparator}_mv = {worst:.4f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except RecordError as error:
        sys.exit(f"comparator_error: {error}")

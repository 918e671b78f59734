#!/usr/bin/env python3
# ============================================================================
# bisect_trip.py   Comparator trip point from bisection runs
# ============================================================================
"""Usage: bisect_trip.py [RUN_FOLDER or trip.txt]; the folder defaults to $SIGNOFF_DIR.

Each line of trip.txt is 'trip INPUT DECISION COMMON_MODE' in volts, with the
decision 1 (outp high), 0 (outp low) or 2 (undecided).
"""

import math
import os
import sys

DATA_NAME = "trip.txt"


class TripError(Exception):
    pass


def load(path):
    runs = []
    try:
        with open(path) as stream:
            lines = stream.readlines()
    except OSError as error:
        raise TripError(f"cannot read {path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] != "trip" or len(fields) != 4:
            raise TripError(f"{path} line {number} not understood: {line.strip()}")
        try:
            level, decision, common = float(fields[1]), float(fields[2]), float(fields[3])
        except ValueError:
            raise TripError(f"{path} line {number} has a bad number: {line.strip()}")
        if not all(map(math.isfinite, (level, decision, common))) or decision not in (0, 1, 2):
            raise TripError(f"{path} line {number} is out of range: {line.strip()}")
        runs.append((level, int(decision), common))
    return runs


def trip(runs):
    """(trip point, common mode at the last decision) from runs whose decisions step once."""
    if len(runs) < 3:
        raise TripError(f"{len(runs)} runs, 3 or more needed")
    if any(decision == 2 for _, decision, _ in runs):
        raise TripError("a run left the comparator undecided")
    lows = [level for level, decision, _ in runs if decision == 0]
    highs = [level for level, decision, _ in runs if decision == 1]
    if not lows or not highs:
        raise TripError("the runs do not bracket the trip point")
    if max(lows) >= min(highs):
        raise TripError(f"an input of {max(lows)*1e3:.3f} mV decided low and {min(highs)*1e3:.3f} mV high")
    return 0.5*(max(lows) + min(highs)), runs[-1][2]


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    if os.path.isdir(path):
        path = os.path.join(path, DATA_NAME)
    try:
        offset, common = trip(load(path))
    except TripError as error:
        print(f"bisect_trip: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset*1e3:.4f}")
    print(f"common_mode_v = {common:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ============================================================================
# skew_groups.py   Channel skew at code 32 split by device group
# ============================================================================
"""Usage: skew_groups.py FOLDER GROUP [GROUP ...]

FOLDER/GROUP holds a `signoff sim ... skew32 --samples N` run with only that
group's mismatch kept, and FOLDER/all the run with every device's mismatch.
Each group's sigma and share of the total variance are printed, then two
checks that the groups account for the total: the sum of the shares, and
the seed-by-seed sum of the groups' shifts against the total's shift.
"""

import argparse
import os
import re
import sys

import numpy as np

SHIFT = re.compile(r"^shift_ps = ([-+0-9.eE]+)$")
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


class GroupError(Exception):
    pass


def read_run(folder):
    """{seed: shift in ps} of one group's run."""
    runs = os.path.join(folder, "spec", "skew32")
    if not os.path.isdir(runs):
        raise GroupError(f"{folder}: no skew32 runs")
    shifts = {}
    for name in os.listdir(runs):
        match = SAMPLE.match(name)
        if not match:
            continue
        log = os.path.join(runs, name, "command.log")
        if not os.path.isfile(log):
            raise GroupError(f"{log}: missing")
        with open(log) as stream:
            found = [SHIFT.match(line.strip()) for line in stream]
        found = [m for m in found if m]
        if len(found) != 1:
            raise GroupError(f"{log}: shift_ps printed {len(found)} times")
        shifts[int(match.group(1))] = float(found[0].group(1))
    if len(shifts) < 3:
        raise GroupError(f"{folder}: {len(shifts)} samples, too few for a sigma")
    return shifts


def attribute(total, groups):
    """Per-group sigma and share, and the two closure figures.

    total is {seed: shift}; groups is {name: {seed: shift}} over the same seeds.
    """
    seeds = sorted(total)
    for name, shifts in groups.items():
        if sorted(shifts) != seeds:
            raise GroupError(f"group {name} has seeds {sorted(shifts)} against {seeds}")
    whole = np.array([total[s] for s in seeds])
    variance = np.var(whole, ddof=1)
    if variance <= 0:
        raise GroupError("the total has no spread")
    rows = []
    summed = np.zeros(len(seeds))
    for name, shifts in groups.items():
        values = np.array([shifts[s] for s in seeds])
        summed += values - np.mean(values)
        rows.append((name, float(np.std(values, ddof=1)), float(np.var(values, ddof=1) / variance)))
    residual = (whole - np.mean(whole)) - summed
    return {
        "sigma_ps": float(np.sqrt(variance)),
        "rows": rows,
        "share_sum": float(sum(r[2] for r in rows)),
        "seed_residual_ps": float(np.sqrt(np.mean(residual**2))),
        "samples": len(seeds),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder")
    parser.add_argument("groups", nargs="+")
    args = parser.parse_args(argv)
    total = read_run(os.path.join(args.folder, "all"))
    groups = {name: read_run(os.path.join(args.folder, name)) for name in args.groups}
    result = attribute(total, groups)
    print(f"all devices: sigma {result['sigma_ps']:.2f} ps over {result['samples']} seeds")
    print(f"{'group':<12} {'sigma ps':>9} {'share':>7}")
    for name, sigma, share in result["rows"]:
        print(f"{name:<12} {sigma:9.2f} {share:7.3f}")
    print(f"share_sum = {result['share_sum']:.3f}")
    print(f"seed_residual_ps = {result['seed_residual_ps']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (GroupError, OSError, ValueError) as error:
        print(f"skew_groups: {error}", file=sys.stderr)
        sys.exit(1)

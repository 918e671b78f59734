#!/usr/bin/env python3
# ============================================================================
# routine_cases.py   Run the trim routine cases and list their misses
# ============================================================================
"""Usage: routine_cases.py BENCH.vvp PARAMS [--jobs N]

Each case of the bench is one vvp run. A case that ends early, prints a line
that is not understood or lacks a result line stops the run with an error.
A case that misses its target is listed and does not.
"""

import argparse
import concurrent.futures
import re
import resource
import subprocess
import sys

# case name and the number of result lines it prints
CASES = {
    "zero_skew": 1,
    "sign": 3,
    "neighbour_low": 1,
    "neighbour_high": 1,
    "phases": 4,
    "gain_offset": 4,
    "refuse_dc": 1,
    "refuse_near_nyquist": 1,
    "refuse_aliased": 1,
    "refuse_no_tone": 1,
    "refuse_tone_level": 1,
    "refuse_no_response": 1,
    "beat_2_25": 4,
    "beat_2_75": 4,
    "beat_8_25": 4,
    "beat_8_25_above": 4,
    "quarter_rate": 4,
    "aliased_phases": 4,
    "off_bin_60ppm": 4,
    "round_4900khz": 16,
    "round_4900khz_loud": 32,
    "no_stream": 1,
    "out_of_range_late": 1,
    "out_of_range_early": 1,
}

RESULT = re.compile(r"^(pass|miss): (\S+)( .*)?$")
DETAIL = re.compile(r"^phase +\d+: ")


def judge(case, expected, returncode, output):
    """[(verdict, line)] of one case. Raises ValueError where the case did not run through."""
    if returncode != 0:
        raise ValueError(f"{case}: the simulation ended with status {returncode}")
    results = []
    done = False
    for line in output.splitlines():
        match = RESULT.match(line)
        if match:
            results.append((match[1], line))
        elif line == f"done: {case}":
            done = True
        elif not DETAIL.match(line):
            raise ValueError(f"{case}: line not understood: {line!r}")
    if not done:
        raise ValueError(f"{case}: no 'done: {case}' line")
    if len(results) != expected:
        raise ValueError(f"{case}: {len(results)} result lines, {expected} expected")
    return results


def run_case(bench, params, case):
    done = subprocess.run(["vvp", "-n", bench, f"+case={case}", f"+params={params}"],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("params")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = {case: pool.submit(run_case, args.bench, args.params, case) for case in CASES}
    errors, verdicts = [], []
    for case, expected in CASES.items():
        returncode, output = runs[case].result()
        try:
            verdicts += judge(case, expected, returncode, output)
        except ValueError as error:
            errors.append(str(error))
            print(output, end="")

    for _, line in verdicts:
        print(line)
    misses = [line for verdict, line in verdicts if verdict == "miss"]
    print(f"routine cases: {len(verdicts) - len(misses)} pass, {len(misses)} miss")
    for line in misses:
        print(f"listed {line}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    for error in errors:
        print(f"error: {error}")
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])

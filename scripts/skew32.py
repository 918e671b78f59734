#!/usr/bin/env python3
# ============================================================================
# skew32.py   Channel 2 shift at code 32, one mismatch sample
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench as mb  # noqa: E402
import ramp_skew  # noqa: E402

# the trim bench with the code sweep left out and one residual run at code 32
REPLACE = [(".csparam residual_code_a = -1", ".csparam residual_code_a = 32"),
           ("while run < 66", "while run < 0"),
           ("foreach code 0 32 63", "foreach code 32")]


def main():
    env = mb.environment()
    folder = os.path.join(env["SIGNOFF_DIR"], "skew32")
    mb.ngspice(mb.compose("bench/trim.sp", folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                          os.getcwd(), REPLACE))
    cal, _, _, _ = ramp_skew.parse(os.path.join(folder, "held.txt"))
    try:
        measure, _, _ = ramp_skew.calibration(cal)
    except ramp_skew.InputError as error:
        raise mb.BenchError(f"skew32: {error}")
    left = mb.residuals(os.path.join(folder, "residual.txt"), measure)
    if list(left) != [(32, 0.0)]:
        raise mb.BenchError(f"skew32: residual runs {sorted(left)} instead of code 32 alone")
    print(f"shift_ps = {left[(32, 0.0)]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (mb.BenchError, OSError, ValueError) as error:
        print(f"skew32: {error}", file=sys.stderr)
        sys.exit(1)

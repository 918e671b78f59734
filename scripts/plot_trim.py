#!/usr/bin/env python3
# ============================================================================
# plot_trim.py   Trim curves of a sign-off run as PNG
# ============================================================================
"""Usage: plot_trim.py RUN_TREE OUT.png

Every held.txt of the trim bench below RUN_TREE (one a corner and
temperature) is read and its shift against code is plotted.
"""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ramp_skew  # noqa: E402


def curve(path):
    cal, _, ch2, _ = ramp_skew.parse(path)
    measure, pedestal1, reference = ramp_skew.calibration(cal)
    shift, _ = ramp_skew.trim_curve(ch2, measure, pedestal1, reference)
    return shift


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    found = sorted(glob.glob(os.path.join(argv[0], "**", "trim", "*", "held.txt"), recursive=True))
    if not found:
        sys.exit(f"plot_trim.py: no trim runs under {argv[0]}")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for path in found:
        point = os.path.basename(os.path.dirname(path)).replace("_temp_", " ") + " C"
        if " " not in point[:-2]:
            point = point[:-2]
        axes.plot(np.arange(ramp_skew.CODES), curve(path), linewidth=1, label=point)
    axes.axhspan(-60, 60, color="0.9", zorder=0)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Channel 2 shift (ps)")
    axes.set_title("Trim curve, extracted sampler, every corner and temperature", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])

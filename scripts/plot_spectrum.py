#!/usr/bin/env python3
# ============================================================================
# plot_spectrum.py   Output spectrum of a full-bench run as PNG
# ============================================================================
"""Usage: plot_spectrum.py RUN_TREE OUT.png [VIEW]

RUN_TREE is a signoff run folder; the one interleaved_codes.txt below it is
plotted. The tone sits at 31/64 of the rate. VIEW names the netlists in the
title (default: schematic).
"""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sndr import sndr_db, spectrum_dbfs  # noqa: E402


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    view = argv[2] if len(argv) == 3 else "schematic"
    found = glob.glob(os.path.join(argv[0], "**", "interleaved_codes.txt"), recursive=True)
    if len(found) != 1:
        sys.exit(f"plot_spectrum.py: {len(found)} interleaved_codes.txt files under {argv[0]}, 1 expected")
    codes = np.loadtxt(found[0])
    count = len(codes)
    if count % 64:
        sys.exit(f"plot_spectrum.py: {count} samples, a multiple of 64 expected")
    levels = spectrum_dbfs(codes)
    frequencies = np.arange(len(levels)) * 20.0 / count

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(frequencies[1:], -120, levels[1:], linewidth=2)
    axes.set_xlim(0, 10)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("dBFS")
    sndr = sndr_db(codes, 31 * count // 64)
    axes.set_title(f"Almtic output, {count} samples at 20 MS/s, tt {view}: SNDR {sndr:.1f} dB",
                   fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])

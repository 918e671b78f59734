#!/usr/bin/env python3
# ============================================================================
# code_density.py   DNL and INL of a model record by sine histogram
# ============================================================================
"""Usage: code_density.py CODES.txt [OUT.png]

The record is a sine that may clip. Each transition level follows from the
share of samples below it, T = -cos(pi C/S), in units of the sine amplitude,
and the first and last codes hit are left out because they hold the peaks.
DNL is each code width against the mean width, and INL is the sum of DNL
through each code, so it is zero at both ends of the measured range.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model_codes import read_codes  # noqa: E402

CODES = 1024


def linearity(codes):
    """(measured codes, DNL, INL) in LSB over the codes between the first and last hit."""
    counts = np.bincount(np.asarray(codes, dtype=int), minlength=CODES)
    if len(counts) != CODES:
        raise ValueError("a code is above 1023")
    total = counts.sum()
    hit = np.nonzero(counts)[0]
    first, last = int(hit[0]), int(hit[-1])
    if last - first < 8:
        raise ValueError(f"only codes {first} to {last} are hit, the record is no sine")
    below = np.cumsum(counts)[:-1]
    levels = -np.cos(np.pi * below / total)
    measured = np.arange(first + 1, last)
    widths = levels[measured] - levels[measured - 1]
    dnl = widths / widths.mean() - 1
    inl = np.cumsum(dnl)
    return measured, dnl, inl


def plot(path, measured, dnl, inl, count):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    axes[0].plot(measured, dnl, linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(measured, inl, linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("Code")
    axes[1].set_xlim(0, CODES - 1)
    axes[0].set_title(f"Almtic model, code density of {count} samples (model, not transistors)", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    if len(argv) not in (1, 2):
        sys.exit(__doc__)
    try:
        codes = read_codes(argv[0])
        measured, dnl, inl = linearity(codes)
    except ValueError as error:
        sys.exit(f"code_density.py: {error}")
    print(f"codes_first = {measured[0]}")
    print(f"codes_last = {measured[-1]}")
    print(f"missing_codes = {int(np.sum(dnl <= -1 + 1e-9))}")
    print(f"dnl_min_lsb = {dnl.min():.4f}")
    print(f"dnl_max_lsb = {dnl.max():.4f}")
    print(f"inl_min_lsb = {inl.min():.4f}")
    print(f"inl_max_lsb = {inl.max():.4f}")
    if len(argv) == 2:
        plot(argv[1], measured, dnl, inl, len(codes))


if __name__ == "__main__":
    main(sys.argv[1:])

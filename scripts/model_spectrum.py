#!/usr/bin/env python3
# ============================================================================
# model_spectrum.py   Long output spectrum of a model record as PNG
# ============================================================================
"""Usage: model_spectrum.py CODES.txt OUT.png [TITLE]

CODES.txt is a coherent record of image_top. TITLE, which names the
settings of the run, is added to the plot title.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from image import image_dbc, power_spectrum, tone_bin  # noqa: E402
from model_codes import read_codes  # noqa: E402
from sndr import sndr_db, spectrum_dbfs  # noqa: E402

RATE_MHZ = 20.0


def sfdr_db(codes, signal_bin):
    """Tone against the largest other bin above DC, in dB."""
    spectrum = power_spectrum(codes)
    rest = np.delete(spectrum[1:], signal_bin - 1)
    if rest.max() <= 0:
        return float("inf")
    return 10 * np.log10(spectrum[signal_bin] / rest.max())


def plot(path, codes, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    levels = spectrum_dbfs(codes)
    frequencies = np.arange(len(levels)) * RATE_MHZ / len(codes)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequencies[1:], levels[1:], linewidth=0.4)
    axes.set_xlim(0, RATE_MHZ / 2)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(title, fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    try:
        codes = read_codes(argv[0])
        signal_bin = tone_bin(power_spectrum(codes))
        figures = {
            "sndr_db": sndr_db(codes, signal_bin),
            "sfdr_db": sfdr_db(codes, signal_bin),
            "image_dbc": image_dbc(codes, signal_bin),
        }
    except ValueError as error:
        sys.exit(f"model_spectrum.py: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    title = f"Almtic model (not transistors), {len(codes)} samples, SNDR {figures['sndr_db']:.1f} dB"
    if len(argv) == 3:
        title += f"\n{argv[2]}"
    plot(argv[1], codes, title)


if __name__ == "__main__":
    main(sys.argv[1:])

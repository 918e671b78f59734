#!/usr/bin/env python3
# ============================================================================
# image.py   Interleaving image of a model record, in dBc
# ============================================================================
"""Usage: image.py CODES.txt [--bin K]

The tone is the largest bin unless K is given, and the image of a
two-channel converter sits at half the rate less the tone.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model_codes import read_codes  # noqa: E402

# Bins next to the tone of a coherent record hold only noise. Leakage above
# this share of the tone means that the record is not coherent.
LEAKAGE = 1e-5


def power_spectrum(codes):
    samples = np.asarray(codes, dtype=float)
    return np.abs(np.fft.rfft(samples - samples.mean())) ** 2


def tone_bin(spectrum):
    half = len(spectrum) - 1
    return int(np.argmax(spectrum[1:half])) + 1


def image_dbc(codes, signal_bin=None):
    """Image power at fs/2 - fin against the tone, in dB."""
    count = len(codes)
    if count < 64 or count % 2:
        raise ValueError(f"{count} samples, an even number of at least 64 expected")
    spectrum = power_spectrum(codes)
    half = count // 2
    if signal_bin is None:
        signal_bin = tone_bin(spectrum)
    if not 0 < signal_bin < half:
        raise ValueError(f"tone bin {signal_bin} is outside 1 to {half - 1}")
    image = half - signal_bin
    if image == signal_bin:
        raise ValueError("a tone at a quarter of the rate is its own image")
    tone = spectrum[signal_bin]
    if tone <= 0:
        raise ValueError("the record holds no tone")
    near = [b for b in (signal_bin - 2, signal_bin - 1, signal_bin + 1, signal_bin + 2)
            if 0 < b < half and b != image]
    if max(spectrum[near]) > LEAKAGE * tone:
        raise ValueError(f"the tone in bin {signal_bin} leaks into its neighbours, the record is not coherent")
    return 10 * np.log10(max(spectrum[image], 1e-30) / tone)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("codes")
    parser.add_argument("--bin", type=int)
    args = parser.parse_args(argv)
    try:
        value = image_dbc(read_codes(args.codes), args.bin)
    except ValueError as error:
        sys.exit(f"image.py: {error}")
    print(f"image_dbc = {value:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])

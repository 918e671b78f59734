# ============================================================================
# model_codes.py   Reader of model code records
# ============================================================================

import os

import numpy as np


def read_codes(path, minimum=64):
    """Interleaved codes of a model record, one a line, '#' lines skipped."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            if not text.isdigit():
                raise ValueError(f"{path}:{number}: not a code: {text!r}")
            code = int(text)
            if code > 1023:
                raise ValueError(f"{path}:{number}: code {code} is above 1023")
            codes.append(code)
    if len(codes) < minimum or len(codes) % 2:
        raise ValueError(f"{path}: {len(codes)} codes, an even number of at least {minimum} expected")
    return np.array(codes, dtype=int)

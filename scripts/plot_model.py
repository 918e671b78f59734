#!/usr/bin/env python3
# ============================================================================
# plot_model.py   Model against transistor trim curve as PNG
# ============================================================================
"""Usage: plot_model.py MODEL_RUN OUT.png

MODEL_RUN is the folder of one model-bench run. Its model.params gives the
model's shift against code, its sweep/held.txt the transistors'.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
from plot_trim import curve  # noqa: E402


def read_params(path):
    values = {}
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if fields and not fields[0].startswith("#"):
                values[fields[0]] = float(fields[1])
    return values


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    values = read_params(os.path.join(argv[0], "model.params"))
    vctrl2 = [values[f"vctrl2_v_{code:02d}"] for code in range(model_bench.CODES)]
    model = model_bench.instant(vctrl2, values["instant_t0_ps"], values["instant_ramp_ps_per_v"],
                                values["instant_rc_ps_v"], values["instant_vth_v"])
    transistors = curve(os.path.join(argv[0], "sweep", "held.txt"))
    codes = np.arange(model_bench.CODES)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(codes, transistors, "o", markersize=2.5, label="transistors, extracted sampler")
    upper.plot(codes, model, linewidth=1, label="model")
    upper.set_ylabel("Channel 2 shift (ps)")
    upper.legend(fontsize=7)
    upper.grid(alpha=0.3)
    lower.plot(codes, model - transistors, linewidth=1)
    lower.axhspan(-3, 3, color="0.9", zorder=0)
    lower.set_ylabel("Model error (ps)")
    lower.set_xlabel("Trim code")
    lower.grid(alpha=0.3)
    corner = os.path.basename(os.path.normpath(argv[0]))
    upper.set_title(f"Model against transistors, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])

#!/usr/bin/env python3
# ============================================================================
# fine_gain.py   Channel fine-code gain and gain mismatch
# ============================================================================
"""Read codes.vcd and run.log of a gain-bench run and print the gain figures.

Usage: fine_gain.py [RUN_FOLDER]        (default $SIGNOFF_DIR)
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from convresults import read_results  # noqa: E402

FULL_SCALE = 1.146
LSB = 2 * FULL_SCALE / 1024
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fine_code(code, residue):
    """Nine DAC-switching decisions plus the residue in LSB.

    The tenth decision moves no capacitor, so the residue already holds it and
    its bit is left out.
    """
    if not 0 <= code <= 1023:
        raise ValueError(f"code {code} is outside 0 to 1023")
    return (code & ~1) + residue / LSB


def channel_gain(fine_a, fine_b, level_a, level_b):
    if level_a == level_b:
        raise ValueError("the two levels are equal")
    return (fine_a - fine_b) / ((level_a - level_b) / LSB)


def mismatch_pct(gain1, gain2):
    if gain1 <= 0 or gain2 <= 0:
        raise ValueError(f"a gain is not positive: {gain1}, {gain2}")
    return 100 * abs(gain2 / gain1 - 1)


def read_log(path):
    with open(path) as stream:
        text = stream.read()
    wanted = ["top1p_a", "top1n_a", "top2p_a", "top2n_a", "top1p_b", "top1n_b", "top2p_b", "top2n_b",
              "inp_a", "inn_a", "inp_b", "inn_b"]
    values = {}
    for name in wanted:
        found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\b", text)
        if len(found) != 1:
            raise ValueError(f"{path}: {name} appears {len(found)} times with a number")
        values[name] = float(found[0])
    for level in "ab":
        values[f"level_{level}_v"] = values[f"inp_{level}"] - values[f"inn_{level}"]
    return values


# Which result of each channel, in time order, converted level a and level b
PICKS = {1: (0, 2), 2: (0, 1)}


def fine_codes(results, values, picks=PICKS):
    """{channel: [fine code at level a, fine code at level b]}"""
    conversions = {}
    for channel in (1, 2):
        codes = [code for _, number, code in sorted(results) if number == channel]
        if len(codes) <= max(picks[channel]):
            raise ValueError(f"channel {channel} has {len(codes)} results, {max(picks[channel]) + 1} needed")
        conversions[channel] = [codes[index] for index in picks[channel]]
    return {channel: [fine_code(conversions[channel][index],
                                values[f"top{channel}p_{level}"] - values[f"top{channel}n_{level}"])
                      for index, level in enumerate("ab")]
            for channel in (1, 2)}


def figures(results, values, picks=PICKS):
    fine = fine_codes(results, values, picks)
    gains = {channel: channel_gain(fine[channel][0], fine[channel][1], values["level_a_v"], values["level_b_v"])
             for channel in (1, 2)}
    return gains[1], gains[2], mismatch_pct(gains[1], gains[2])


def offsets(results, values, picks=PICKS):
    """Each channel's offset in LSB: its fine code at zero input, less 511.

    Nine switched decisions and the residue add up to the top-plate input
    plus 511 LSB, so an ideal channel reads 511 at zero.
    """
    fine = fine_codes(results, values, picks)
    found = {}
    for channel in (1, 2):
        gain = channel_gain(fine[channel][0], fine[channel][1], values["level_a_v"], values["level_b_v"])
        found[channel] = fine[channel][0] - gain * values["level_a_v"] / LSB - 511
    return found[1], found[2]


def main(argv):
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("fine_gain.py: no run folder given and SIGNOFF_DIR is unset")
    results = read_results(os.path.join(folder, "codes.vcd"))
    values = read_log(os.path.join(folder, "run.log"))
    gain1, gain2, mismatch = figures(results, values)
    offset1, offset2 = offsets(results, values)
    print(f"gain1 = {gain1:.6f}")
    print(f"gain2 = {gain2:.6f}")
    print(f"mismatch_pct = {mismatch:.5f}")
    print(f"offset1_lsb = {offset1:.4f}")
    print(f"offset2_lsb = {offset2:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])

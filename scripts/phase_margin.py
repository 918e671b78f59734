#!/usr/bin/env python3
# ============================================================================
# phase_margin.py   Loop phase margin from AC loop-gain sweeps
# ============================================================================
"""Read the loop-gain files of a run folder and print the worst phase margin.

fvf_loop_NAME.dat holds a loop gain from a voltage injection alone. A pair
fvf_vinj_NAME.dat and fvf_iinj_NAME.dat holds the voltage and current ratios
of a double injection at a high-impedance node, combined into the loop
inner_NAME. Each file is ngspice wrdata of complex values: frequency, real,
imaginary.
Usage: phase_margin.py [RUN_FOLDER]; RUN_FOLDER defaults to $SIGNOFF_DIR.
"""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from convresults import read_table  # noqa: E402

PATTERN = "fvf_loop_*.dat"
VOLTAGE_PATTERN = "fvf_vinj_*.dat"
CURRENT_PATTERN = "fvf_iinj_*.dat"
COLUMNS = 3

# a negative-feedback loop starts near 0 degrees; beyond this it is not one
START_PHASE_LIMIT_DEG = 60.0


class MarginError(Exception):
    pass


def load(path):
    """Frequency and complex loop gain from one wrdata file."""
    try:
        table = read_table(path, COLUMNS)
    except ValueError as error:
        raise MarginError(str(error)) from None
    if len(table) < 2:
        raise MarginError(f"{path}: fewer than two frequencies")
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MarginError(f"{path}: frequencies are not positive and rising")
    return frequency, table[:, 1] + 1j * table[:, 2]


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from the voltage ratio Tv = -vy/vx and the current ratio Ti = -iy/ix.

    vy and iy are taken on the side that drives the break, vx and ix on the
    side that it loads.
    """
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def load_pair(voltage_path, current_path):
    """Frequency and combined loop gain from a voltage and a current injection file."""
    frequency, voltage_ratio = load(voltage_path)
    current_frequency, current_ratio = load(current_path)
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-9):
        raise MarginError(f"{voltage_path} and {current_path} differ in frequency")
    return frequency, double_injection(voltage_ratio, current_ratio)


def crossings(frequency, loop):
    """(unity-gain frequency, phase margin in degrees) at every downward 0 dB crossing."""
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MarginError("the loop gain is zero at some frequency")
    gain_db = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > START_PHASE_LIMIT_DEG:
        raise MarginError(f"loop phase starts at {phase[0]:.1f} deg: not negative feedback")
    if gain_db[0] <= 0:
        raise MarginError("the loop gain is below 0 dB at the lowest frequency")
    if gain_db[-1] >= 0:
        raise MarginError("the loop gain is still above 0 dB at the highest frequency")

    # interpolate gain and phase linearly in log frequency
    log_frequency = np.log10(frequency)
    found = []
    for i in range(len(gain_db) - 1):
        if gain_db[i] > 0 >= gain_db[i + 1]:
            share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
            crossing = log_frequency[i] + share * (log_frequency[i + 1] - log_frequency[i])
            phase_at = phase[i] + share * (phase[i + 1] - phase[i])
            found.append((10 ** crossing, 180.0 + phase_at))
    return found


def worst_crossing(frequency, loop):
    """(phase margin, unity-gain frequency) of the crossing with the least margin."""
    found = crossings(frequency, loop)
    unity, margin = min(found, key=lambda pair: pair[1])
    return margin, unity


def loops_in(folder):
    """{loop name: (frequency, loop gain)} of every single file and injection pair."""
    loops = {}
    for path in sorted(glob.glob(os.path.join(folder, PATTERN))):
        loops[os.path.basename(path)[len("fvf_loop_"):-len(".dat")]] = load(path)
    voltage = {os.path.basename(path)[len("fvf_vinj_"):-len(".dat")]: path
               for path in glob.glob(os.path.join(folder, VOLTAGE_PATTERN))}
    current = {os.path.basename(path)[len("fvf_iinj_"):-len(".dat")]: path
               for path in glob.glob(os.path.join(folder, CURRENT_PATTERN))}
    if set(voltage) != set(current):
        alone = sorted(set(voltage) ^ set(current))
        raise MarginError(f"injection files without their pair: {', '.join(alone)}")
    for name in sorted(voltage):
        loops[f"inner_{name}"] = load_pair(voltage[name], current[name])
    return loops


def worst_margin(loops):
    """{loop name: (phase margin, unity-gain frequency)} and the worst name."""
    if not loops:
        raise MarginError("no loop-gain files")
    results = {}
    for name, (frequency, loop) in loops.items():
        try:
            results[name] = worst_crossing(frequency, loop)
        except MarginError as error:
            raise MarginError(f"{name}: {error}")
    worst = min(results, key=lambda name: results[name][0])
    return results, worst


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("phase_margin.py: no run folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        results, worst = worst_margin(loops_in(folder))
    except MarginError as error:
        print(f"phase_margin.py: {error}", file=sys.stderr)
        return 1

    for name in sorted(results):
        margin, unity = results[name]
        print(f"phase_margin_{name}_deg = {margin:.2f}")
        print(f"unity_gain_{name}_mhz = {unity / 1e6:.4g}")
    margin, unity = results[worst]
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_gain_mhz = {unity / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ============================================================================
# ramp_skew.py   Trim curve from held ramp samples
# ============================================================================

import os
import sys

import numpy as np

CODES = 64


class InputError(Exception):
    pass


def parse(path):
    cal, vgs, ch2, ron = [], [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            kind, values = fields[0], fields[1:]
            expected = {"cal": 3, "vgs": 5, "ch2": 4, "ron": 5}.get(kind)
            if expected is None or len(values) != expected:
                raise InputError(f"line {number} not understood: {line.strip()}")
            try:
                numbers = [float(v) for v in values]
            except ValueError:
                raise InputError(f"line {number} has a bad number: {line.strip()}")
            if not all(np.isfinite(numbers)):
                raise InputError(f"line {number} is not finite: {line.strip()}")
            {"cal": cal, "vgs": vgs, "ch2": ch2, "ron": ron}[kind].append(numbers)
    return cal, vgs, ch2, ron


def one(rows, what):
    if len(rows) != 1:
        raise InputError(f"expected one {what}, found {len(rows)}")
    return rows[0]


# ----------------------------------------------------------------------------
# Calibration: held voltage against ramp delay
# ----------------------------------------------------------------------------

def calibration(cal):
    rising = sorted((off, held) for direction, off, held in cal if direction > 0)
    offsets = np.array([r[0] for r in rising])
    held = np.array([r[1] for r in rising])
    if len(offsets) < 4 or len(set(offsets)) != len(offsets):
        raise InputError("calibration needs four or more distinct rising offsets")
    if 0.0 not in offsets:
        raise InputError("calibration has no rising ramp at offset 0")
    slope = np.diff(held)
    if not (np.all(slope > 0) or np.all(slope < 0)):
        raise InputError("held voltage is not monotonic in the ramp delay")
    fall = one([h for direction, off, h in cal if direction < 0 and off == 0.0],
               "falling calibration ramp at offset 0")
    pedestal = 0.5*(held[offsets == 0.0][0] + fall)
    fit = np.polyfit(held, offsets, min(3, len(held) - 1))
    margin = 0.1*(held.max() - held.min())
    low, high = held.min() - margin, held.max() + margin

    # a ramp delayed by d ps reads as a sample taken d ps early
    def instant(value):
        value = np.asarray(value)
        if np.any(value < low) or np.any(value > high):
            raise InputError("held voltage outside the calibrated range")
        return -np.polyval(fit, value)

    return instant, pedestal, held[offsets == 0.0][0]


# ----------------------------------------------------------------------------
# Channel 2 against channel 1
# ----------------------------------------------------------------------------

def trim_curve(ch2, instant, pedestal1, reference):
    rising = {}
    falling = {}
    for code, direction, held, vctrl in ch2:
        if code != int(code) or not 0 <= code < CODES:
            raise InputError(f"code {code} out of range")
        table = rising if direction > 0 else falling
        if int(code) in table:
            raise InputError(f"code {int(code)} appears twice")
        table[int(code)] = (held, vctrl)
    missing = [c for c in range(CODES) if c not in rising]
    if missing:
        raise InputError(f"no rising ramp for codes {missing}")
    if 0 not in falling or CODES - 1 not in falling:
        raise InputError("falling ramps at codes 0 and 63 are needed")
    if any(c not in rising for c in falling):
        raise InputError("a falling ramp without its rising ramp")

    # pedestal of each channel 2 code, interpolated between the falling runs
    both = sorted(falling)
    pedestals = [0.5*(rising[c][0] + falling[c][0]) for c in both]
    codes = np.arange(CODES)
    pedestal2 = np.interp(codes, both, pedestals)

    held = np.array([rising[c][0] for c in codes])
    vctrl = np.array([rising[c][1] for c in codes])
    shift = instant(held - pedestal2 + pedestal1) - instant(reference)
    return shift, vctrl


def local_slope(x, y):
    return np.polyfit(x, y, 1)[0]


# ----------------------------------------------------------------------------
# RC share of the sensitivity
# ----------------------------------------------------------------------------

# Ron, Vgs and the top-plate capacitance come from the bench's probe runs.
# 1/Ron = beta (Vgs - Vth) through those codes gives Vth and so Vov, and the
# RC term is k Ron C/Vov with k = dVgs/dVctrl. It is divided by the measured
# sensitivity, the slope of the shift against Vctrl over five codes at each end.
def rc_share(ron, shift, vctrl):
    if len(ron) < 2:
        raise InputError("Ron is needed at two codes or more")
    rows = {int(r[0]): r[1:] for r in ron}
    if 0 not in rows or CODES - 1 not in rows:
        raise InputError("Ron is needed at codes 0 and 63")
    resistance = np.array([r[0] for r in rows.values()])
    gate = np.array([r[1] for r in rows.values()])
    control = np.array([r[2] for r in rows.values()])
    if np.any(resistance <= 0):
        raise InputError("Ron not positive")
    beta, intercept = np.polyfit(gate, 1/resistance, 1)
    if beta <= 0:
        raise InputError("Ron does not fall with Vgs")
    threshold = -intercept/beta
    k = local_slope(control, gate)
    shares = {}
    for code, span in ((0, slice(0, 5)), (CODES - 1, slice(CODES - 5, CODES))):
        resistance_c, gate_c, _, capacitance = rows[code]
        overdrive = gate_c - threshold
        if overdrive <= 0:
            raise InputError(f"no overdrive at code {code}")
        rc_term = k*resistance_c*capacitance/overdrive*1e9
        total = local_slope(vctrl[span]*1e3, shift[span])
        shares[code] = rc_term/total if total > 0 else None
    return shares[0], shares[CODES - 1]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def figures(path):
    cal, vgs, ch2, ron = parse(path)
    if not cal or not ch2 or not vgs or not ron:
        raise InputError("calibration, channel 2, vgs or ron lines missing")
    instant, pedestal1, reference = calibration(cal)
    shift, vctrl = trim_curve(ch2, instant, pedestal1, reference)
    steps = np.diff(shift)
    share0, share63 = rc_share(ron, shift, vctrl)
    result = [
        ("shift_low_ps", shift.min()),
        ("shift_high_ps", shift.max()),
        ("step_max_ps", steps.max()),
        ("step_min_ps", steps.min()),
        ("vgs_max_v", max(max(row[1:]) for row in vgs)),
        ("mean_step_ps", (shift[-1] - shift[0])/(CODES - 1)),
        ("shift_code32_ps", shift[CODES // 2]),
    ]
    for name, share in (("rc_share_code0", share0), ("rc_share_code63", share63)):
        if share is None:
            print(f"{name} not printed: the sensitivity there is not positive",
                  file=sys.stderr)
        else:
            result.append((name, share))
    if steps.min() > 0:
        result.append(("step_ratio", steps.max()/steps.min()))
    else:
        print("step_ratio not printed: the trim curve is not monotonic",
              file=sys.stderr)
    return result


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "held.txt")
    try:
        result = figures(path)
    except (OSError, InputError, ValueError, np.linalg.LinAlgError) as error:
        print(f"ramp_skew: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

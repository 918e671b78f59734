# ============================================================================
# convresults.py   Converter results from ngspice run files
# ============================================================================

import os
import re

import numpy as np


def read_vcd(path):
    """{signal name: [(time in s, '0' or '1' or other)]} of a scalar VCD file."""
    names, changes, scale, time = {}, {}, None, 0.0
    with open(path) as stream:
        text = stream.read()
    if "$enddefinitions" not in text:
        raise ValueError(f"{path}: no VCD header")
    header, body = text.split("$enddefinitions", 1)
    unit = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not unit:
        raise ValueError(f"{path}: no timescale")
    scale = int(unit[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[unit[2]]
    for code, name in re.findall(r"\$var\s+\w+\s+\d+\s+(\S+)\s+(\S+)(?:\s+\[\d+\])?\s+\$end", header):
        names[code] = name
        changes[name] = []
    if not names:
        raise ValueError(f"{path}: no signals")
    for word in body.split()[1:]:
        if word.startswith("$"):
            continue
        if word[0] == "#":
            time = int(word[1:]) * scale
        elif word[0] in "01xXzZuU" and word[1:] in names and time is not None:
            changes[names[word[1:]]].append((time, word[0]))
        else:
            raise ValueError(f"{path}: cannot read {word!r}")
    return changes


def value_at(history, time):
    """The value a signal holds after every change at or before time."""
    value = None
    for when, level in history:
        if when > time:
            break
        value = level
    return value


def read_results(path, channels=(1, 2)):
    """[(time, channel, code)] at every rising edge of each channel's valid."""
    changes = read_vcd(path)
    results = []
    for channel in channels:
        valid = next((history for name, history in changes.items() if name.endswith(f"valid{channel}")), None)
        bits = {int(match[1]): history for name, history in changes.items()
                if (match := re.search(rf"code{channel}_(\d)$", name))}
        if valid is None or sorted(bits) != list(range(10)):
            raise ValueError(f"{path}: valid{channel} or a bit of code{channel} is missing")
        previous = "0"
        for time, level in valid:
            if level == "1" and previous == "0":
                levels = [value_at(bits[bit], time) for bit in range(10)]
                if any(level not in ("0", "1") for level in levels):
                    raise ValueError(f"{path}: code{channel} is unknown at {time:.4g} s")
                results.append((time, channel, sum(int(level) << bit for bit, level in enumerate(levels))))
            previous = level
    return results


def read_table(path, columns):
    """Rows of finite numbers, each exactly columns wide, as an array. Blank lines are skipped."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    table = np.array(rows).reshape(-1, columns)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: value is not finite")
    return table


def read_analog(path, vectors):
    """Time and each vector of an ngspice wrdata file, which pairs a time column with every vector."""
    data = read_table(path, 2 * vectors)
    if data.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two time points")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(vectors)]


def rising_edges(times, values, threshold):
    """Times at which values cross threshold going up, by linear interpolation."""
    below = values[:-1] < threshold
    above = values[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return list(times[index] + fraction * (times[index + 1] - times[index]))

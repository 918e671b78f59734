#!/usr/bin/env python3
# ============================================================================
# logic_delays.py   XSPICE delays of the SAR logic from Liberty corners
# ============================================================================
"""Write the gate-netlist delays of each converter corner as TOML.

Usage:
  logic_delays.py LIBERTY_DIR OUT.toml [ROUTED.toml]

Each arc is read from the kit's Liberty at the file named in CORNERS, with
bilinear interpolation in input slew and load, as the worst over the arc's
timing groups and related pins. With ROUTED.toml (scripts/routed_delays.py), the models that
it holds for a corner replace the Liberty estimates. scripts/logic_netlist.py
turns these into XSPICE models.
"""

import os
import re
import sys
import textwrap
import tomllib

LIBRARY = "sky130_fd_sc_hd"

# ss at 1.60 V is the only slow file that covers the 1.7 V supply; ff at
# 100 C and 1.95 V is the nearest to 85 C and 1.9 V. The crossed corners,
# run outside CI, take the nearest file on the slow side.
CORNERS = {
    "tt":             "tt_025C_1v80",
    "ss_cold":        "ss_n40C_1v60",
    "ff_hot":         "ff_100C_1v95",
    "ss_hot_low":     "ss_100C_1v60",
    "ff_hot_low":     "ff_100C_1v65",
    "ff_cold_high":   "ff_n40C_1v95",
    "ss_cold_rc_low": "ss_n40C_1v60",
    "ff_hot_rc_high": "ff_100C_1v95",
}

# loads in pF
INTERNAL_LOAD = 0.005
# MSB driver of the DAC (16 um and 2 um gates), its route and the hold gate
DAC_LOAD = 0.037
# comparator clock buffer (2 um and 1 um gates) and its route
CLOCK_LOAD = 0.010
# ten set gates and their route
DECISION_LOAD = 0.027
# one input of a drive gate and its route
DRIVE_INPUT_LOAD = 0.010
# the set gates of both sides of a bit and their route
ENABLE_LOAD = 0.007
# the enable delay of a bit, next to its clock gate
GATED_LOAD = 0.004
# the comparator clock gate behind its own clock buffer
GATE_CLOCK_LOAD = 0.006

# 100 ps 0-100% clk edge of the benches, as a 20-80% slew in ns
CLOCK_SLEW = 0.06

# model: cell, output pin, related pins, load, input slew (None: internal).
# The kit cells that the RTL places are filed under their own names, each at
# the load of its place in the bit path. A reset only ever pulls Q low.
ARCS = {
    "inv":             ("inv_1",           "Y",    ("A",),       INTERNAL_LOAD,    None),
    "and":             ("and2_1",          "X",    ("A",),       INTERNAL_LOAD,    None),
    "nand":            ("nand2_1",         "Y",    ("A",),       INTERNAL_LOAD,    None),
    "or":              ("or2_1",           "X",    ("A",),       INTERNAL_LOAD,    None),
    "nor":             ("nor2_1",          "Y",    ("A",),       INTERNAL_LOAD,    None),
    "xor":             ("xor2_1",          "X",    ("A",),       INTERNAL_LOAD,    None),
    "xnor":            ("xnor2_1",         "Y",    ("A",),       INTERNAL_LOAD,    None),
    "flop_clock":      ("dfrtp_1",         "Q",    ("CLK",),     INTERNAL_LOAD,    CLOCK_SLEW),
    "flop_reset":      ("dfrtp_1",         "Q",    ("RESET_B",), INTERNAL_LOAD,    None),
    "clkinv_2":        ("clkinv_2",        "Y",    ("A",),       DECISION_LOAD,    None),
    "nand2_1":         ("nand2_1",         "Y",    ("A", "B"),   DRIVE_INPUT_LOAD, None),
    "nand3_1":         ("nand3_1",         "Y",    ("A", "B", "C"), DRIVE_INPUT_LOAD, None),
    "nand2_4":         ("nand2_4",         "Y",    ("A", "B"),   DAC_LOAD,         None),
    "dlclkp_1":        ("dlclkp_1",        "GCLK", ("CLK",),     GATED_LOAD,       CLOCK_SLEW),
    "clkdlybuf4s50_1": ("clkdlybuf4s50_1", "X",    ("A",),       ENABLE_LOAD,      None),
    "clkbuf_4":        ("clkbuf_4",        "X",    ("A",),       GATE_CLOCK_LOAD,  CLOCK_SLEW),
    "dlclkp_4":        ("dlclkp_4",        "GCLK", ("CLK",),     CLOCK_LOAD,       CLOCK_SLEW),
}


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def cell_text(text, cell):
    """The braced body of one cell."""
    match = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    if not match:
        raise ValueError(f"cell {cell} is not in the Liberty file")
    return braced(text, match.end())


def braced(text, start):
    depth, index = 1, start
    while depth:
        if index >= len(text):
            raise ValueError("unbalanced braces in the Liberty file")
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    return text[start:index - 1]


def groups(text, kind):
    """(argument, body) of each group of a kind at any depth."""
    found = []
    for match in re.finditer(rf'\b{kind}\s*\(\s*"?([^")]*)"?\s*\)\s*\{{', text):
        found.append((match[1], braced(text, match.end())))
    return found


def table(body, name):
    """Indices and values of the first table of a name, or None where there is none."""
    for _, inner in groups(body, name):
        rows = re.search(r"values\s*\(([^)]*)\)", inner, re.S)
        index_1 = re.search(r'index_1\s*\(\s*"([^"]+)"', inner)
        index_2 = re.search(r'index_2\s*\(\s*"([^"]+)"', inner)
        if not (rows and index_1 and index_2):
            raise ValueError(f"table {name} lacks its indices or values")
        values = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', rows[1])]
        index_1 = [float(value) for value in index_1[1].split(",")]
        index_2 = [float(value) for value in index_2[1].split(",")]
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise ValueError(f"table {name} does not match its indices")
        return index_1, index_2, values
    return None


def interpolate(grid, slew, load):
    """Bilinear in slew (index_1) and load (index_2), extrapolated at the ends."""
    index_1, index_2, values = grid

    def bracket(axis, x):
        upper = next((i for i in range(1, len(axis)) if axis[i] >= x), len(axis) - 1)
        return upper - 1, upper, (x - axis[upper - 1]) / (axis[upper] - axis[upper - 1])

    i0, i1, u = bracket(index_1, slew)
    j0, j1, v = bracket(index_2, load)
    low = values[i0][j0] + v * (values[i0][j1] - values[i0][j0])
    high = values[i1][j0] + v * (values[i1][j1] - values[i1][j0])
    return low + u * (high - low)


def arc(text, cell, pin, related, slew, load, needs=("cell_rise", "cell_fall")):
    """Output delays and slews in ns of one arc, worst over its timing groups."""
    body = cell_text(text, f"{LIBRARY}__{cell}")
    for name, pin_body in groups(body, "pin"):
        if name != pin:
            continue
        result = {}
        for _, timing in groups(pin_body, "timing"):
            if not re.search(rf'related_pin\s*:\s*"{related}"', timing):
                continue
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                grid = table(timing, key)
                if grid:
                    result[key] = max(result.get(key, 0.0), interpolate(grid, slew, load))
        if not set(needs) <= result.keys():
            raise ValueError(f"{cell}: no {' and '.join(needs)} from {related} to {pin}")
        return result
    raise ValueError(f"{cell}: no pin {pin}")


# ----------------------------------------------------------------------------
# Corner delays
# ----------------------------------------------------------------------------

def corner_delays(text):
    """{model: {rise, fall, rise_slew, fall_slew}} in ps."""
    # internal slew: an inverter at the internal load, fed by its own slew
    slew = 0.1
    for _ in range(3):
        inverter = arc(text, "inv_1", "Y", "A", slew, INTERNAL_LOAD)
        slew = (inverter["rise_transition"] + inverter["fall_transition"]) / 2
    delays = {}
    for model, (cell, pin, related_pins, load, fixed_slew) in ARCS.items():
        found = {}
        for related in related_pins:
            if related == "RESET_B":
                one = arc(text, cell, pin, related, fixed_slew or slew, load, ("cell_fall", "fall_transition"))
                one["cell_rise"], one["rise_transition"] = one["cell_fall"], one["fall_transition"]
            else:
                one = arc(text, cell, pin, related, fixed_slew or slew, load,
                          ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
            for key, value in one.items():
                found[key] = max(found.get(key, 0.0), value)
        delays[model] = {
            "rise_ps": round(1e3 * found["cell_rise"], 1),
            "fall_ps": round(1e3 * found["cell_fall"], 1),
            "rise_slew_ps": round(1e3 * found["rise_transition"], 1),
            "fall_slew_ps": round(1e3 * found["fall_transition"], 1),
        }
    return delays


def routed_models(path):
    """{corner: {model: values}} of a routed delays file, checked against CORNERS."""
    with open(path, "rb") as stream:
        corners = tomllib.load(stream)
    if set(corners) != set(CORNERS):
        raise ValueError(f"{path} has corners {sorted(corners)}, not those of CORNERS")
    found = {}
    for corner, entry in corners.items():
        if entry.get("liberty") != f"{LIBRARY}__{CORNERS[corner]}.lib":
            raise ValueError(f"{path}: corner {corner} was timed with {entry.get('liberty')}")
        models = {key: value for key, value in entry.items() if key != "liberty"}
        for model, values in models.items():
            if (model not in ARCS or not isinstance(values, dict)
                    or set(values) != {"rise_ps", "fall_ps", "rise_slew_ps", "fall_slew_ps"}):
                raise ValueError(f"{path}: corner {corner} has an unusable entry {model}")
        found[corner] = models
    return found


def merge(delays, routed):
    """Put the routed models in place of the Liberty ones; their names, sorted."""
    for corner, models in routed.items():
        delays[corner].update(models)
    return sorted({model for models in routed.values() for model in models})


def corner_tables(delays, sources):
    """TOML lines of one table a corner, a model a line."""
    lines = []
    for corner, models in delays.items():
        lines += [f"[{corner}]", f'liberty = "{sources[corner]}"', ""]
        for model, values in models.items():
            fields = ", ".join(f"{key} = {value}" for key, value in values.items())
            lines.append(f"{model:<15} = {{{fields}}}")
        lines.append("")
    return lines


def write(delays, sources, path, routed_names=(), routed_path=None):
    lines = ["# " + "=" * 76,
             f"# {os.path.basename(path)}   XSPICE logic delays per corner",
             "# " + "=" * 76,
             "",
             "# Generated by scripts/logic_delays.py from the sky130_fd_sc_hd Liberty",
             "# files named below. Edit the generator, not this file."]
    if routed_names:
        note = f"The models {', '.join(routed_names)} are those of the routed design, from {routed_path}."
        lines += ["# " + line for line in textwrap.wrap(note, 74)]
    lines.append("")
    lines += corner_tables(delays, sources)
    with open(path, "w") as stream:
        stream.write("\n".join(lines))


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    routed = routed_models(argv[3]) if len(argv) == 4 else {}
    delays, sources = {}, {}
    for corner, name in CORNERS.items():
        sources[corner] = f"{LIBRARY}__{name}.lib"
        with open(os.path.join(argv[1], sources[corner])) as stream:
            delays[corner] = corner_delays(stream.read())
    names = merge(delays, routed)
    write(delays, sources, argv[2], names, argv[3] if routed else None)


if __name__ == "__main__":
    main(sys.argv)

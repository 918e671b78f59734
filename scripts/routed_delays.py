#!/usr/bin/env python3
# ============================================================================
# routed_delays.py   Routed SAR logic delays for the converter benches
# ============================================================================
"""Write the routed delays of each converter corner as TOML.

Usage:
  routed_delays.py LIBERTY_DIR RESULTS_DIR OUT.toml

RESULTS_DIR holds the flow's 6_final.odb, 6_final.sdc and 6_final.spef.
OpenROAD times them once for each corner of logic_delays.CORNERS with
flow/routed_delays.tcl, and each model takes the slower of the two channels.
The XSPICE gates have no clock tree, so each model that the clock drives
carries the tree ahead of it: clkbuf_4 from the clk port to the comparator
gate's clock pin, dlclkp_4 from there to the comparator clock port, dlclkp_1
from the clk port to the MSB enable delay, flop_clock from the clk port to the
code MSB port. The enable delay, the decision inverter and the set and drive
gates of the MSB are arcs with the wire behind them. scripts/logic_delays.py
puts them in place of its Liberty estimates.
"""

import json
import os
import subprocess
import sys
import tempfile

import logic_delays

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "flow", "routed_delays.tcl")

CHANNELS = (1, 2)
EDGES = ("rise", "fall")
ARC_MODELS = ("clkdlybuf4s50_1", "clkinv_2", "nand2_1", "nand2_4")

# report: endpoint, then each model with the pins that bound it (None: the
# path's start at the clk port or its end)
PATHS = {
    "clock": ("comp_clk{channel}", {"clkbuf_4": (None, "channel{channel}.comparator_gate/CLK"),
                                    "dlclkp_4": ("channel{channel}.comparator_gate/CLK", None)}),
    "enable": ("dac{channel}_p[8]", {"dlclkp_1": (None, "channel{channel}.decision[9].bit_delay/A")}),
    "flop_clock": ("code{channel}[9]", {"flop_clock": (None, None)}),
}


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def path_pins(text, endpoint):
    """[(pin, arrival, slew)] in s of one JSON path report, which must start at the clk port."""
    try:
        checks = json.loads(text)["checks"]
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"path report to {endpoint} is not OpenSTA JSON: {error}") from None
    if len(checks) != 1:
        raise ValueError(f"path report to {endpoint} holds {len(checks)} paths")
    check = checks[0]
    if check.get("endpoint") != endpoint:
        raise ValueError(f"path report to {endpoint} ends at {check.get('endpoint')}")
    pins = [(pin["pin"], pin["arrival"], pin["slew"])
            for pin in check.get("source_clock_path", []) + check.get("source_path", [])]
    if not pins or pins[0][0] != "clk":
        raise ValueError(f"path to {endpoint} does not start at the clk port")
    return pins


def between(pins, first, last, endpoint):
    """Delay in ns from pin first to pin last (None: the path's start or end) and the slew at last."""
    names = [pin for pin, _, _ in pins]
    for name in (first, last):
        if name is not None and name not in names:
            raise ValueError(f"path to {endpoint} does not pass {name}")
    start = pins[0] if first is None else pins[names.index(first)]
    end = pins[-1] if last is None else pins[names.index(last)]
    return 1e9 * (end[1] - start[1]), 1e9 * end[2]


def path_delay(text, endpoint):
    """Delay and slew in ns at the endpoint of one JSON path report, from its clock edge at the clk port."""
    return between(path_pins(text, endpoint), None, None, endpoint)


def arc_delays(text):
    """{model: {(channel, edge): (delay, slew)}} in ns from the arc lines of routed_delays.tcl."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 5 or words[0] not in ARC_MODELS or not words[1].isdigit() or words[2] not in EDGES:
            raise ValueError(f"unparsed arc line {line!r}")
        key = (int(words[1]), words[2])
        if key in found.setdefault(words[0], {}):
            raise ValueError(f"arc line for {words[0]} channel {key[0]} {key[1]} appears twice")
        found[words[0]][key] = (float(words[3]), float(words[4]))
    missing = [model for model in ARC_MODELS if model not in found]
    if missing:
        raise ValueError(f"no arc lines for {', '.join(missing)}")
    return found


def slower(values):
    """Rise, fall and slews in ps from {(channel, edge): (delay, slew)} in ns, the slower channel of each."""
    rows = {}
    for edge in EDGES:
        rows[edge] = [values.get((channel, edge)) for channel in CHANNELS]
        if None in rows[edge]:
            raise ValueError(f"a channel has no {edge} delay")
        for delay, slew in rows[edge]:
            if not (0 < delay < 20 and 0 < slew < 5):
                raise ValueError(f"{edge} delay {delay} ns or slew {slew} ns out of range")
    model = {f"{edge}_ps": round(1e3 * max(delay for delay, _ in rows[edge]), 1) for edge in EDGES}
    model.update({f"{edge}_slew_ps": round(1e3 * max(slew for _, slew in rows[edge]), 1) for edge in EDGES})
    return model


def corner_models(folder):
    """{model: values} from the reports of one corner in folder."""
    values = {}
    for report, (pattern, models) in PATHS.items():
        for channel in CHANNELS:
            endpoint = pattern.format(channel=channel)
            for edge in EDGES:
                path = os.path.join(folder, f"{report}.{channel}.{edge}.json")
                if not os.path.isfile(path):
                    raise ValueError(f"missing report {path}")
                with open(path) as stream:
                    pins = path_pins(stream.read(), endpoint)
                for model, (first, last) in models.items():
                    first, last = (None if name is None else name.format(channel=channel) for name in (first, last))
                    values.setdefault(model, {})[(channel, edge)] = between(pins, first, last, endpoint)
    path = os.path.join(folder, "arcs.txt")
    if not os.path.isfile(path):
        raise ValueError(f"missing report {path}")
    with open(path) as stream:
        values.update(arc_delays(stream.read()))
    return {model: slower(values[model]) for model in sorted(values)}


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def time_corner(liberty, results, folder):
    environment = dict(os.environ, ROUTED_LIBERTY=liberty, ROUTED_RESULTS=results, ROUTED_OUT=folder)
    done = subprocess.run(["openroad", "-no_init", "-exit", SCRIPT], env=environment,
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise ValueError(f"OpenROAD failed at {os.path.basename(liberty)}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def write(delays, sources, path):
    lines = ["# " + "=" * 76,
             f"# {os.path.basename(path)}   Routed SAR logic delays per corner",
             "# " + "=" * 76,
             "",
             "# Generated by scripts/routed_delays.py from the routed design of",
             "# flow/run.sh, without derates. Edit the generator, not this file.",
             ""]
    lines += logic_delays.corner_tables(delays, sources)
    with open(path, "w") as stream:
        stream.write("\n".join(lines))


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    liberty_dir, results, out = argv[1:]
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            sys.exit(f"routed_delays: no {name} in {results}")
    delays, sources = {}, {}
    try:
        for corner, name in logic_delays.CORNERS.items():
            sources[corner] = f"{logic_delays.LIBRARY}__{name}.lib"
            liberty = os.path.join(liberty_dir, sources[corner])
            if not os.path.isfile(liberty):
                raise ValueError(f"no Liberty file {liberty}")
            with tempfile.TemporaryDirectory() as folder:
                time_corner(liberty, os.path.abspath(results), folder)
                delays[corner] = corner_models(folder)
    except ValueError as error:
        sys.exit(f"routed_delays: {error}")
    write(delays, sources, out)


if __name__ == "__main__":
    main(sys.argv)

#!/usr/bin/env python3
# ============================================================================
# skew32.py   Channel 2 shift at code 32, one mismatch sample
# ============================================================================
"""Usage: skew32.py [--group NAME] [--kick]

With --kick, the other channel samples a flat input 50 ns before the
measured edge, as in the converter, so the kick of its discharge enable on
the shared bias line is in the shift.

With --group, every device outside the group keeps its nominal values: its
mismatch draw is divided by a multiplier of 1e12. The draws of the group's
own devices are those of the whole run, because every device still draws in
the same order.
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench as mb  # noqa: E402
import ramp_skew  # noqa: E402

# The trim bench with the code sweep, the Ron and the stress runs left out,
# and one residual run at code 32. The calibration keeps two rising ramps of
# channel 1, 100 ps either side of the residual runs' ramp: the skew at code
# 32 lies within a few ps of it, where the held voltage is linear in the
# delay, so their secant gives the slope. The residual runs bring their own
# pedestals.
REPLACE = [(".csparam residual_code_a = -1", ".csparam residual_code_a = 32"),
           (".csparam ron_runs = 1", ".csparam ron_runs = 0"),
           (".csparam stress_runs = 1", ".csparam stress_runs = 0"),
           ("while run < 66", "while run < 0"),
           ("let offsets = (vector(5) - 2)*100p", "let offsets = (2*vector(2) - 1)*100p"),
           ("while i < 6", "while i < 2")]
SPAN_PS = 100.0

# Every edge 50 ns later, and the idle channel's clock pulsing from 1 ns, so
# that it samples the flat input at 26.05 ns. The time grid moves with the
# measured edge, and a second grid follows the idle channel's discharge.
KICK = [("let edge   = 26.05n", "let edge   = 76.05n"),
        ("let first  = 1n", "let first  = 51n"),
        ("let never  = 1", "let never  = 1n"),
        (".param grid_shift = 0", ".param grid_shift = 50n"),
        ("        let shift = 0\n", "        let shift = 50n\n"),
        ("let shift = skew*1e-12", "let shift = 50n + skew*1e-12"),
        ("rgrid    grid     0        1meg",
         "rgrid    grid     0        1meg\n"
         "vgrid2   grid2    0        pwl(0 0 25.500n 1m 25.800n 0 26.100n 1m 26.125n 0 26.150n 1m"
         " 26.175n 0 26.200n 1m 26.225n 0 26.250n 1m 26.300n 0 26.350n 1m 26.400n 0 26.450n 1m"
         " 26.500n 0 26.700n 1m 27.000n 0 27.500n 1m 28.000n 0)\n"
         "rgrid2   grid2    0        1meg")]

# device groups of the sampler, by leaf cell and schematic device name; a
# whole cell of the trim DAC is named alone
GROUPS = {
    "all":       None,
    "reference": {"bootsw": {"MREF", "MCS", "RB", "CVB"}, "dref": None},
    "clock":     {"bootsw": {"MI1P", "MI1N", "MI2P", "MI2N", "MI3P", "MI3N"}},
    "enable":    {"bootsw": {"MK"}},
    "gate":      {"bootsw": {"MGU", "MTOP"}},
    "discharge": {"bootsw": {"MSW", "MCAS"}},
    "switch":    {"bootsw": {"MS", "MD"}},
    "boost":     {"bootsw": {"CB"}},
    "buffers":   {"fvf": None, "rstring": None, "tapmux": None},
    "rest":      "rest",
}

OFF = "1e12"
DEVICE = re.compile(r"^(x\S+)\s+(.*)$", re.IGNORECASE)


class GroupError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def joined(text):
    """Lines of a netlist with their continuation lines joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_device(line):
    """(name, nets, model) of an X line whose model is a kit device."""
    fields = [f for f in line.split() if "=" not in f]
    models = [i for i, f in enumerate(fields) if f.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        return None
    index = models[0]
    return fields[0], fields[1:index], fields[index]


def key(nets, model):
    """Terminals that identify a device whatever the order of drain and source."""
    if "res_" in model:
        return ("res",)
    if "cap_" in model:
        return (model, frozenset(nets[:2]))
    drain, gate, source, body = nets[:4]
    return (model, gate, frozenset((drain, source)), body)


def leaf_devices(path):
    """{device name: (nets, model)} of a netlisted leaf cell."""
    with open(path) as stream:
        text = stream.read()
    devices = {}
    for line in joined(text):
        if not DEVICE.match(line) or line.startswith("**"):
            continue
        found = split_device(line)
        if found:
            name, nets, model = found
            devices[name[1:].upper() if name[0] in "xX" else name.upper()] = (nets, model)
    if not devices:
        raise GroupError(f"{path}: no kit devices")
    return devices


def sampler_map(sampler_path, leaf_folder):
    """{terminal key: (cell, device)} of every device in the sampler schematic."""
    with open(sampler_path) as stream:
        text = stream.read()
    body = re.search(r"(?ms)^\.subckt sampler\b.*?^\.ends", text)
    if not body:
        raise GroupError(f"{sampler_path}: no sampler subcircuit")
    mapping = {}
    for line in joined(body.group(0))[1:-1]:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        instance, cell, nets = fields[0].lower(), fields[-1], fields[1:-1]
        path = os.path.join(leaf_folder, f"{cell}.spice")
        with open(path) as stream:
            ports = re.search(r"(?m)^\*\*\.subckt \S+ (.*)$|^\.subckt \S+ (.*)$", stream.read())
        if not ports:
            raise GroupError(f"{path}: no subcircuit line")
        names = (ports.group(1) or ports.group(2)).split()
        if len(names) != len(nets):
            raise GroupError(f"{sampler_path}: {instance} has {len(nets)} nets for {len(names)} ports")
        outer = dict(zip(names, nets))
        for device, (inner, model) in leaf_devices(path).items():
            nets_out = [outer.get(n, f"{instance}_{n}") for n in inner]
            mapping[key(nets_out, model)] = (cell, device)
    return mapping


def in_group(group, cell, device):
    spec = GROUPS[group]
    if spec is None:
        return True
    if spec == "rest":
        return not any(in_group(other, cell, device) for other in GROUPS
                       if GROUPS[other] not in (None, "rest"))
    if cell not in spec:
        return False
    return spec[cell] is None or device in spec[cell]


def mask(text, group, mapping):
    """The cells' netlist with the mismatch of every device outside the group off."""
    if group not in GROUPS:
        raise GroupError(f"unknown group {group}; known: {', '.join(GROUPS)}")
    out = []
    cell = None
    seen = set()
    for line in joined(text):
        start = re.match(r"^\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start:
            cell = start.group(1)
        elif re.match(r"^\.ends", line, re.IGNORECASE):
            cell = None
        found = split_device(line) if cell and DEVICE.match(line) else None
        if not found:
            out.append(line)
            continue
        name, nets, model = found
        if cell == "sampler" and len(set(nets)) == 1:
            # a dummy with every terminal on one net, which LVS drops too
            out.append(line)
            continue
        if cell == "sampler":
            terminals = key(nets, model)
            where = mapping.get(terminals)
            if where is None:
                raise GroupError(f"extracted {name} ({model} on {' '.join(nets)}) matches no "
                                 "schematic device")
            seen.add(terminals)
            keep = in_group(group, *where)
        else:
            keep = in_group(group, cell, name[1:].upper())
        if not keep:
            if re.search(r"\bmult=\S+", line):
                line = re.sub(r"\bmult=\S+", f"mult={OFF}", line)
            else:
                line += f" mult={OFF}"
        out.append(line)
    missing = set(mapping) - seen
    if seen and missing:
        names = sorted({mapping[terminals] for terminals in missing})
        raise GroupError(f"schematic devices with no extracted match: {names}")
    return "\n".join(out)


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def secant(cal):
    """Instant in ps against held voltage, from the rising ramps at -100 and
    +100 ps: a ramp delayed by d ps reads as a sample taken d ps early."""
    rising = {round(offset, 3): held for direction, offset, held in cal if direction > 0}
    if sorted(rising) != [-SPAN_PS, SPAN_PS] or len(rising) != len(cal):
        raise ramp_skew.InputError("calibration needs one rising ramp at -100 ps "
                                   "and one at +100 ps, and nothing else")
    slope = (rising[SPAN_PS] - rising[-SPAN_PS])/(2*SPAN_PS)
    if slope == 0:
        raise ramp_skew.InputError("held voltage does not move with the ramp delay")
    middle = 0.5*(rising[SPAN_PS] + rising[-SPAN_PS])

    def instant(value):
        return -(value - middle)/slope

    return instant


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="channel 2 shift at code 32")
    parser.add_argument("--group", default="all", choices=sorted(GROUPS))
    parser.add_argument("--kick", action="store_true")
    args = parser.parse_args(argv)
    env = mb.environment()
    folder = os.path.join(env["SIGNOFF_DIR"], "skew32")
    os.makedirs(folder, exist_ok=True)
    netlist = env["SIGNOFF_NETLIST"]
    if args.group != "all":
        with open(netlist) as stream:
            text = stream.read()
        mapping = sampler_map("spice/sampler.spice", "build/xschem")
        netlist = os.path.join(folder, "cells_masked.spice")
        with open(netlist, "w") as stream:
            stream.write(mask(text, args.group, mapping))
    replace = REPLACE + (KICK if args.kick else [])
    mb.ngspice(mb.compose("bench/trim.sp", folder, env["SIGNOFF_HEADER"], netlist,
                          os.getcwd(), replace))
    cal, _, _, _ = ramp_skew.parse(os.path.join(folder, "held.txt"))
    try:
        measure = secant(cal)
    except ramp_skew.InputError as error:
        raise mb.BenchError(f"skew32: {error}")
    left = mb.residuals(os.path.join(folder, "residual.txt"), measure)
    if list(left) != [(32, 0.0)]:
        raise mb.BenchError(f"skew32: residual runs {sorted(left)} instead of code 32 alone")
    print(f"shift_ps = {left[(32, 0.0)]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (mb.BenchError, GroupError, OSError, ValueError) as error:
        print(f"skew32: {error}", file=sys.stderr)
        sys.exit(1)

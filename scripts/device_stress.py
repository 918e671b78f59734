#!/usr/bin/env python3
# ============================================================================
# device_stress.py   Worst terminal voltages of every bootsw device
# ============================================================================
"""Usage: device_stress.py [options] RAW ...

Each RAW is an ngspice rawfile (a name or a glob, in the run folder) of a
run that saved every node. The devices come from the netlisted schematic of
the switch, and each instance of it in the sampler that the run probed is
judged.
"""

import argparse
import glob
import os
import re
import sys

import numpy as np

# Gate-bulk is left out: the sampling device's gate rides at the input plus
# Vctrl over a grounded bulk by design, and its channel then shields the oxide.
PAIRS = (("gate-source", "g", "s"), ("gate-drain", "g", "d"), ("drain-source", "d", "s"))
MOSFET = re.compile(r"(?i)sky130_fd_pr__([np])fet_(\w+)")
RATED = re.compile(r"(?i)^01v8(_lvt|_hvt)?$")


class StressError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def logical_lines(path):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}")
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_cell(path, cell):
    """(ports, devices) of one subcircuit, each device (name, kind, model, {d g s b: net}).

    xschem writes the top cell of a netlisted schematic with its .subckt and
    .ends lines commented out, so those are read too.
    """
    ports, devices, inside = None, [], False
    for line in logical_lines(path):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head in (".subckt", "**.subckt") and len(words) > 1 and words[1].lower() == cell.lower():
            if ports is not None:
                raise StressError(f"{path}: {cell} is defined twice")
            ports, inside = [word.lower() for word in words[2:] if "=" not in word], True
            continue
        if head in (".ends", "**.ends"):
            inside = False
            continue
        if not inside or head.startswith("*") or head.startswith("."):
            continue
        if head[0] in "xm":
            nets = [word for word in words[1:] if "=" not in word]
            model = next((word for word in nets if MOSFET.fullmatch(word)), None)
            if model:
                terminals = nets[:nets.index(model)]
                if len(terminals) != 4:
                    raise StressError(f"{path}: {words[0]} has {len(terminals)} terminals, 4 needed")
                kind = MOSFET.fullmatch(model).group(1).lower()
                devices.append((words[0], kind, model.lower(),
                                dict(zip("dgsb", (net.lower() for net in terminals)))))
    if ports is None:
        raise StressError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise StressError(f"{path}: {cell} holds no MOSFET")
    return ports, devices


def read_instances(path, parent, cell):
    """(ports of parent, {instance: {port of cell: net of parent}})."""
    ports, found, inside = None, {}, False
    for line in logical_lines(path):
        words = [word for word in line.split() if "=" not in word]
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == parent.lower():
            ports, inside = [word.lower() for word in words[2:]], True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and words[-1].lower() == cell.lower():
            found[head] = [word.lower() for word in words[1:-1]]
    if ports is None:
        raise StressError(f"{path}: no subcircuit {parent}")
    if not found:
        raise StressError(f"{path}: {parent} holds no {cell}")
    return ports, found


def read_bench_instance(path, instance, cell):
    """The nets of the bench that the instance's ports are on, in port order."""
    found = []
    for line in logical_lines(path):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 2 and words[0].lower() == instance.lower() and words[-1].lower() == cell.lower():
            found.append([word.lower() for word in words[1:-1]])
    if len(found) != 1:
        raise StressError(f"{path}: {instance} of {cell} found {len(found)} times")
    return found[0]


# ----------------------------------------------------------------------------
# Rawfiles
# ----------------------------------------------------------------------------

def read_raw(path):
    """(names in lower case, without v(), table with one column a vector) of a real rawfile."""
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}")
    marker = re.search(rb"(?m)^(Binary|Values):\n", data)
    if not marker:
        raise StressError(f"{path}: not an ngspice rawfile")
    header = data[:marker.start()].decode(errors="replace")
    if header.count("Plotname:") != 1:
        raise StressError(f"{path}: one plot expected")
    flags = re.search(r"(?m)^Flags:\s*(.*)$", header)
    if not flags or "complex" in flags.group(1) or "real" not in flags.group(1):
        raise StressError(f"{path}: real data expected")
    try:
        count = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", header).group(1))
        points = int(re.search(r"(?m)^No\. Points:\s*(\d+)", header).group(1))
    except AttributeError:
        raise StressError(f"{path}: no variable or point count")
    listing = header.split("Variables:\n", 1)
    rows = [line.split() for line in listing[1].split("\n") if line.strip()] if len(listing) == 2 else []
    if len(rows) != count or any(len(row) < 3 or row[0] != str(index) for index, row in enumerate(rows)):
        raise StressError(f"{path}: the variable list does not match its count")
    names = [re.sub(r"^v\((.*)\)$", r"\1", row[1].lower()) for row in rows]
    body = data[marker.end():]
    if marker.group(1) == b"Binary":
        if len(body) != 8*count*points:
            raise StressError(f"{path}: {len(body)} bytes of data, {8*count*points} expected")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        try:
            words = [float(word) for word in body.split()]
        except ValueError:
            raise StressError(f"{path}: a value is not a number")
        if len(words) != (count + 1)*points:
            raise StressError(f"{path}: {len(words)} values, {(count + 1)*points} expected")
        table = np.array(words).reshape(points, count + 1)[:, 1:]
    if points < 2 or not np.all(np.isfinite(table)):
        raise StressError(f"{path}: too few points or a value that is not finite")
    if names[0] != "time" or np.any(np.diff(table[:, 0]) <= 0):
        raise StressError(f"{path}: time is not the first vector or does not increase")
    return names, table


def write_raw(path, names, table):
    """A binary rawfile of the given vectors, time first, as ngspice writes one."""
    header = ("Title: bootsw nets kept by device_stress.py\nDate: \nPlotname: Transient Analysis\n"
              f"Flags: real\nNo. Variables: {len(names)}\nNo. Points: {len(table)}\nVariables:\n")
    header += "".join(f"\t{index}\t{name if name == 'time' else f'v({name})'}\t"
                      f"{'time' if name == 'time' else 'voltage'}\n" for index, name in enumerate(names))
    with open(path, "wb") as stream:
        stream.write(header.encode() + b"Binary:\n" + np.ascontiguousarray(table, dtype="<f8").tobytes())


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------

def net_names(instance, net, ports, sampler_ports, bench_nets, top):
    """The rawfile names that the net of one switch instance may carry.

    An inner net is top.instance.net in the schematic and top.instance_net
    once the sampler is extracted.
    """
    if net in ports:
        outer = instance[1][ports.index(net)]
        if outer in sampler_ports:
            return [bench_nets[sampler_ports.index(outer)]]
        return [f"{top}.{outer}"]
    return [f"{top}.{instance[0]}.{net}", f"{top}.{instance[0]}_{net}"]


def probed(names, instance, devices, ports, top):
    """Whether the run saved the inner nets of this instance."""
    inner = {net for _, _, _, nets in devices for net in nets.values() if net not in ports}
    return any(f"{top}.{instance}.{net}" in names or f"{top}.{instance}_{net}" in names for net in inner)


def judge(waves, devices, substrate):
    """[(volts, device, what, index)] of every device pair, and of its junctions."""
    stress, junction = [], []
    for name, kind, model, nets in devices:
        volts = {terminal: waves[net] for terminal, net in nets.items()}
        for what, one, other in PAIRS:
            magnitude = np.abs(volts[one] - volts[other])
            index = int(np.argmax(magnitude))
            stress.append((float(magnitude[index]), name, model, what, index))
        sign = 1 if kind == "n" else -1
        forward = [("bulk-source", sign*(volts["b"] - volts["s"])),
                   ("bulk-drain", sign*(volts["b"] - volts["d"]))]
        if kind == "p":
            forward.append(("well-substrate", waves[substrate] - volts["b"]))
        for what, bias in forward:
            index = int(np.argmax(bias))
            junction.append((float(bias[index]), name, model, what, index))
    return stress, junction


def edges(time, clock, rising):
    swing = clock.max() - clock.min()
    if swing < 0.5:
        return np.array([])
    above = clock > clock.min() + 0.5*swing
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index]


def short_name(name):
    return name[1:] if name[:1].lower() == "x" and len(name) > 1 else name


def measure(files, netlist, cell, sampler, parent, deck, top, span):
    ports, devices = read_cell(netlist, cell)
    rated = [device for device in devices if RATED.match(MOSFET.fullmatch(device[2]).group(2))]
    unrated = [device for device in devices if device not in rated]
    if not rated:
        raise StressError(f"{netlist}: {cell} holds no 1.8 V device")
    bulks = {nets["b"] for _, kind, _, nets in devices if kind == "n"}
    if len(bulks) != 1:
        raise StressError(f"{netlist}: the NMOS bulks of {cell} are on {sorted(bulks)}, one substrate net expected")
    substrate = bulks.pop()
    for needed in ("ck", "vin"):
        if needed not in ports:
            raise StressError(f"{netlist}: {cell} has no port {needed}")
    sampler_ports, instances = read_instances(sampler, parent, cell)
    bench_nets = read_bench_instance(deck, top, parent)
    if len(bench_nets) != len(sampler_ports):
        raise StressError(f"{deck}: {top} has {len(bench_nets)} nets, {parent} {len(sampler_ports)} ports")

    worst_stress, worst_junction, starts = None, None, {True: [], False: []}
    table, used = {}, {}
    for path in files:
        names, data = read_raw(path)
        columns = {name: data[:, index] for index, name in enumerate(names)}
        time = columns["time"]
        used[path] = {"time": time}
        judged = [name for name in sorted(instances) if probed(columns, name, devices, ports, top)]
        if not judged:
            raise StressError(f"{path}: no {cell} instance of {top} was saved")
        for name in judged:
            instance = (name, instances[name])
            waves = {}
            for _, _, _, nets in devices:
                for net in set(nets.values()) | {"ck", "vin", substrate}:
                    options = net_names(instance, net, ports, sampler_ports, bench_nets, top)
                    if options[0] in ("0", "gnd"):
                        waves[net] = np.zeros_like(time)
                        continue
                    found = [option for option in options if option in columns]
                    if not found:
                        raise StressError(f"{path}: net {net} of {name} ({options[0]}) not saved")
                    waves[net] = used[path][found[0]] = columns[found[0]]
            for rising in (True, False):
                for when in edges(time, waves["ck"], rising):
                    starts[rising].append(float(np.interp(when, time, waves["vin"])))
            stress, junction = judge(waves, rated, substrate)
            for volts, device, model, what, index in stress:
                key = (name, device, what)
                if volts > table.get(key, (-np.inf,))[0]:
                    table[key] = (volts, os.path.basename(path), time[index])
            place = lambda item: (item[0], item[1], item[3], name, os.path.basename(path), time[item[4]])
            top_stress = place(max(stress))
            top_junction = place(max(junction))
            if worst_stress is None or top_stress[0] > worst_stress[0]:
                worst_stress = top_stress
            if worst_junction is None or top_junction[0] > worst_junction[0]:
                worst_junction = top_junction

    for rising, what in ((True, "track"), (False, "hold")):
        if not starts[rising]:
            raise StressError(f"no {what} start in the runs")
        if max(starts[rising]) - min(starts[rising]) < span:
            raise StressError(f"{what} starts only at inputs {min(starts[rising]):.3f} to "
                              f"{max(starts[rising]):.3f} V, {span:g} V apart needed")
    return worst_stress, worst_junction, starts, table, unrated, used


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="device_stress.py")
    parser.add_argument("raw", nargs="+")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--netlist", default="build/xschem/bootsw.spice")
    parser.add_argument("--cell", default="bootsw")
    parser.add_argument("--sampler", default="spice/sampler.spice")
    parser.add_argument("--parent", default="sampler")
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--top", default="xsampler")
    parser.add_argument("--span", type=float, default=1.0)
    parser.add_argument("--table", default="stress.txt")
    parser.add_argument("--shrink", action="store_true",
                        help="rewrite each rawfile with the switch nets alone once measured")
    return parser.parse_args(argv)


def main(argv):
    args = arguments(argv)
    try:
        files = []
        for pattern in args.raw:
            found = sorted(glob.glob(os.path.join(args.folder, pattern)))
            if not found:
                raise StressError(f"no file {pattern} in {args.folder}")
            files += [path for path in found if path not in files]
        stress, junction, starts, table, unrated, used = measure(
            files, args.netlist, args.cell, args.sampler, args.parent,
            os.path.join(args.folder, args.deck), args.top.lower(), args.span)
        with open(os.path.join(args.folder, args.table), "w") as stream:
            stream.write(f"{'instance':<10}{'device':<10}{'pair':<14}{'volts':>8}  {'time ns':>9}  run\n")
            for (name, device, what), (volts, run, when) in sorted(table.items()):
                stream.write(f"{name:<10}{short_name(device):<10}{what:<14}{volts:8.4f}  {when*1e9:9.3f}  {run}\n")
        # a rawfile of every node of a run takes 6 to 32 MB
        if args.shrink:
            for path, kept in used.items():
                write_raw(path, list(kept), np.column_stack(list(kept.values())))
    except StressError as error:
        print(f"device_stress: {error}", file=sys.stderr)
        return 1
    for what, (volts, device, pair, name, run, when) in (("stress", stress), ("junction", junction)):
        print(f"{what} worst: {short_name(device)} {pair} {volts:.3f} V in {name}, {run} at {when*1e9:.3f} ns")
    print(f"stress coverage: track starts at inputs {min(starts[True]):.3f} to {max(starts[True]):.3f} V, "
          f"hold starts at {min(starts[False]):.3f} to {max(starts[False]):.3f} V")
    if unrated:
        print(f"stress not judged against the 1.8 V rating: {', '.join(short_name(d[0]) for d in unrated)}")
    print(f"stress_max_v = {stress[0]:.4f}")
    print(f"junction_forward_v = {junction[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

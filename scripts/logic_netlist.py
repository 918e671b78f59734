#!/usr/bin/env python3
# ============================================================================
# logic_netlist.py   Yosys JSON netlist to SPICE or XSPICE subcircuit
# ============================================================================
"""Write the synthesised logic as one .subckt almtic_logic.

Usage:
  logic_netlist.py spice   NETLIST.json TOP KIT_SPICE OUT.spice
  logic_netlist.py xspice  NETLIST.json TOP DELAYS.toml CORNER OUT.spice
  logic_netlist.py wrapper NETLIST.json TOP OUT.spice

spice: sky130_fd_sc_hd instances, for the transistor-level power bench.
xspice: XSPICE digital gates behind adc and dac bridges, for the converter
benches, as the subcircuit TOP_gates with the delays of one corner from the
file that scripts/logic_delays.py writes. A kit cell placed in the RTL takes
the delays filed under its own name (nand2_4), at any drive strength that
the file holds.
wrapper: the subcircuit TOP around one TOP_gates, which sign-off takes from
the netlist of the corner it runs.
Vector ports become one node a bit, NAME_BIT, most significant bit first, in
the order of the Verilog ports, followed by vccd and vssd.
"""

import json
import re
import sys
import tomllib

POWER = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vssd", "VNB": "vssd"}

KIT = "sky130_fd_sc_hd__"

# kit cells placed in the RTL, by family: XSPICE primitive, inputs, output
KIT_FORMS = {
    "inv":           ("d_inverter", ("A",), "Y"),
    "clkinv":        ("d_inverter", ("A",), "Y"),
    "clkbuf":        ("d_buffer", ("A",), "X"),
    "clkdlybuf4s50": ("d_buffer", ("A",), "X"),
    "nand2":         ("d_nand", ("A", "B"), "Y"),
    "nand3":         ("d_nand", ("A", "B", "C"), "Y"),
    "dlclkp":        ("d_and", ("CLK", "GATE"), "GCLK"),
}


def family(cell):
    """The family of a kit cell name without its library prefix (nand2_4 gives nand2)."""
    match = re.fullmatch(r"([a-z0-9]+?)_(\d+)", cell)
    if not match or match[1] not in KIT_FORMS:
        raise ValueError(f"the kit cell {cell} has no XSPICE form here")
    return match[1]


# XSPICE models. Flip-flops and latches add rise_delay and fall_delay to their
# own delays, and these default to 1 ns. A dac_bridge ramps from 0 to 100% in
# t_rise, so its mid-swing comes half a ramp after the cell ahead of it
# switched. The receivers cross at mid-swing, where Liberty starts its delays.
MODELS = """\
.model logic_receive     adc_bridge (in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
.model logic_drive       dac_bridge (out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={drive_rise}p t_fall={drive_fall}p)
.model logic_inv         d_inverter (rise_delay={inv}p fall_delay={inv}p)
.model logic_and         d_and      (rise_delay={and}p fall_delay={and}p)
.model logic_nand        d_nand     (rise_delay={nand}p fall_delay={nand}p)
.model logic_or          d_or       (rise_delay={or}p fall_delay={or}p)
.model logic_nor         d_nor      (rise_delay={nor}p fall_delay={nor}p)
.model logic_xor         d_xor      (rise_delay={xor}p fall_delay={xor}p)
.model logic_xnor        d_xnor     (rise_delay={xnor}p fall_delay={xnor}p)
.model logic_flop        d_dff      (clk_delay={flop_clock}p set_delay={flop_reset}p reset_delay={flop_reset}p
+                                    rise_delay={edge}p fall_delay={edge}p ic=0)
.model logic_gate_latch  d_dlatch   (data_delay={edge}p enable_delay={edge}p set_delay={edge}p reset_delay={edge}p
+                                    rise_delay={edge}p fall_delay={edge}p ic=0)
.model logic_low         d_pulldown
.model logic_high        d_pullup
"""

# 20-80% Liberty slew to the 0-100% ramp of a dac_bridge
RAMP_PER_SLEW = 1 / 0.6
SHORTEST = 1.0


def ramp(delays, model, edge):
    return RAMP_PER_SLEW * delays[model][f"{edge}_slew_ps"]


def slower(delays, model, rise_back=0.0, fall_back=0.0):
    """The slower edge of a model, less what a bridge behind it adds.

    Every gate, flip-flop and latch gets the slower of its rise and fall
    delays on both edges. With unequal edges an XSPICE gate can lose a
    glitch: a later input change that restores the output is not posted, and
    the earlier pending edge still lands (a cycle count jumped from 6 to 15).
    """
    return max(delays[model]["rise_ps"] - rise_back, delays[model]["fall_ps"] - fall_back, SHORTEST)


def models(delays):
    """The .model cards of the Yosys cells at one corner from its entry of the delays file."""
    values = {"drive_rise": ramp(delays, "flop_clock", "rise"), "drive_fall": ramp(delays, "flop_clock", "fall")}
    for gate in ("inv", "and", "nand", "or", "nor", "xor", "xnor"):
        values[gate] = slower(delays, gate)

    # flip-flops and latches add SHORTEST on either edge
    values["flop_clock"] = slower(delays, "flop_clock") - SHORTEST
    values["flop_reset"] = max(delays["flop_reset"]["fall_ps"] - SHORTEST, SHORTEST)
    values["edge"] = SHORTEST
    return MODELS.format(**{key: f"{value:.1f}" for key, value in values.items()})


def kit_models(delays, used):
    """The .model cards of the kit cells used, as {(cell, drives a port)}.

    A cell that drives a port gives back half the ramp of the bridge behind
    it, which is its own.
    """
    cards = []
    for cell, ported in sorted(used):
        if cell not in delays:
            raise ValueError(f"the delays file has no entry for the kit cell {cell}")
        primitive = KIT_FORMS[family(cell)][0]
        if ported:
            rise, fall = ramp(delays, cell, "rise"), ramp(delays, cell, "fall")
            delay = slower(delays, cell, rise / 2, fall / 2)
            cards.append(f".model logic_{cell + '_port':<13} {primitive:<10} (rise_delay={delay:.1f}p "
                         f"fall_delay={delay:.1f}p)")
            cards.append(f".model logic_drive_{cell:<7} dac_bridge (out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
                         f"t_rise={rise:.1f}p t_fall={fall:.1f}p)")
        else:
            delay = slower(delays, cell)
            cards.append(f".model logic_{cell:<13} {primitive:<10} (rise_delay={delay:.1f}p fall_delay={delay:.1f}p)")
    return "\n".join(cards)


def load_delays(path, corner):
    with open(path, "rb") as stream:
        corners = tomllib.load(stream)
    if corner not in corners:
        raise ValueError(f"{path} has no corner {corner}")
    return corners[corner]


GATES = {"$_AND_": "logic_and", "$_NAND_": "logic_nand", "$_OR_": "logic_or", "$_NOR_": "logic_nor",
         "$_XOR_": "logic_xor", "$_XNOR_": "logic_xnor"}


def port_nodes(module):
    """Nodes of the port bits, the port list and each port's direction.

    Yosys may have split a vector into NAME[BIT] ports.
    """
    nodes, groups, directions = {}, {}, {}
    for name, port in module["ports"].items():
        split = re.fullmatch(r"(\w+)\[(\d+)\]", name)
        base = split[1] if split else name
        bits = [(int(split[2]), port["bits"][0])] if split else list(enumerate(port["bits"]))
        wide = bool(split) or len(port["bits"]) > 1
        for index, bit in bits:
            node = f"{base}_{index}" if wide else base
            groups.setdefault(base, []).append((index, node))
            directions[node] = port["direction"]
            if bit in nodes:
                raise ValueError(f"ports {nodes[bit]} and {node} share a net; buffer one of them")
            nodes[bit] = node
    ports = [node for members in groups.values() for _, node in sorted(members, reverse=True)]
    return nodes, ports, directions


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def kit_pin_orders(path):
    orders = {}
    with open(path) as stream:
        for line in stream:
            if line.lower().startswith(".subckt"):
                words = line.split()
                orders[words[1]] = words[2:]
    return orders


def to_spice(netlist, top, kit_spice):
    module = netlist["modules"][top]
    orders = kit_pin_orders(kit_spice)
    nodes, ports, _ = port_nodes(module)

    def node(bit):
        if isinstance(bit, str):
            raise ValueError(f"constant {bit!r} reaches a cell pin; map it to a tie cell first")
        return nodes.get(bit, f"n{bit}")

    lines = [f".subckt {top} {' '.join(ports)} vccd vssd"]
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in orders:
            raise ValueError(f"cell {name} is a {kind}, which the kit's SPICE does not define")
        pins = []
        for pin in orders[kind]:
            if pin in POWER:
                pins.append(POWER[pin])
            elif pin in cell["connections"]:
                pins.append(node(cell["connections"][pin][0]))
            else:
                raise ValueError(f"pin {pin} of {name} ({kind}) is not connected")
        lines.append(f"x{label(name)} {' '.join(pins)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# XSPICE gates
# ----------------------------------------------------------------------------

def to_xspice(netlist, top, delays, subckt=None):
    module = netlist["modules"][top]
    nodes, ports, directions = port_nodes(module)
    lines, inverted = [], {}

    def node(bit):
        if bit == "0":
            return "d_low"
        if bit == "1":
            return "d_high"
        if isinstance(bit, str):
            raise ValueError(f"an undefined bit {bit!r} reaches a gate")
        return "d_" + nodes.get(bit, f"n{bit}")

    def inverse(bit):
        if bit not in inverted:
            inverted[bit] = f"{node(bit)}_b"
            lines.append(f"ainv_{inverted[bit][2:]} {node(bit)} {inverted[bit]} logic_inv")
        return inverted[bit]

    # kit cells that drive a port go out through a bridge of their own
    drivers, used = {}, set()
    for cell in module["cells"].values():
        if cell["type"].startswith(KIT):
            name = cell["type"][len(KIT):]
            output = cell["connections"][KIT_FORMS[family(name)][2]][0]
            used.add((name, output in nodes))
            if output in nodes:
                drivers[nodes[output]] = name

    for name, cell in module["cells"].items():
        kind, pins = cell["type"], {pin: bits[0] for pin, bits in cell["connections"].items()}
        tag = label(name)
        if kind in GATES:
            lines.append(f"a{tag} [{node(pins['A'])} {node(pins['B'])}] {node(pins['Y'])} {GATES[kind]}")
        elif kind == "$_NOT_":
            lines.append(f"a{tag} {node(pins['A'])} {node(pins['Y'])} logic_inv")
        elif kind in ("$_DFF_PN0_", "$_DFF_NN0_"):
            clock = node(pins["C"]) if kind == "$_DFF_PN0_" else inverse(pins["C"])
            lines.append(f"a{tag} {node(pins['D'])} {clock} d_low {inverse(pins['R'])} {node(pins['Q'])} NULL logic_flop")
        elif kind.startswith(KIT):
            cell_name = kind[len(KIT):]
            primitive, inputs, output = KIT_FORMS[family(cell_name)]
            model = f"logic_{cell_name}_port" if pins[output] in nodes else f"logic_{cell_name}"
            if family(cell_name) == "dlclkp":
                # a latch open while CLK is low, then AND with CLK
                lines.append(f"a{tag}_latch {node(pins['GATE'])} {inverse(pins['CLK'])} d_low d_low "
                             f"d_{tag}_enable NULL logic_gate_latch")
                lines.append(f"a{tag}_and [{node(pins['CLK'])} d_{tag}_enable] {node(pins['GCLK'])} {model}")
            elif len(inputs) == 1:
                lines.append(f"a{tag} {node(pins[inputs[0]])} {node(pins[output])} {model}")
            else:
                lines.append(f"a{tag} [{' '.join(node(pins[pin]) for pin in inputs)}] {node(pins[output])} {model}")
        else:
            raise ValueError(f"cell {name} is a {kind}, which has no XSPICE form here")

    inputs = [port for port in ports if directions[port] == "input"]
    outputs = [port for port in ports if directions[port] == "output"]
    if len(inputs) + len(outputs) != len(ports):
        raise ValueError("only input and output ports are supported")
    head = [f".subckt {subckt or top} {' '.join(ports)} vccd vssd",
            f"areceive [{' '.join(inputs)}] [{' '.join('d_' + port for port in inputs)}] logic_receive"]
    others = [port for port in outputs if port not in drivers]
    if others:
        head.append(f"adrive [{' '.join('d_' + port for port in others)}] [{' '.join(others)}] logic_drive")
    for cell in sorted(set(drivers.values())):
        driven = [port for port in outputs if drivers.get(port) == cell]
        head.append(f"adrive_{cell} [{' '.join('d_' + port for port in driven)}] [{' '.join(driven)}] "
                    f"logic_drive_{cell}")
    head += ["alow d_low logic_low", "ahigh d_high logic_high"]
    cards = [models(delays).rstrip("\n"), kit_models(delays, used)]
    return "\n".join(head + lines + cards + [f".ends {subckt or top}"]) + "\n"


def to_wrapper(netlist, top):
    """TOP around one TOP_gates, with the same ports."""
    _, ports, _ = port_nodes(netlist["modules"][top])
    pins = " ".join(ports) + " vccd vssd"
    return f".subckt {top} {pins}\nxgates {pins} {top}_gates\n.ends {top}\n"


def label(name):
    return re.sub(r"\W", "_", name.lstrip("$\\"))


def main(argv):
    source = f"{argv[2]}" if len(argv) > 2 else ""
    if len(argv) == 6 and argv[1] == "spice":
        text = to_spice(load(argv[2]), argv[3], argv[4])
    elif len(argv) == 7 and argv[1] == "xspice":
        text = to_xspice(load(argv[2]), argv[3], load_delays(argv[4], argv[5]), f"{argv[3]}_gates")
        source = f"{argv[2]} with the {argv[5]} delays of {argv[4]}"
        argv = argv[:3] + [f"{argv[3]}_gates"] + argv[4:]
    elif len(argv) == 5 and argv[1] == "wrapper":
        text = to_wrapper(load(argv[2]), argv[3])
    else:
        sys.exit(__doc__)
    with open(argv[-1], "w") as stream:
        stream.write(f"* {argv[3]}, written by scripts/logic_netlist.py {argv[1]} from {source}\n" + text)


def load(path):
    with open(path) as stream:
        return json.load(stream)


if __name__ == "__main__":
    main(sys.argv)

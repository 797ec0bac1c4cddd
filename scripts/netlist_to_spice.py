"""Turn a Yosys JSON netlist of sky130_fd_sc_hd cells into one SPICE subcircuit."""

import argparse
import json
import os
import re
import sys
from collections import Counter

SEQUENCER_PORTS = ["clk", "pd", "rst_n", "ready", "guard", "clamp", "hdr_n", "hdr_weak_n", "vddao", "vss"]
SUPPLY_PINS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM", "Z"}


class NetlistError(Exception):
    pass


def default_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


# KIT SUBCIRCUITS

def read_kit(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read the kit SPICE {path}: {error}")

    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    pins = {}
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"no .subckt found in the kit SPICE {path}")
    return pins


# NETLIST

def read_netlist(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read the netlist {path}: {error}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"the netlist {path} is not valid JSON: {error}")

    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"the netlist {path} has no modules")
    module = design["modules"].get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"the netlist {path} has no module {top}")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no {key}")
    return module


def check_bits(bits, where):
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"{where} has no bits")
    for bit in bits:
        if isinstance(bit, bool) or not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to {bit!r}, not to a net")


def name_nets(module, supplies):
    names = {}
    taken = {name.lower() for name in supplies}

    # Port names first
    for port, body in module["ports"].items():
        bits = body.get("bits")
        check_bits(bits, f"port {port}")
        if len(bits) != 1:
            raise NetlistError(f"port {port} has {len(bits)} bits, only single-bit ports are supported")
        if port.lower() in taken:
            raise NetlistError(f"port {port} clashes with a supply name")
        names[bits[0]] = port
        taken.add(port.lower())

    # Then visible names, plain ones before hierarchical ones
    candidates = {}
    for name, body in module["netnames"].items():
        if body.get("hide_name"):
            continue
        for index, bit in enumerate(body.get("bits", [])):
            if isinstance(bit, int) and bit not in names:
                label = name if len(body["bits"]) == 1 else f"{name}_{index}"
                candidates.setdefault(bit, []).append(label)
    for bit in sorted(candidates):
        best = min(candidates[bit], key=lambda label: ("." in label, len(label), label))
        label = re.sub(r"[^A-Za-z0-9_]", "_", best)
        if label.lower() in taken or not label[0].isalpha():
            label = f"n{bit}_{label}"
        names[bit] = label
        taken.add(label.lower())
    return names, taken


def net_name(bit, names, taken):
    if bit not in names:
        label = f"n{bit}"
        while label.lower() in taken:
            label += "_"
        names[bit] = label
        taken.add(label.lower())
    return names[bit]


def convert(module, kit, ports, supply, ground):
    signal_ports = [port for port in ports if port not in (supply, ground)]
    if sorted(signal_ports) != sorted(module["ports"]):
        raise NetlistError(f"ports {sorted(module['ports'])} do not match the subcircuit's {signal_ports}")

    names, taken = name_nets(module, (supply, ground))
    rails = {"supply": supply, "ground": ground}
    lines = []
    used = Counter()
    drivers = Counter()
    loads = Counter()

    # Instances
    for number, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell.get("type")
        if kind not in kit:
            raise NetlistError(f"cell {cell_name} is a {kind}, which the kit SPICE does not hold")
        connections = cell.get("connections")
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {cell_name} has no connections")
        for pin in connections:
            if pin not in kit[kind] or pin in SUPPLY_PINS:
                raise NetlistError(f"cell {cell_name} ({kind}) has no signal pin {pin}")

        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(rails[SUPPLY_PINS[pin]])
                continue
            if pin not in connections:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is unconnected")
            bits = connections[pin]
            check_bits(bits, f"pin {pin} of cell {cell_name}")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} has {len(bits)} bits")
            if pin in OUTPUT_PINS:
                drivers[bits[0]] += 1
            else:
                loads[bits[0]] += 1
            nodes.append(net_name(bits[0], names, taken))
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
        used[kind] += 1

    # Connectivity
    for port, body in module["ports"].items():
        bit = body["bits"][0]
        direction = body.get("direction")
        if direction == "input":
            drivers[bit] += 1
            if not loads[bit]:
                raise NetlistError(f"input port {port} is unconnected")
        elif direction == "output":
            if not drivers[bit]:
                raise NetlistError(f"output port {port} is unconnected")
        else:
            raise NetlistError(f"port {port} has direction {direction!r}")
    for bit in loads:
        if drivers[bit] == 0:
            raise NetlistError(f"net {names[bit]} has loads and no driver")
    for bit in drivers:
        if drivers[bit] > 1:
            raise NetlistError(f"net {names[bit]} has {drivers[bit]} drivers")
    return lines, used


def render(top, ports, lines, source):
    text = [
        f"* Generated by scripts/netlist_to_spice.py from the synthesised netlist {source}.",
        f".subckt {top} {' '.join(ports)}",
        *lines,
        f".ends {top}",
    ]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", default=default_kit(), help="kit SPICE with the cells' .subckt lines")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--ports", default=" ".join(SEQUENCER_PORTS), help="subcircuit ports in order, supplies last")
    parser.add_argument("--supply", default="vddao")
    parser.add_argument("--ground", default="vss")
    options = parser.parse_args(argv)

    ports = options.ports.split()
    try:
        if not options.kit:
            raise NetlistError("no kit SPICE given and PDK_ROOT is unset")
        kit = read_kit(options.kit)
        module = read_netlist(options.netlist, options.top)
        lines, used = convert(module, kit, ports, options.supply, options.ground)
    except NetlistError as error:
        raise SystemExit(f"netlist_to_spice: {error}")

    text = render(options.top, ports, lines, options.netlist)
    with open(options.output, "w") as handle:
        handle.write(text)

    for kind in sorted(used):
        print(f"{kind} {used[kind]}")
    print(f"cells = {sum(used.values())}")
    return used


if __name__ == "__main__":
    main(sys.argv[1:])

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_spice.py : synthesised SAR netlist as kit-cell SPICE
# ------------------------------------------------------------------------------
"""Write the Yosys JSON netlist of one module as a SPICE subcircuit of kit cells.

The subcircuit's ports are the module's port bits in Yosys' order, with the
brackets dropped (sel[1] becomes sel1), then VDD and VSS. Every cell must be a
subcircuit of the kit's cell library, whose own pin order is used.
"""

import argparse
import json
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


# ==============================================================================
# Kit cells
# ==============================================================================

def read_pin_orders(spice_text):
    pins = {}
    lines = spice_text.splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words or words[0].lower() != ".subckt":
            continue
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        if len(words) < 3:
            raise NetlistError(f"subcircuit line without pins: {' '.join(words)}")
        pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError("no subcircuit in the cell library")
    return pins


# ==============================================================================
# Module
# ==============================================================================

def port_name(name):
    match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+)\])?", name)
    if not match:
        raise NetlistError(f"port name not understood: {name}")
    return match.group(1) + (match.group(2) or "")


def to_spice(netlist, top, pin_orders, supply=("VDD", "VSS")):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]

    names = {}
    ports = []
    for name, port in module.get("ports", {}).items():
        bits = port.get("bits", [])
        if len(bits) != 1:
            raise NetlistError(f"port {name} has {len(bits)} bits; split the ports first")
        if not isinstance(bits[0], int):
            raise NetlistError(f"port {name} is tied to a constant")
        spice = port_name(name)
        if bits[0] in names:
            raise NetlistError(f"ports {names[bits[0]]} and {spice} are one net")
        names[bits[0]] = spice
        ports.append(spice)
    if not ports:
        raise NetlistError(f"module {top} has no ports")

    def net(bit):
        if not isinstance(bit, int):
            raise NetlistError(f"constant {bit!r} on a cell pin; map constants to tie cells")
        return names.get(bit, f"n{bit}")

    lines = [f".subckt {top} " + " ".join(ports + list(supply))]
    cells = sorted(module.get("cells", {}).items())
    if not cells:
        raise NetlistError(f"module {top} has no cells")
    for number, (_, cell) in enumerate(cells):
        kind = cell["type"]
        if kind not in pin_orders:
            raise NetlistError(f"cell {kind} is not in the cell library")
        connections = cell.get("connections", {})
        nodes = []
        for pin in pin_orders[kind]:
            if pin in supply:
                nodes.append(pin)
                continue
            if pin not in connections:
                raise NetlistError(f"pin {pin} of a {kind} is not connected")
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of a {kind} has {len(bits)} bits")
            nodes.append(net(bits[0]))
        unknown = set(connections) - set(pin_orders[kind])
        if unknown:
            raise NetlistError(f"pins {sorted(unknown)} are not pins of {kind}")
        lines.append(f"X{number:03d} " + " ".join(nodes) + f" {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", len(cells)


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist")
    parser.add_argument("cells", type=Path, help="the kit's cell library in SPICE")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", required=True)
    arguments = parser.parse_args(argv)

    try:
        netlist = json.loads(arguments.netlist.read_text())
        pin_orders = read_pin_orders(arguments.cells.read_text())
        body, count = to_spice(netlist, arguments.top, pin_orders)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"logic_spice: {error}", file=sys.stderr)
        return 1

    header = [
        "* " + "-" * 78,
        f"* {arguments.output.name} : {arguments.top} in kit cells",
        "* " + "-" * 78,
        f"* Generated by tools/logic_spice.py from {arguments.netlist.name}; not edited.",
        f".include {arguments.cells.resolve()}",
        "",
    ]
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(header) + body)
    print(f"{arguments.output}: {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as one SPICE subcircuit of standard-cell instances."""

import argparse
import json
import os
import re
import sys

SCRIPT = "scripts/spice_netlist.py"


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    """Map each lower-case subcircuit name in a SPICE library to its pin list."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}") from None

    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        pins = [word for word in words[2:] if "=" not in word]
        cells[words[1].lower()] = pins
    if not cells:
        raise NetlistError(f"cell library {path} holds no .subckt")
    return cells


def read_module(path, top):
    try:
        with open(path, encoding="utf-8") as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise NetlistError(f"netlist {path} is not valid JSON: {error}") from None

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"netlist {path} holds no modules")
    if top is None:
        tops = [name for name, module in modules.items()
                if int(str(module.get("attributes", {}).get("top", "0")), 2)]
        if len(tops) != 1:
            raise NetlistError(f"netlist {path} has no single top module; name one with --top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"netlist {path} has no module {top}")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no {key}")
    return top, module


def bit_names(name, entry):
    """Node names of a wire's bits, least significant first (code[3] gives code3)."""
    bits = entry.get("bits")
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"wire {name} has no bits")
    if len(bits) == 1:
        return [name]
    offset = int(entry.get("offset", 0))
    width = len(bits)
    if entry.get("upto"):
        return [f"{name}{offset + width - 1 - i}" for i in range(width)]
    return [f"{name}{offset + i}" for i in range(width)]


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def name_nets(module, renames):
    """Give every net bit a node name, port bits first."""
    names = {}
    taken = set()
    ports = []

    for port, entry in module["ports"].items():
        base = renames.get(port, port)
        for bit, node in zip(entry["bits"], bit_names(base, entry)):
            if isinstance(bit, str):
                raise NetlistError(f"port bit {node} is tied to constant {bit}; drive it from a cell")
            if bit in names:
                raise NetlistError(
                    f"port bits {names[bit]} and {node} are one net; put a buffer between them")
            if node.lower() in taken:
                raise NetlistError(f"port name {node} appears twice")
            names[bit] = node
            taken.add(node.lower())
            ports.append(node)

    public = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for netname, entry in public:
        if entry.get("hide_name", 0):
            continue
        for bit, node in zip(entry["bits"], bit_names(clean(netname), entry)):
            if isinstance(bit, int) and bit not in names and node.lower() not in taken:
                names[bit] = node
                taken.add(node.lower())
    return names, taken, ports


def write_spice(json_path, cells_path, top=None, power="vdl", ground="vss",
                power_pin="VDD", ground_pin="VSS", renames=None):
    cells = read_cell_pins(cells_path)
    top, module = read_module(json_path, top)
    names, taken, ports = name_nets(module, renames or {})

    def node(bit):
        if bit not in names:
            candidate = f"n{bit}"
            while candidate.lower() in taken:
                candidate += "_"
            names[bit] = candidate
            taken.add(candidate.lower())
        return names[bit]

    instances = []
    used = set()
    for cell_name, cell in module["cells"].items():
        kind = cell.get("type", "")
        pins = cells.get(kind.lower())
        if pins is None:
            raise NetlistError(f"cell {cell_name} is of type {kind}, which {cells_path} lacks")
        connections = {pin.upper(): bits for pin, bits in cell.get("connections", {}).items()}
        known = {pin.upper() for pin in pins}
        # a flip-flop is named after the net on its Q, so that a testbench can address its
        # internal nodes (for example to preset a counter through initial conditions)
        if {"CLK", "Q"} <= known and len(connections.get("Q", [])) == 1 and isinstance(connections["Q"][0], int):
            instance = "x" + node(connections["Q"][0]) + "_reg"
        else:
            instance = "x" + clean(cell_name)
        if instance.lower() in used:
            raise NetlistError(f"two cells give the instance name {instance}")
        used.add(instance.lower())

        directions = {pin.upper(): way for pin, way in cell.get("port_directions", {}).items()}
        for pin in connections:
            if pin not in known:
                raise NetlistError(f"cell {cell_name} ({kind}) connects pin {pin}, which {kind} lacks")

        nodes = []
        for pin in pins:
            key = pin.upper()
            if key == power_pin.upper():
                nodes.append(power)
                continue
            if key == ground_pin.upper():
                nodes.append(ground)
                continue
            bits = connections.get(key)
            if not bits:
                if directions.get(key) == "output":
                    nodes.append(f"{instance}_{pin}".lower())
                    continue
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if bit in ("x", "z"):
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is unconnected")
            if isinstance(bit, str):
                raise NetlistError(
                    f"cell {cell_name} ({kind}) pin {pin} is tied to constant {bit}; map constants to tie cells")
            nodes.append(node(bit))
        instances.append(" ".join([instance] + nodes + [kind]))

    lines = [f"* generated by {SCRIPT} from {os.path.basename(json_path)}, do not edit",
             " ".join([".subckt", top, power, ground] + ports)]
    lines += instances
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    default_cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                 "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", default=default_cells, help="SPICE library of the cells")
    parser.add_argument("--top", help="module to write (default: the design's top)")
    parser.add_argument("--power", default="vdl", help="node for the cells' power pin")
    parser.add_argument("--ground", default="vss", help="node for the cells' ground pin")
    parser.add_argument("--rename", action="append", default=[], metavar="PORT=NAME",
                        help="write port PORT under NAME (sel=a gives a0, a1, ...)")
    args = parser.parse_args(argv)

    renames = {}
    for item in args.rename:
        port, sep, name = item.partition("=")
        if not sep or not port or not name:
            parser.error(f"--rename wants PORT=NAME, not {item}")
        renames[port] = name

    try:
        text = write_spice(args.netlist, args.cells, top=args.top, power=args.power,
                           ground=args.ground, renames=renames)
    except NetlistError as error:
        print(f"spice_netlist.py: error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

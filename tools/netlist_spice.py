"""Writes a gate-level netlist, read from yosys' JSON, as a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys

SUPPLIES = {"VDD": "vddd", "VSS": "vss"}


def subckt_pins(text):
    """Pin order of every .subckt in a SPICE library, continuation lines included."""
    pins = {}
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def spice_name(name):
    # A name must start with a letter, so that no node can read as ground (0) or a number.
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return name if name[:1].isalpha() else "n" + name


def net_names(module):
    """One SPICE name for every bit: the port's name, else the first visible net name, else a hidden one."""
    names = {}
    for port, entry in module["ports"].items():
        for index, bit in enumerate(entry["bits"]):
            names.setdefault(bit, port if len(entry["bits"]) == 1 else f"{port}_{index}")
    for hidden in (0, 1):
        for net, entry in sorted(module["netnames"].items()):
            if entry.get("hide_name", 0) != hidden:
                continue
            for index, bit in enumerate(entry["bits"]):
                if isinstance(bit, int):
                    names.setdefault(bit, spice_name(net if len(entry["bits"]) == 1 else f"{net}_{index}"))
    if set(names.values()) & set(SUPPLIES.values()):
        raise ValueError("a signal of the design is named like a supply")
    if len(set(names.values())) != len(names):
        raise ValueError("two nets of the design get the same SPICE name")
    return names


def cell_nodes(instance, cell, pins, names, tie_inputs=None):
    """Nodes of one instance in the order of its SPICE pins. With tie_inputs, inputs on other
    nets go to that node and outputs are left open."""
    nodes = []
    directions = cell.get("port_directions", {})
    for pin in pins:
        if pin in SUPPLIES:
            nodes.append(SUPPLIES[pin])
            continue
        bits = cell["connections"].get(pin)
        if bits is None:
            if directions.get(pin) != "output":
                raise ValueError(f"input {pin} of {instance} is not connected")
            nodes.append(f"open_{spice_name(instance)}_{pin}")
            continue
        if len(bits) != 1 or not isinstance(bits[0], int):
            raise ValueError(f"pin {pin} of {instance} is tied to {bits}, where a tie cell belongs")
        node = names[bits[0]]
        if tie_inputs is not None and node not in tie_inputs[1]:
            if directions.get(pin) == "output":
                node = f"open_{spice_name(instance)}_{pin}"
            else:
                node = tie_inputs[0]
        nodes.append(node)
    return nodes


def to_spice(design, library, top, comment, include=None, loads=(), order=None):
    """The subcircuit of top, with supply pins vddd and vss ahead of its ports (in the given
    order, which must name every port), and for each port in loads a subcircuit of the cells
    that the port drives, their other inputs at vss."""
    module = design["modules"].get(top)
    if module is None:
        raise ValueError(f"the netlist has no module {top}")
    names = net_names(module)
    if order is not None:
        if sorted(order) != sorted(module["ports"]):
            raise ValueError(f"the ports of {top} are {sorted(module['ports'])}, not {sorted(order)}")
    ports = []
    for port in order or module["ports"]:
        ports += [names[bit] for bit in module["ports"][port]["bits"]]
    cells = sorted(module["cells"].items())
    for instance, cell in cells:
        if cell["type"] not in library:
            raise ValueError(f"cell {cell['type']} of {instance} is not in the SPICE library")

    lines = [f"* {comment}"]
    if include:
        lines.append(f".include {include}")
    lines.append(f".subckt {top} vddd vss {' '.join(ports)}")
    for instance, cell in cells:
        nodes = cell_nodes(instance, cell, library[cell["type"]], names)
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {cell['type']}")
    lines.append(f".ends {top}")

    for port in loads:
        if port not in module["ports"] or len(module["ports"][port]["bits"]) != 1:
            raise ValueError(f"{port} is not a one-bit port of {top}")
        net = names[module["ports"][port]["bits"][0]]
        lines.append("")
        lines.append(f".subckt {top}_{port}_load vddd vss {net}")
        count = 0
        for instance, cell in cells:
            directions = cell.get("port_directions", {})
            if not any(directions.get(pin) == "input" and [names.get(bit) for bit in bits] == [net]
                       for pin, bits in cell["connections"].items()):
                continue
            nodes = cell_nodes(instance, cell, library[cell["type"]], names, ("vss", {net}))
            lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {cell['type']}")
            count += 1
        if count == 0:
            raise ValueError(f"no cell has an input on {port}")
        lines.append(f".ends {top}_{port}_load")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="yosys write_json output")
    parser.add_argument("library", help="the kit's SPICE library of the cells")
    parser.add_argument("--top", default="tick_ctrl")
    parser.add_argument("--comment", default="gate-level netlist")
    parser.add_argument("--include", help="library file that the netlist includes")
    parser.add_argument("--load", action="append", default=[], help="also write the cells on this input port")
    parser.add_argument("--ports", help="order of the subcircuit's ports, comma-separated")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            design = json.load(handle)
        with open(args.library) as handle:
            library = subckt_pins(handle.read())
        order = args.ports.split(",") if args.ports else None
        text = to_spice(design, library, args.top, args.comment, args.include, args.load, order)
    except (OSError, ValueError, KeyError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------
# logic_spice.py  Yosys JSON netlist to a SPICE subcircuit
# ---------------------------------------------------------------
"""Write a mapped Yosys netlist as a SPICE subcircuit of standard cells."""

import argparse
import json
import re
import sys

POWER = {"VDD", "VSS"}


def cell_ports(library):
    ports = {}
    with open(library) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def port_nodes(module):
    """Map each port bit to its SPICE node (a bus bit i becomes NAMEi)."""
    nodes = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            nodes[(name, index)] = (f"{name}{index}" if len(bits) > 1 else name, bit)
    return nodes


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$")).strip("_") or "n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("--top", default="test_sequencer")
    parser.add_argument("--ports", required=True, help="subcircuit ports, in order")
    parser.add_argument("--supply", nargs=2, default=["vddl", "vss"])
    parser.add_argument("--wire", default="2f", help="estimated wire load on every signal net")
    args = parser.parse_args()

    library = cell_ports(args.library)
    module = json.load(open(args.json))["modules"][args.top]
    order = args.ports.split()

    # ---------------------------------------------------------------
    # Node names
    # ---------------------------------------------------------------
    names, drivers, extra = {}, {}, []
    for (port, index), (node, bit) in port_nodes(module).items():
        if bit in ("0", "1") or bit in names:
            # A port tied to a constant or to another port gets a buffer of its own.
            source = {"0": "tie_lo", "1": "tie_hi"}.get(bit, names.get(bit))
            extra.append((node, source))
        else:
            names[bit] = node
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if bit not in ("0", "1", "x", "z") and bit not in names:
                suffix = f"_{index}" if len(net["bits"]) > 1 else ""
                names[bit] = f"n_{clean(name)}{suffix}"

    used = set()
    for bit, node in list(names.items()):
        unique, number = node, 1
        while unique.lower() in used:
            unique, number = f"{node}_{number}", number + 1
        used.add(unique.lower())
        names[bit] = unique

    missing = [node for node in order if node not in args.supply and node not in {n for n, _ in port_nodes(module).values()}]
    if missing:
        sys.exit(f"logic_spice: ports not in the netlist: {' '.join(missing)}")

    # ---------------------------------------------------------------
    # Instances
    # ---------------------------------------------------------------
    lines, ties = [], set()
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in library:
            sys.exit(f"logic_spice: {kind} is not a cell of {args.library}")
        pins = []
        for pin in library[kind]:
            if pin in POWER:
                pins.append(args.supply[0] if pin == "VDD" else args.supply[1])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                sys.exit(f"logic_spice: {kind} {name} leaves {pin} open")
            bit = bits[0]
            if bit in ("0", "1"):
                ties.add(bit)
                pins.append("tie_lo" if bit == "0" else "tie_hi")
            elif bit in ("x", "z"):
                sys.exit(f"logic_spice: {kind} {name} has {pin} undefined")
            else:
                pins.append(names[bit])
        lines.append(f"X{number} {' '.join(pins)} {kind}")

    for node, source in extra:
        if source in ("tie_lo", "tie_hi"):
            ties.add("0" if source == "tie_lo" else "1")
        lines.append(f"Xbuf_{node} {node} {source} {args.supply[0]} {args.supply[1]} sg13g2_buf_1")
    if "0" in ties:
        lines.append(f"Xtie_lo tie_lo {args.supply[0]} {args.supply[1]} sg13g2_tielo")
    if "1" in ties:
        lines.append(f"Xtie_hi tie_hi {args.supply[0]} {args.supply[1]} sg13g2_tiehi")

    # Unrouted nets carry only device capacitance, and the transient then
    # tends to stop with a timestep too small, so each gets a wire load.
    nets = sorted({pin for line in lines for pin in line.split()[1:-1]} - set(args.supply))
    lines += [f"Xwire_{net} {net} {args.supply[1]} cparasitic c={args.wire}" for net in nets]

    with open(args.output, "w") as handle:
        handle.write(f"* {args.top}: mapped to sg13g2_stdcell from {args.json}\n")
        handle.write("* The deck includes sg13g2_stdcell.spice itself.\n\n")
        handle.write(f".subckt {args.top} {' '.join(order)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {args.top}\n")


if __name__ == "__main__":
    main()

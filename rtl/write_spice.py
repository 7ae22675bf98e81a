#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit."""

import argparse
import json
import re
import sys


def cell_pins(library):
    pins = {}
    with open(library) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    return pins


def node_names(module):
    names = {0: "vss", 1: "vdd", "0": "vss", "1": "vdd"}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = net["bits"]
        offset = net.get("offset", 0)
        for index, bit in enumerate(bits):
            if bit in names:
                continue
            clean = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))
            if net.get("hide_name", 0):
                names[bit] = f"n{bit}"
            else:
                names[bit] = clean if len(bits) == 1 else f"{clean}{offset + index}"
    return names


def write(netlist, library, top, output, expected=None):
    module = netlist["modules"][top]
    pins = cell_pins(library)
    names = node_names(module)

    ports = []
    for name, port in module["ports"].items():
        ports += [names[bit] for bit in port["bits"]]
    if expected is not None and ports != expected:
        sys.exit(f"port order {' '.join(ports)} differs from the instance's {' '.join(expected)}")

    lines = [f".subckt {top} vdd vss {' '.join(ports)}"]
    for index, (instance, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in pins:
            sys.exit(f"cell {kind} is not in {library}")
        nodes = []
        for pin in pins[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin.lower())
            elif pin in cell["connections"]:
                nodes.append(names[cell["connections"][pin][0]])
            else:
                nodes.append(f"nc{index}_{pin.lower()}")
        lines.append(f"X{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")

    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("--top", default="loop_logic")
    parser.add_argument("--ports", help="port order that the instantiating netlist expects")
    arguments = parser.parse_args()
    with open(arguments.netlist) as handle:
        netlist = json.load(handle)
    expected = arguments.ports.split() if arguments.ports else None
    write(netlist, arguments.library, arguments.top, arguments.output, expected)


if __name__ == "__main__":
    main()

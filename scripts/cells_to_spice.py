#!/usr/bin/env python3
"""Write a Yosys JSON netlist of standard cells as a SPICE subcircuit."""

import argparse
import sys

from yosys_netlist import load


def read_cell_pins(spice_path):
    pins = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="standard-cell SPICE library")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True,
                        help="subcircuit port order, bus bits written as name<bit>")
    parser.add_argument("--power", default="dvdd")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args()

    ports = args.ports.split()
    module, names = load(args.netlist, args.top, ports)
    cell_pins = read_cell_pins(args.cells)

    def net(bit):
        if isinstance(bit, str):
            sys.exit("error: constant on a cell pin, run hilomap before writing the netlist")
        return names.setdefault(bit, f"n{bit}")

    lines = [f"* {args.top}: standard cells from synthesis", "",
             f".subckt {args.top} {' '.join(ports)} {args.power} {args.ground}"]
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_pins:
            sys.exit(f"error: cell {kind} has no SPICE subcircuit")
        nodes = []
        for pin in cell_pins[kind]:
            if pin == "VDD":
                nodes.append(args.power)
            elif pin == "VSS":
                nodes.append(args.ground)
            else:
                bits = cell["connections"].get(pin)
                if bits:
                    nodes.append(net(bits[0]))
                elif cell.get("port_directions", {}).get(pin) == "output":
                    nodes.append(f"unused{number}_{pin.lower()}")
                else:
                    sys.exit(f"error: input {pin} of {name} ({kind}) is not connected")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines += [".ends", ""]

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    main()

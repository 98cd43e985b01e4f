"""Reading a Yosys JSON netlist of standard cells, for the netlist writers beside this file."""

import json
import sys


def load(path, top, ports):
    """The module TOP of the netlist at PATH, and a name for each of its port bits (port and bit
    number for a bus, the port's name for one bit). Each of PORTS must be one of those names."""
    with open(path) as handle:
        design = json.load(handle)
    module = design["modules"].get(top)
    if module is None:
        sys.exit(f"error: module {top} not in {path}")
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                sys.exit(f"error: port {port} is tied to a constant")
            names[bit] = f"{port}{index}" if len(bits) > 1 else port
    missing = [port for port in ports if port not in names.values()]
    if missing:
        sys.exit(f"error: ports not in the netlist: {' '.join(missing)}")
    return module, names

#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sg13g2 standard cells as XSPICE digital gates.

The whole-circuit benches run the synthesised sequencer as event-driven XSPICE gates, one or two a
cell, between threshold bridges. XSPICE takes back the events of a time step that ngspice rejects,
which d_cosim can't, and it costs far less time than the cells' transistors. The function of each
cell is written out below from the cell library's data sheet; a cell that is not in the table stops
the script.
"""

import argparse
import re
import sys

from yosys_netlist import load

# cell: list of (XSPICE model, inputs, output), with inputs as cell pins, '~' for an inverted pin,
# and '_' naming a node inside the cell
GATES = {
    "sg13g2_inv_1": [("inv", ["A"], "Y")],
    "sg13g2_and2_1": [("and", ["A", "B"], "X")],
    "sg13g2_or2_1": [("or", ["A", "B"], "X")],
    "sg13g2_nand2_1": [("nand", ["A", "B"], "Y")],
    "sg13g2_nand3_1": [("nand", ["A", "B", "C"], "Y")],
    "sg13g2_nand4_1": [("nand", ["A", "B", "C", "D"], "Y")],
    "sg13g2_nor2_1": [("nor", ["A", "B"], "Y")],
    "sg13g2_nor3_1": [("nor", ["A", "B", "C"], "Y")],
    "sg13g2_nor2b_1": [("nor", ["A", "~B_N"], "Y")],
    "sg13g2_xor2_1": [("xor", ["A", "B"], "X")],
    "sg13g2_xnor2_1": [("xnor", ["A", "B"], "Y")],
    "sg13g2_a21o_1": [("and", ["A1", "A2"], "_and"), ("or", ["_and", "B1"], "X")],
    "sg13g2_a21oi_1": [("and", ["A1", "A2"], "_and"), ("nor", ["_and", "B1"], "Y")],
    "sg13g2_o21ai_1": [("or", ["A1", "A2"], "_or"), ("nand", ["_or", "B1"], "Y")],
}
# D flip-flop with an active-low reset, Q only
FLOPS = {"sg13g2_dfrbpq_1": ("D", "CLK", "RESET_B", "Q")}
# latch, transparent while GATE is high, Q only
LATCHES = {"sg13g2_dlhq_1": ("D", "GATE", "Q")}

MODELS = """\
* gate delays of the order of a standard cell's at 1.2 V
.model seq_inv d_inverter rise_delay=0.05n fall_delay=0.05n
.model seq_and d_and rise_delay=0.1n fall_delay=0.1n
.model seq_or d_or rise_delay=0.1n fall_delay=0.1n
.model seq_nand d_nand rise_delay=0.05n fall_delay=0.05n
.model seq_nor d_nor rise_delay=0.05n fall_delay=0.05n
.model seq_xor d_xor rise_delay=0.1n fall_delay=0.1n
.model seq_xnor d_xnor rise_delay=0.1n fall_delay=0.1n
.model seq_dff d_dff clk_delay=0.15n reset_delay=0.15n rise_delay=0.01n fall_delay=0.01n
.model seq_latch d_dlatch data_delay=0.15n enable_delay=0.15n rise_delay=0.01n fall_delay=0.01n
* the same, starting high
.model seq_dff_high d_dff clk_delay=0.15n reset_delay=0.15n rise_delay=0.01n fall_delay=0.01n ic=1
.model seq_latch_high d_dlatch data_delay=0.15n enable_delay=0.15n rise_delay=0.01n fall_delay=0.01n ic=1
* input thresholds at dvdd/2, so that a slow edge never reaches the logic as an unknown
.model seq_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1n fall_delay=1n
.model seq_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n
"""


def input_capacitances(liberty):
    """{(cell, pin): capacitance in pF} of every input pin in a Liberty file, read by its layout:
    'cell (NAME)' at two spaces, 'pin (NAME)' at four and the pin's attributes at six."""
    found = {}
    cell = pin = None
    with open(liberty) as handle:
        for line in handle:
            match = re.match(r"^  cell \(\"?([\w]+)\"?\)", line)
            if match:
                cell, pin = match.group(1), None
                continue
            match = re.match(r"^    pin \(\"?([\w]+)\"?\)", line)
            if match:
                pin = match.group(1)
                continue
            match = re.match(r"^      capacitance : ([0-9.eE+-]+);", line)
            if match and cell and pin:
                found[cell, pin] = float(match.group(1))
    if not found:
        sys.exit(f"error: no pin capacitance in {liberty}")
    return found


def initial_state(module, assignments):
    """{bit: 0 or 1} from NAME=VALUE words, NAME a register's net in the netlist and VALUE an integer
    whose bit k goes to the net's bit k."""
    state = {}
    for word in assignments.split():
        name, _, value = word.partition("=")
        info = module["netnames"].get(name)
        if info is None or not value.isdigit():
            sys.exit(f"error: {word} names no register of the netlist with a value")
        bits = info["bits"]
        if int(value) >> len(bits):
            sys.exit(f"error: {value} does not fit the {len(bits)} bits of {name}")
        for index, bit in enumerate(bits):
            state[bit] = (int(value) >> index) & 1
    return state


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--inputs", required=True, help="input ports in subcircuit order")
    parser.add_argument("--outputs", required=True, help="output ports in subcircuit order")
    parser.add_argument("--power", default="dvdd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--liberty", required=True, help="Liberty file whose input pin capacitances load the inputs")
    parser.add_argument("--state", help="initial state of every flip-flop and latch, as NAME=VALUE words "
                                        "with NAME a register's net (for example control.count=32)")
    args = parser.parse_args()

    inputs, outputs = args.inputs.split(), args.outputs.split()
    module, names = load(args.netlist, args.top, inputs + outputs)
    state = initial_state(module, args.state) if args.state else None

    def start(cell, pin):
        """Model suffix for a storage cell's initial value: low unless the state sets it high. With a
        state given, every storage cell must be in it."""
        if state is None:
            return ""
        bit = cell["connections"][pin][0]
        if bit not in state:
            sys.exit(f"error: the state leaves the {cell['type']} on net {net(cell, pin)} unset")
        return "_high" if state.pop(bit) else ""

    def net(cell, pin):
        bits = cell["connections"].get(pin)
        if not bits:
            sys.exit(f"error: pin {pin} of a {cell['type']} is not connected")
        if isinstance(bits[0], str):
            sys.exit(f"error: constant on pin {pin} of a {cell['type']}")
        return "d_" + names.setdefault(bits[0], f"n{bits[0]}")

    lines = [f"* {args.top}: synthesised standard cells as XSPICE digital gates",
             f"* Generated by scripts/cells_to_xspice.py from the Yosys netlist; do not edit.",
             *([f"* Starting state: {args.state}"] if args.state else []), "",
             f".subckt {args.top} {' '.join(inputs + outputs)} {args.power} {args.ground}", "",
             f"ain [{' '.join(inputs)}] [{' '.join('d_' + p for p in inputs)}] seq_adc",
             f"aout [{' '.join('d_' + p for p in outputs)}] [{' '.join(outputs)}] seq_dac", ""]
    for number, (_, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind in GATES:
            for part, (model, pins, out) in enumerate(GATES[kind]):
                nodes = []
                for pin in pins:
                    invert = pin.startswith("~")
                    pin = pin.lstrip("~")
                    node = f"d_c{number}{pin}" if pin.startswith("_") else net(cell, pin)
                    nodes.append(("~" if invert else "") + node)
                target = f"d_c{number}{out}" if out.startswith("_") else net(cell, out)
                single = model == "inv"
                source = nodes[0] if single else f"[{' '.join(nodes)}]"
                lines.append(f"a{number}_{part} {source} {target} seq_{model}")
        elif kind in FLOPS:
            d, clk, reset_b, q = FLOPS[kind]
            lines.append(f"a{number} {net(cell, d)} {net(cell, clk)} NULL ~{net(cell, reset_b)} "
                         f"{net(cell, q)} NULL seq_dff{start(cell, q)}")
        elif kind in LATCHES:
            d, gate, q = LATCHES[kind]
            lines.append(f"a{number} {net(cell, d)} {net(cell, gate)} NULL NULL "
                         f"{net(cell, q)} NULL seq_latch{start(cell, q)}")
        else:
            sys.exit(f"error: cell {kind} has no XSPICE function in this script")
    if state:
        sys.exit(f"error: the state sets {len(state)} bits that no flip-flop or latch holds")
    # input loads: the bridges draw nothing, so each input carries the cells' pin capacitance
    capacitances = input_capacitances(args.liberty)
    loads = {port: 0.0 for port in inputs}
    for cell in module["cells"].values():
        if not any(kind == cell["type"] for kind, _ in capacitances):
            sys.exit(f"error: {cell['type']} has no input pin in the Liberty file")
        for pin, bits in cell["connections"].items():
            for bit in bits:
                port = names.get(bit)
                if port in loads and (cell["type"], pin) in capacitances:
                    loads[port] += capacitances[cell["type"], pin]
    lines += ["", "* the cells' input pin capacitance"]
    lines += [f"c_{port} {port} {args.ground} {load * 1e3:.3g}f" for port, load in loads.items()]
    lines += ["", MODELS, ".ends", ""]

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    main()

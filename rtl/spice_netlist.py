#!/usr/bin/env python3
import argparse
import json
import os
import sys

SUPPLY_NETS = {"VDD": "vddd", "VSS": "vss"}
CONSTANT_NETS = {"0": "vss", "1": "vddd"}


def kit_cell_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("spice_netlist: PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")


def read_cell_pins(path):
    pins = {}
    statement = []
    with open(path) as handle:
        lines = handle.read().splitlines() + [""]
    for line in lines:
        if line.startswith("+"):
            statement.extend(line[1:].split())
            continue
        if statement and statement[0].lower() == ".subckt":
            pins[statement[1]] = statement[2:]
        statement = line.split()
    return pins


def bit_names(module):
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                sys.exit(f"spice_netlist: port {name} bit {index} is the constant {bit}")
            label = f"{name}[{index}]" if len(bits) > 1 else name
            if bit in names:
                sys.exit(f"spice_netlist: {label} is shorted to {names[bit]}")
            names[bit] = label
    return names


def net_name(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANT_NETS:
            sys.exit(f"spice_netlist: undefined bit '{bit}' in the netlist")
        return CONSTANT_NETS[bit]
    return names.get(bit, f"n{bit}")


def build(module_name, module, cell_pins):
    names = bit_names(module)

    # SUBCIRCUIT PINS, MSB FIRST
    pins = list(SUPPLY_NETS.values())
    for name, port in module["ports"].items():
        pins.extend(names[bit] for bit in reversed(port["bits"]))

    # CELL INSTANCES
    lines = [f".subckt {module_name} " + " ".join(pins)]
    for number, cell in enumerate(module["cells"].values()):
        kind = cell["type"]
        if kind not in cell_pins:
            sys.exit(f"spice_netlist: cell {kind} is not in the kit's SPICE library")
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_NETS:
                nodes.append(SUPPLY_NETS[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1:
                sys.exit(f"spice_netlist: pin {pin} of a {kind} is not connected to one net")
            nodes.append(net_name(bits[0], names))
        lines.append(f"X{number} " + " ".join(nodes) + f" {kind}")
    lines.append(".ends")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist_json")
    parser.add_argument("spice")
    parser.add_argument("--top", default="trim_decoder")
    parser.add_argument("--cells", default=None, help="kit standard-cell SPICE library")
    arguments = parser.parse_args()

    with open(arguments.netlist_json) as handle:
        design = json.load(handle)
    module = design["modules"].get(arguments.top)
    if module is None:
        sys.exit(f"spice_netlist: module {arguments.top} is not in {arguments.netlist_json}")
    cell_pins = read_cell_pins(arguments.cells or kit_cell_spice())

    lines = build(arguments.top, module, cell_pins)
    with open(arguments.spice, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

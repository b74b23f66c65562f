#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import sys


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("output_drive: PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                        "sg13g2_stdcell_typ_1p20V_25C.lib")


def cell_text(liberty, cell):
    start = liberty.find(f"cell ({cell})")
    if start < 0:
        sys.exit(f"output_drive: {cell} is not in the Liberty file")
    end = liberty.find("\n  cell (", start + 1)
    return liberty[start:end if end > 0 else len(liberty)]


# The slope of the 20-80% rise transition against load, at the fastest input edge and over the
# first three loads, divided by ln 4, so that this resistor into a capacitive load gives the
# cell's own rising edge. NOR pull-ups are the weaker side, and a rising output is what turns a
# tap driver or a bank switch on after a wake.
def rise_resistance(liberty, cell):
    table = re.compile(r"rise_transition \([^)]*\) \{\s*index_1 \(\"[^\"]*\"\);\s*"
                       r"index_2 \(\"([^\"]*)\"\);\s*values \(\s*\\?\s*\"([^\"]*)\"")
    slopes = []
    for loads, first_row in table.findall(cell_text(liberty, cell)):
        load = [float(value) for value in loads.split(",")]
        edge = [float(value) for value in first_row.split(",")]
        slopes.append((edge[2] - edge[0]) / (load[2] - load[0]))  # ns/pF is kohm
    if not slopes:
        sys.exit(f"output_drive: {cell} has no rise_transition table")
    return max(slopes) * 1e3 / math.log(4)


def drivers(module):
    """Cell type that drives each output bit, by SPICE-safe port name."""
    driven = {}
    for cell in module["cells"].values():
        for pin, direction in cell["port_directions"].items():
            if direction == "output":
                for bit in cell["connections"][pin]:
                    driven[bit] = cell["type"]
    found = {}
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        for index, bit in enumerate(port["bits"]):
            label = f"{name}{index}" if len(port["bits"]) > 1 else name
            if bit not in driven:
                sys.exit(f"output_drive: output {label} is driven by no cell")
            found[label] = driven[bit]
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist_json")
    parser.add_argument("params")
    parser.add_argument("--top", default="trim_decoder")
    parser.add_argument("--liberty", default=None)
    arguments = parser.parse_args()

    with open(arguments.netlist_json) as handle:
        module = json.load(handle)["modules"][arguments.top]
    with open(arguments.liberty or kit_liberty()) as handle:
        liberty = handle.read()

    lines = []
    for label, cell in drivers(module).items():
        ohms = rise_resistance(liberty, cell)
        lines.append(f".param {arguments.top}_rout_{label} = {ohms:.0f}  $ {cell}")
    with open(arguments.params, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

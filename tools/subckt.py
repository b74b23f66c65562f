"""Turn an xschem top-cell netlist into a plain subcircuit that ngspice can include."""
import re
import sys


def plain_subckt(text):
    lines = text.split("\n")
    out = []
    header = None
    for line in lines:
        if line.startswith("**.subckt"):
            header = line[2:]
            continue
        if header is not None and line.startswith("*+"):
            header += " " + line[2:]
            continue
        if header is not None:
            # xschem joins the bits of a bus port with commas
            out.append(" ".join(header.replace(",", " ").split()))
            header = None
        if line.startswith("**.ends"):
            out.append(".ends")
        elif line.strip().lower() == ".end":
            continue
        else:
            out.append(line)
    if not any(line.startswith(".subckt") for line in out) or ".ends" not in out:
        raise SystemExit("no top-cell subcircuit found in the xschem netlist")
    return "\n".join(out).rstrip() + "\n"


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    with open(source) as stream:
        text = plain_subckt(stream.read())
    with open(target, "w") as stream:
        stream.write(text)

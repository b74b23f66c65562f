"""Reading SPICE netlists: subcircuits, and the path of every HBT below the bench's device."""
import re


def subcircuits(text):
    """{name: (ports, instance lines)} of a netlist, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
        ports = [word for word in match[2].split() if "=" not in word]
        lines = [line.split() for line in match[3].split("\n") if line[:1].lower() == "x"]
        found[match[1].lower()] = (ports, lines)
    return found


def model_of(words):
    return [word for word in words if "=" not in word][-1].lower()


def hbt_probes(netlist):
    """{device path: (collector vector, emitter vector)} for every npn13G2 below the bench's xdut."""
    probes = {}

    def walk(cell, path, nets):
        ports, lines = netlist[cell]
        local = dict(zip(ports, nets))
        for words in lines:
            model = model_of(words)
            if model == "npn13g2":
                collector, emitter = (local.get(node, f"{path}.{node}") for node in (words[1], words[3]))
                probes[f"{path}.{words[0]}".lower()] = (collector, emitter)
            elif model in netlist:
                count = len(netlist[model][0])
                inner = [local.get(node, f"{path}.{node}") for node in words[1:1 + count]]
                walk(model, f"{path}.{words[0]}", inner)

    ports = netlist["quadmix"][0]
    walk("quadmix", "xdut", ["0" if port == "vss" else port for port in ports])
    return probes


# LOOP BREAKING

class NetlistError(ValueError):
    """A subcircuit, device or net that a netlist edit names and the netlist lacks."""


def subcircuit_lines(text, cell):
    """The lines of cell's subcircuit in text, .subckt to .ends, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}[ \t].*?^\.ends\b[^\n]*", text)
    if not match:
        raise NetlistError(f"no subcircuit {cell}")
    return match[0].split("\n")


def nodes_of(words):
    """The node words of an instance line: between its name and its model, without parameters."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    return plain[1:-1]


def copy_subcircuit(text, cell, copy, models=None):
    """Cell's subcircuit under the name copy, with the instances of each model in models renamed."""
    models = {old.lower(): new for old, new in (models or {}).items()}
    lines = subcircuit_lines(text, cell)
    words = lines[0].split()
    lines[0] = " ".join([words[0], copy, *words[2:]])
    lines[-1] = ".ends"

    used = set()
    for number, line in enumerate(lines[1:-1], start=1):
        words = line.split()
        if line[:1].lower() != "x" or model_of(words) not in models:
            continue
        model = model_of(words)
        position = max(index for index, word in enumerate(words) if "=" not in word)
        words[position] = models[model]
        lines[number] = " ".join(words)
        used.add(model)

    missing = sorted(set(models) - used)
    if missing:
        raise NetlistError(f"{cell} has no instance of {', '.join(missing)}")
    return lines


def break_net(lines, device, net, probe="vloop", injection="iloop"):
    """Subcircuit lines with device's pin on net moved to net_break, for a double-injection loop gain.

    The probe source runs from net_break (positive) to net at AC 1, and the injection source
    drives current into net_break at AC 0. Both are 0 at DC, so the operating point is kept.
    """
    broken = f"{net}_break"
    nets = {word.lower() for line in lines[1:-1] if line[:1].isalpha()
            for word in (line.split()[index] for index in nodes_of(line.split()))}
    nets |= {word.lower() for word in lines[0].split()[2:] if "=" not in word}
    if net.lower() not in nets:
        raise NetlistError(f"no net {net} in the subcircuit")
    if broken.lower() in nets:
        raise NetlistError(f"net {broken} is already in the subcircuit")

    found = [number for number, line in enumerate(lines[1:-1], start=1)
             if line.split() and line.split()[0].lower() == device.lower()]
    if not found:
        raise NetlistError(f"no device {device} in the subcircuit")
    words = lines[found[0]].split()
    pins = [index for index in nodes_of(words) if words[index].lower() == net.lower()]
    if len(pins) != 1:
        raise NetlistError(f"{device} has {len(pins)} pins on {net}, so the break is not defined")

    words[pins[0]] = broken
    edited = lines[:found[0]] + [" ".join(words)] + lines[found[0] + 1:-1]
    sources = [f"{probe} {broken} {net} dc 0 ac 1", f"{injection} 0 {broken} dc 0 ac 0"]
    return edited + sources + [lines[-1]]


def loop_copy(text, cell, copy, device, net):
    """Text of cell's subcircuit renamed copy, with the loop broken at device's pin on net."""
    return "\n".join(break_net(copy_subcircuit(text, cell, copy), device, net)) + "\n"

"""Count the devices of the analog section that the signal benches simulate, by kind."""
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.netlist import model_of, subcircuits

KINDS = {"sg13_lv_nmos": "MOS", "sg13_lv_pmos": "MOS", "sg13_hv_nmos": "MOS", "sg13_hv_pmos": "MOS",
         "npn13g2": "HBT", "rppd": "rppd", "rhigh": "rhigh", "cap_cmim": "cap_cmim"}


def count(netlist, cell, found):
    for words in netlist[cell][1]:
        model = model_of(words)
        if model in netlist:
            count(netlist, model, found)
        elif model in KINDS:
            found[KINDS[model]] += 1


def main(top, paths):
    netlist = {}
    for path in paths:
        netlist |= subcircuits(Path(path).read_text())
    if top not in netlist:
        raise SystemExit(f"devices: no subcircuit {top} in {' '.join(paths)}")
    found = Counter()
    count(netlist, top, found)
    print(f"{top}: " + ", ".join(f"{found[kind]} {kind}" for kind in ("MOS", "HBT", "rppd", "rhigh", "cap_cmim")))
    return found


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])

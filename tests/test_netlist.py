import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from quadmix.netlist import NetlistError, break_net, copy_subcircuit, hbt_probes, loop_copy, subcircuits
from subckt import plain_subckt

NETLIST = """
.subckt leaf vcc_sw vss in out
XQ1 out in tail vss npn13G2 Nx=2
XQ2 vcc_sw out inner vss npn13G2 Nx=1
XR1 tail vss vss rppd w=1u l=2u m=1 b=0
.ends
.subckt qm_analog vcc vss a b
xleaf vcc vss a
+ b leaf
.ends
.subckt quadmix vcc vddd vss rf if
xanalog vcc vss rf if qm_analog
.ends
"""


def test_probes_follow_ports_and_inner_nets():
    probes = hbt_probes(subcircuits(NETLIST))
    assert probes == {
        "xdut.xanalog.xleaf.xq1": ("if", "xdut.xanalog.xleaf.tail"),
        "xdut.xanalog.xleaf.xq2": ("vcc", "xdut.xanalog.xleaf.inner"),
    }


def test_ground_port_is_node_zero():
    text = NETLIST.replace("XQ2 vcc_sw out inner", "XQ2 vcc_sw out vss")
    assert hbt_probes(subcircuits(text))["xdut.xanalog.xleaf.xq2"] == ("vcc", "0")


def test_missing_top_fails():
    with pytest.raises(KeyError):
        hbt_probes(subcircuits(NETLIST.replace("quadmix", "other")))


def test_xschem_bus_ports_become_plain_ports():
    text = ("** sch_path: a.sch\n**.subckt cell vss sel[1],sel[0]\n*+ pth[2],pth[1],pth[0]\n"
            "XM1 d sel[1] vss vss sg13_lv_nmos w=1u l=0.13u\n**.ends\n.end\n")
    plain = plain_subckt(text)
    assert ".subckt cell vss sel[1] sel[0] pth[2] pth[1] pth[0]\n" in plain
    assert plain.rstrip().endswith(".ends")
    assert "\n.end\n" not in plain


def test_xschem_netlist_without_subcircuit_fails():
    with pytest.raises(SystemExit):
        plain_subckt("** sch_path: a.sch\nXM1 d g s b sg13_lv_nmos\n.end\n")


# LOOP BREAKING

DRIVER = """
.subckt other a b
XR1 a b vss rppd w=1u l=2u m=1 b=0
.ends
.subckt driver vcc vss ref out
*.opin out
XQ5 gate ref out vss npn13G2 Nx=2
XM38 gate bias vcc vcc sg13_hv_pmos w=4u l=1u ng=1 m=1
XM41 out gate source source sg13_hv_pmos w=80u
+ l=0.45u ng=8 m=1
XM40 source bias vcc vcc sg13_hv_pmos w=80u l=0.45u ng=8 m=1
.ends
.subckt top vcc vss ref out
xdriver vcc vss ref out driver
.ends top
"""


def test_loop_copy_breaks_the_gate():
    assert loop_copy(DRIVER, "driver", "driver_loop", "XM41", "gate").split("\n") == [
        ".subckt driver_loop vcc vss ref out",
        "*.opin out",
        "XQ5 gate ref out vss npn13G2 Nx=2",
        "XM38 gate bias vcc vcc sg13_hv_pmos w=4u l=1u ng=1 m=1",
        "XM41 out gate_break source source sg13_hv_pmos w=80u l=0.45u ng=8 m=1",
        "XM40 source bias vcc vcc sg13_hv_pmos w=80u l=0.45u ng=8 m=1",
        "vloop gate_break gate dc 0 ac 1",
        "iloop 0 gate_break dc 0 ac 0",
        ".ends",
        "",
    ]


def test_copy_renames_instances():
    assert copy_subcircuit(DRIVER, "top", "top_loop", {"driver": "driver_loop"}) == [
        ".subckt top_loop vcc vss ref out",
        "xdriver vcc vss ref out driver_loop",
        ".ends",
    ]


def test_copy_parses_as_a_subcircuit():
    text = loop_copy(DRIVER, "driver", "driver_loop", "XM41", "gate")
    ports, lines = subcircuits(text)["driver_loop"]
    assert ports == ["vcc", "vss", "ref", "out"]
    assert ["XM41", "out", "gate_break", "source", "source"] == lines[2][:5]


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        loop_copy(DRIVER, "drive", "driver_loop", "XM41", "gate")


def test_missing_device_fails():
    with pytest.raises(NetlistError, match="no device"):
        loop_copy(DRIVER, "driver", "driver_loop", "XM42", "gate")


def test_missing_net_fails():
    with pytest.raises(NetlistError, match="no net"):
        loop_copy(DRIVER, "driver", "driver_loop", "XM41", "pass_gate")


def test_net_off_the_device_fails():
    with pytest.raises(NetlistError, match="0 pins"):
        loop_copy(DRIVER, "driver", "driver_loop", "XM40", "gate")


def test_net_on_two_pins_fails():
    with pytest.raises(NetlistError, match="2 pins"):
        loop_copy(DRIVER, "driver", "driver_loop", "XM41", "source")


def test_taken_break_name_fails():
    text = DRIVER.replace("XM38 gate bias", "XM38 gate_break bias")
    with pytest.raises(NetlistError, match="already"):
        loop_copy(text, "driver", "driver_loop", "XM41", "gate")


def test_missing_model_fails():
    with pytest.raises(NetlistError, match="no instance"):
        copy_subcircuit(DRIVER, "top", "top_loop", {"drivers": "driver_loop"})


def test_break_keeps_other_lines():
    lines = copy_subcircuit(DRIVER, "driver", "driver_loop")
    broken = break_net(lines, "xq5", "ref", probe="vprobe", injection="iinject")
    assert broken[2] == "XQ5 gate ref_break out vss npn13G2 Nx=2"
    assert broken[-3:] == ["vprobe ref_break ref dc 0 ac 1", "iinject 0 ref_break dc 0 ac 0", ".ends"]
    assert broken[:2] + broken[3:-3] == lines[:2] + lines[3:-1]


# THE PROJECT'S OWN HIERARCHY

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "netlist"
LEVELS = [ROOT / "spice" / "quadmix.spice", ROOT / "spice" / "qm_analog.spice", ROOT / "benches" / "dut.inc"]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def test_every_instance_fits_its_subcircuit():
    # A port added to a cell and not to the level above would shift every net after it
    cells = sorted(BUILT.glob("*.spice"))
    assert len(cells) >= 7, "run make netlists first"
    netlist = {}
    for path in [STDCELLS] + cells + LEVELS:
        netlist |= subcircuits(path.read_text())
    checked = 0
    for name, (ports, lines) in netlist.items():
        for words in lines:
            model = [word for word in words if "=" not in word][-1].lower()
            if model in netlist:
                nodes = [word for word in words[1:] if "=" not in word][:-1]
                assert len(nodes) == len(netlist[model][0]), f"{words[0]} in {name}: {len(nodes)} nodes for {model}"
                checked += 1
    assert checked > 30  # the decoder's cells and the analog hierarchy

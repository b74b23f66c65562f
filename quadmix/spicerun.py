"""Decks that the command benches build and run themselves, from the header and cells that sign-off hands them."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "quadmix.spice"
ANALOG = ROOT / "spice" / "qm_analog.spice"
COSIM = ROOT / "benches" / "cosim.inc"
DUT = ROOT / "benches" / "dut.inc"
HARNESS = ROOT / "benches" / "harness.inc"
PINS = "vcc vddd 0 rf_p rf_n lo_p lo_n if_p if_n pd gtrim[3] gtrim[2] gtrim[1] gtrim[0] ptrim[3] ptrim[2] ptrim[1] ptrim[0]"

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|unable to open|undefined parameter|mismatched XSPICE/co-simulator", re.I | re.M)
DECODER = ROOT / "build" / "cosim" / "trim_decoder.vvp"


class SimulationFailed(RuntimeError):
    """ngspice stopped, or said something that makes its results worthless."""

# Every run that reads a 30 MHz phasor: trap at 2.5 ps reads the image within 0.2 dB of a
# 1.25 ps run, where gear at 5 ps reads it 4 dB off. The method is set in the control block,
# because the AC benches need gear for their transient operating point.
IRR_STEP = "2.5p"


def irr_tran(end):
    return f"option method=trap\ntran {IRR_STEP} {end} 0 {IRR_STEP}"


def given(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SystemExit(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return value


def deck(title, header, body, control):
    """A whole deck: header, the listed cells, the top level with the decoder in d_cosim, the harness and the stimulus."""
    cells = Path(given("NETLIST")).read_text()
    # A d_cosim that cannot open its file runs on with every output at 0, or hangs
    if not DECODER.is_file():
        raise SimulationFailed(f"{DECODER} is not built: run make netlists")
    top = [f".include {ANALOG}", DUT.read_text().replace(".include cosim.inc", ""),
           COSIM.read_text().replace("$ROOT", str(ROOT)), f"xdut {PINS} quadmix_cosim"]
    parts = [f"* {title}", header, cells, *top, f".include {HARNESS}", body,
             ".control", "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end"]
    return "\n".join(parts) + "\n"


def run(text, name, folder):
    """Write the deck as NAME.sp in folder, run ngspice in batch mode there and return its log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or problems:
        raise SimulationFailed(f"{name}: exit {done.returncode}; " + "; ".join(problems[:3]))
    return log


def image_then_wanted(switch="250n"):
    """RF from 100 ohm: the image tone, then from switch the wanted tone at the same level (as benches/mix.sp)."""
    tones = "(v(wanted_on)*sin({2*pi*5.2e9}*time) + (1-v(wanted_on))*sin({2*pi*5.14e9}*time))"
    return "\n".join([
        f"vwanted wanted_on 0 pwl(0 0 {switch} 0 {{{switch}+1n}} 1)",
        f"brfp rf_source_p 0 v = {{rfamp/2}}*{tones}",
        f"brfn rf_source_n 0 v = {{-rfamp/2}}*{tones}",
        "rrfp rf_source_p rf_p 50",
        "rrfn rf_source_n rf_n 50",
    ])


def rf_tone(frequency_parameter="frf", amplitude_parameter="rfamp"):
    """The RF source of the signal benches: a differential tone from 100 ohm."""
    return "\n".join([
        f"vrfp rf_source_p 0 sin(0 {{{amplitude_parameter}/2}} {{{frequency_parameter}}})",
        f"vrfn rf_source_n 0 sin(0 {{-{amplitude_parameter}/2}} {{{frequency_parameter}}})",
        "rrfp rf_source_p rf_p 50",
        "rrfn rf_source_n rf_n 50",
    ])


def circuit_hbts():
    """Collector and emitter nodes of every npn13G2 in the cells and the levels above them."""
    from quadmix.netlist import hbt_probes, subcircuits

    netlist = subcircuits(Path(given("NETLIST")).read_text()) | subcircuits(TOP.read_text()) | subcircuits(ANALOG.read_text())
    probes = hbt_probes(netlist)
    if not probes:
        raise SystemExit("no npn13G2 found in the cells")
    return probes

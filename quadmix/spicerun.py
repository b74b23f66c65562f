"""Decks that the command benches build and run themselves, from the header and cells that sign-off hands them."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "quadmix.spice"
ANALOG = ROOT / "spice" / "qm_analog.spice"
COSIM = ROOT / "benches" / "cosim.inc"
HARNESS = ROOT / "benches" / "harness.inc"
PINS = "vcc vddd 0 rf_p rf_n lo_p lo_n if_p if_n pd gtrim3 gtrim2 gtrim1 gtrim0 ptrim3 ptrim2 ptrim1 ptrim0"

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|unable to open|undefined parameter", re.I | re.M)


class SimulationFailed(RuntimeError):
    """ngspice stopped, or said something that makes its results worthless."""


def given(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SystemExit(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return value


def deck(title, header, body, control, rtl=True):
    """A whole deck: header, the listed cells, the top level, the harness and the stimulus.

    With rtl, the decoder runs as RTL in d_cosim, as in the signal decks; else all is transistors.
    """
    cells = Path(given("NETLIST")).read_text()
    if rtl:
        top = [f".include {ANALOG}", COSIM.read_text().replace("$ROOT", str(ROOT)), f"xdut {PINS} quadmix_cosim"]
    else:
        top = [f".include {TOP}", f"xdut {PINS} quadmix"]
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


def wanted_then_image(amplitude_parameter="rfamp", switch="250n"):
    """RF from 100 ohm: the wanted tone, then from switch the image tone at the same level."""
    tones = "(v(wanted_on)*sin({2*pi*5.2e9}*time) + (1-v(wanted_on))*sin({2*pi*5.14e9}*time))"
    return "\n".join([
        f"vwanted wanted_on 0 pwl(0 1 {switch} 1 {{{switch}+1n}} 0)",
        f"brfp rf_source_p 0 v = {{{amplitude_parameter}/2}}*{tones}",
        f"brfn rf_source_n 0 v = {{-{amplitude_parameter}/2}}*{tones}",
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

"""Runs outside CI: each block's shortest bench at the process crossings, and the supply ramps."""
import argparse
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "crossings"
CONFIG = FOLDER / "quadmix.toml"

# CROSSINGS
# Transistors are MOS and HBT together; passives are rppd, rhigh and cap_cmim together.
CROSSINGS = {
    "ss_bcs_cold": {"process": "ss", "vdd": 2.375, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "wcs", "vddd": 1.08},
    "ff_wcs_hot_low": {"process": "ff", "vdd": 2.375, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "bcs", "vddd": 1.08},
    "tt_wcs_hot": {"process": "tt", "vdd": 2.5, "temp": 85, "res": "wcs", "cap": "wcs", "vddd": 1.2},
}

# Shortest bench for each block, in running order, with its own options
# A gain-code 15 row would make mix run twice at each point, so the code is fixed at mid-scale.
BENCHES = {
    "startup": [],
    "stability": [],
    "follower": [],
    "pd": [],
    "lshift": [],
    "mix": ["--at", "gcode=8"],
}
REFERENCE = {"lshift": "typ"}  # no row holds the level shifter, so it also runs at typical

# RAMPS
RAMPS = {"typ": [], "slow": ["--at", "vdd=2.625", "--at", "temp=-40"]}

LSHIFT = """
[[bench]]
name = "lshift"
deck = "build/crossings/lshift.sp"
minutes = 10
"""
RAMP = """
[[bench]]
name = "ramp"
command = "python3 benches/ramp.py"
cell = ["qm_core", "qm_bias", "qm_ppf", "qm_ifbuf", "qm_lshift", "qm_tapdrive"]
minutes = 120
"""


def corner(name, values):
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{values["process"]}"', f'vdd = {values["vdd"]}',
             f'temp = {values["temp"]}']
    lines += [f'{key} = "{values[key]}"' for key in ("res", "cap", "hbt") if key in values]
    lines.append(f'params = {{vddd = {values["vddd"]}}}')
    return "\n".join(lines)


def write_config():
    """A configuration beside the build that adds the crossings, the level-shifter deck and the ramp bench."""
    FOLDER.mkdir(parents=True, exist_ok=True)

    # The level-shifter deck sets typical models, temperature and supplies of its own, which
    # signoff refuses, so the copy leaves them to the corner's header.
    lines = (ROOT / "benches" / "lshift.sp").read_text().splitlines()
    own = [line for line in lines if line.startswith((".lib ", ".temp ", ".param vdd="))]
    if len(own) != 5:
        raise SystemExit(f"benches/lshift.sp: expected three .lib, one .temp and one .param vdd= line, found {own}")
    deck = "\n".join(line for line in lines if line not in own)
    deck = deck.replace(".include ../build/netlist/qm_lshift.spice", ".include ../netlist/qm_lshift.spice")
    (FOLDER / "lshift.sp").write_text(deck + "\n")

    parts = ['include = "signoff/quadmix.toml"'] + [corner(name, values) for name, values in CROSSINGS.items()]
    CONFIG.write_text("\n\n".join(parts) + "\n" + LSHIFT + RAMP)


def simulate(bench, corner_name, extra, out):
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner_name, "--samples", "0",
               "-j", "1", "--out", str(out.relative_to(ROOT)), *extra]
    print(" ".join(command), flush=True)
    start = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    summary = f"exit {done.returncode}, {cpu:.0f} CPU s, {time.time() - start:.0f} s of wall time"
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr + summary + "\n")
    print(done.stdout[-3000:], done.stderr[-2000:], summary, sep="\n", flush=True)
    return done.returncode


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", nargs="*", help="benches (and 'ramp') to run, all by default")
    parser.add_argument("--config", action="store_true", help="write the configuration and stop")
    arguments = parser.parse_args()
    write_config()
    if arguments.config:
        return 0

    chosen = arguments.only or [*BENCHES, "ramp"]
    unknown = sorted(set(chosen) - {*BENCHES, "ramp"})
    if unknown:
        parser.error(f"no such bench: {', '.join(unknown)}")
    failures = 0
    for bench, extra in BENCHES.items():
        if bench in chosen:
            corners = [*CROSSINGS, REFERENCE[bench]] if bench in REFERENCE else list(CROSSINGS)
            for name in corners:
                failures += simulate(bench, name, extra, FOLDER / "runs" / f"{bench}-{name}") != 0
    if "ramp" in chosen:
        for name, extra in RAMPS.items():
            failures += simulate("ramp", name, extra, FOLDER / "runs" / f"ramp-{name}") != 0
    # A run that misses a row exits 1 as well, and is counted here
    print(f"{failures} runs failed or missed a row")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

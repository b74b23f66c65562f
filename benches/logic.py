"""Failed checks of the trim decoder testbench in Icarus, on the RTL and on the synthesised cells."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import report
from quadmix.spicerun import given

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests/logic/trim_decoder_tb.sv"
RTL = ROOT / "rtl/trim_decoder.sv"
SYNTHESIS = ROOT / "rtl/synth.tcl"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CLOSING = re.compile(r"(\d+) passed, (\d+) failed")
SPECIFY = re.compile(r"^\s*specify\b.*?^\s*endspecify\b[^\n]*\n", re.MULTILINE | re.DOTALL)
TIMEOUT = 300


def fail(message):
    raise SystemExit(f"logic bench: {message}")


def call(command, folder, log):
    """Runs one tool into its own log and returns the status and the output."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} ran past {TIMEOUT} s")
    (folder / log).write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout


def simulate(name, sources, folder):
    """Compiles and runs the testbench, and returns its count of failed checks."""
    program = folder / f"{name}.vvp"
    status, _ = call(["iverilog", "-g2012", "-s", "trim_decoder_tb", "-o", str(program), *map(str, sources)],
                     folder, f"{name}_iverilog.log")
    if status != 0:
        fail(f"{name} did not compile, see {folder / (name + '_iverilog.log')}")

    status, output = call(["vvp", "-n", str(program)], folder, f"{name}_vvp.log")
    closing = [line.strip() for line in output.splitlines() if "passed" in line]
    if len(closing) != 1:
        fail(f"{name} printed {len(closing)} closing lines, not one")
    match = CLOSING.fullmatch(closing[0])
    if not match:
        fail(f"{name} closing line is unreadable: '{closing[0]}'")
    passed, failed = map(int, match.groups())
    if passed + failed == 0:
        fail(f"{name} ran no check")

    # The testbench stops through $fatal when a check failed, so only a clean count must end cleanly.
    if failed == 0 and status != 0:
        fail(f"{name} ended with status {status} after '{closing[0]}'")
    print(f"{name}: {closing[0]}", flush=True)
    return failed


def gate_netlist(folder):
    """The decoder's cells from the project's own synthesis script, written as Verilog."""
    tree = folder / "synth"
    (tree / "build/synth").mkdir(parents=True, exist_ok=True)
    if not (tree / "rtl").exists():
        (tree / "rtl").symlink_to(ROOT / "rtl")
    script = tree / "gate.tcl"
    script.write_text(f"source {SYNTHESIS}\nyosys write_verilog -noattr gate.v\n")
    status, _ = call(["yosys", "-q", "-c", str(script)], tree, "yosys.log")
    if status != 0 or not (tree / "gate.v").is_file():
        fail(f"synthesis failed, see {tree / 'yosys.log'}")
    return tree / "gate.v"


def cell_models(folder):
    """The kit's cell models without their specify blocks, which Icarus refuses, beside the primitives."""
    text = (CELL_MODELS / "sg13g2_stdcell.v").read_text()
    stripped = SPECIFY.sub("", text)
    if re.search(r"^\s*(end)?specify\b", stripped, re.MULTILINE):
        fail("a specify block is left in the cell models")
    (folder / "sg13g2_stdcell.v").write_text(stripped)
    shutil.copy(CELL_MODELS / "sg13g2_udp.v", folder / "sg13g2_udp.v")
    return [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]


for tool in ("iverilog", "vvp", "yosys"):
    if shutil.which(tool) is None:
        fail(f"{tool} is not installed")

folder = Path(given("DIR")).resolve()
folder.mkdir(parents=True, exist_ok=True)

failures = simulate("rtl", [TESTBENCH, RTL], folder)
failures += simulate("gates", [TESTBENCH, gate_netlist(folder), *cell_models(folder)], folder)
report("failures", failures)

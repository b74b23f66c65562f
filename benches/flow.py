"""Slack at the slow and fast corners and routing violations of trim_decoder after the stock flow."""
import json
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import report

ROOT = Path(__file__).resolve().parents[1]
STAGE = Path("ihp-sg13g2/trim_decoder/base")
WORK = ROOT / "build/flow"
CORNERS = ("slow", "fast")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


def fail(message):
    raise SystemExit(f"flow bench: {message}")


def worst_slack(corner):
    """Worst of setup and hold slack at one corner, in ns."""
    slacks = []
    for delay in ("max", "min"):
        path = WORK / "reports" / STAGE / f"slack_{corner}_{delay}.json"
        if not path.is_file():
            fail(f"{path} is missing")
        checks = json.loads(path.read_text()).get("checks", [])
        if not checks:
            fail(f"{path} holds no timed path")
        slacks += [float(check["slack"]) * 1e9 for check in checks]
    return min(slacks)


def route_violations():
    """The router's count from both the last iteration in its log and the stage metrics."""
    log = WORK / "logs" / STAGE / "5_2_route.log"
    metrics = WORK / "logs" / STAGE / "5_2_route.json"
    for path in (log, metrics):
        if not path.is_file():
            fail(f"{path} is missing")
    counts = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not counts:
        fail(f"no 'Number of violations' line in {log}")
    final = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(final, int):
        fail(f"detailedroute__route__drc_errors is missing from {metrics}")
    return max(int(counts[-1]), final)


if subprocess.run(["bash", str(ROOT / "flow/run.sh")]).returncode != 0:
    fail("the flow script failed")

# The platform has no derate file, so the derate must reach the final SDC from our own.
constraints = (WORK / "results" / STAGE / "6_final.sdc").read_text()
for line in DERATES:
    if line not in constraints:
        fail(f"'{line}' is missing from the final SDC")

figures = {f"slack_{corner}_ns": worst_slack(corner) for corner in CORNERS}
figures["violations"] = route_violations()
for name, value in figures.items():
    report(name, value)

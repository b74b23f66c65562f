"""Plot the settling record of the typical and slow runs, as doc/settling.png."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = Path("build/signoff")


def table(corner):
    found = sorted((RUNS / f"settling_{corner}").glob(f"**/{corner}/settling.txt"))
    if not found:
        raise SystemExit(f"settling_plot: no settling.txt for {corner} under {RUNS}; run make settling first")
    rows = [line.split() for line in found[-1].read_text().splitlines()[1:]]
    return [(float(end), float(plain), float(extra)) for end, plain, extra in rows]


figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
for corner, colour in ("typ", "tab:blue"), ("slow", "tab:red"):
    rows = table(corner)
    axes.plot([row[0] for row in rows], [row[1] for row in rows], "o--", color=colour, label=f"{corner}, one period")
    axes.plot([row[0] for row in rows], [row[2] for row in rows], "s-", color=colour, label=f"{corner}, extrapolated")
axes.axhline(35, color="gray", linewidth=0.8)
axes.set_xlabel("end of IF period (ns)")
axes.set_ylabel("image rejection (dB)")
axes.set_ylim(20, 80)
axes.grid(alpha=0.3)
axes.legend(fontsize=7, loc="lower right")
figure.tight_layout()
figure.savefig(sys.argv[1] if len(sys.argv) > 1 else "doc/settling.png")

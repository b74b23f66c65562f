import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import differential, report, waves
from quadmix.measure import agreed, available_power_dbm, iip3_windows

TONE_PEAK = 0.05030  # open-circuit peak of each tone, as in the deck
WINDOWS = (400e-9, 600e-9, 800e-9)  # two successive 200 ns windows
AGREEMENT_DB = 0.5

record = waves("iip3.txt")
output = differential(record, "if_p", "if_n")
readings = iip3_windows(record["time"], output, available_power_dbm(TONE_PEAK), (30e6, 35e6), WINDOWS)
print("IIP3 by window: " + " ".join(f"{reading:.2f}" for reading in readings) + " dBm")
report("iip3_dbm", agreed(readings, AGREEMENT_DB, "IIP3"))

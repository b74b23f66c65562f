import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import differential, report, waves
from quadmix.measure import available_power_dbm, iip3_dbm, tone

TONE_PEAK = 0.05030  # open-circuit peak of each tone, as in the deck
WINDOW = 200e-9
END = 380e-9

record = waves("iip3.txt")
time = record["time"]
output = differential(record, "if_p", "if_n")


def amplitude(frequency):
    return abs(tone(time, output, frequency, END - WINDOW, round(WINDOW * frequency)))


fundamentals = [amplitude(30e6), amplitude(35e6)]
products = [amplitude(25e6), amplitude(40e6)]
print(f"fundamentals {fundamentals[0]:.4g} {fundamentals[1]:.4g} V, third-order {products[0]:.4g} {products[1]:.4g} V")
report("iip3_dbm", iip3_dbm(available_power_dbm(TONE_PEAK), fundamentals, products))

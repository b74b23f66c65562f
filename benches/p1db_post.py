import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from quadmix.bench import IF_FREQUENCY, differential, report, signal, waves
from quadmix.measure import MeasurementError, available_power_dbm, average, p1db_dbm, tone

STEP = 220e-9 / 3  # must match the deck's envelope

record = waves("p1db.txt")
time = record["time"]
output = differential(record, "if_p", "if_n")
envelope = signal(record, "v(envelope)")

steps = int(round(time[-1] / STEP))
if steps < 4:
    raise MeasurementError(f"only {steps} amplitude steps in the record")

inputs, outputs = [], []
for step in range(steps):
    stop = (step + 1) * STEP
    start = stop - 1 / IF_FREQUENCY
    inputs.append(available_power_dbm(average(time, envelope, start, stop)))
    outputs.append(abs(tone(time, output, IF_FREQUENCY, start, 1)))

for power, amplitude in zip(inputs, outputs):
    print(f"step {power:7.2f} dBm  IF {1e3 * amplitude:8.3f} mV peak")
report("p1db_dbm", p1db_dbm(np.array(inputs), np.array(outputs)))

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import IF_FREQUENCY, differential, report, signal, waves
from quadmix.measure import MeasurementError, envelope, settled_tone, tone, wake_time

FINAL_END = 250e-9
STEP = 1e-9

final_record = waves("final.txt")
final_output = differential(final_record, "if_p", "if_n")
rough = abs(tone(final_record["time"], final_output, IF_FREQUENCY, FINAL_END - 1 / IF_FREQUENCY, 1))
final = abs(settled_tone(final_record["time"], final_output, IF_FREQUENCY, FINAL_END, 1, 0.005 * rough))

record = waves("wake.txt")
time = record["time"]
pin = signal(record, "v(pd)")
falling = [index for index in range(1, len(pin)) if pin[index - 1] >= pin.max() / 2 > pin[index]]
if not falling:
    raise MeasurementError("pd never falls in the wake record")
release = time[falling[0]]

times, amplitudes = envelope(time, differential(record, "if_p", "if_n"), IF_FREQUENCY, STEP)
print(f"final amplitude {1e3 * final:.3f} mV peak from the always-on run, release at {1e9 * release:.2f} ns")
report("wake_ns", 1e9 * wake_time(times, amplitudes, final, release))

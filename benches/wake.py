"""Wake-up: IF amplitude after a pd release against a settled always-on run at the same corner, codes and level."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import IF_FREQUENCY, LO_FREQUENCY, differential, if_readings_at, report
from quadmix.measure import MeasurementError, agreed, envelope, lo_lowpass, read_waves, signal, tone, wake_time
from quadmix.spicerun import deck, given, rf_tone, run

FINAL_END = 200e-9
ASSERT = 1e-9
RELEASE = 80e-9
WAKE_END = 400e-9
STEP = 1e-9
RESIDUE = 1e-4
GAIN_AGREEMENT_DB = 0.05
STIMULUS = "\n".join([rf_tone(), ".param frf=5.2e9 rfamp=0.02828 loamp=0.8944 gcode=8 pcode=8 reassert=2"])

folder = Path(given("DIR"))
header = Path(given("HEADER")).read_text()

# ALWAYS ON, FOR THE FINAL AMPLITUDE
# A separate run, so that a bias tail still rising at the end of the wake record cannot set its own reference
body = STIMULUS + "\n.param pdhigh=0 assert=0.5 release=1"
run(deck("wake reference, always on", header, body, f"save v(if_p) v(if_n)\ntran 5p {FINAL_END} 0 5p\nwrdata final.txt v(if_p) v(if_n)"),
    "final", folder)
final_record = read_waves(folder / "final.txt")
scale = abs(tone(final_record["time"], differential(final_record, "if_p", "if_n"), IF_FREQUENCY, FINAL_END - 1 / IF_FREQUENCY, 1))
readings = [abs(reading) for reading in if_readings_at(final_record, FINAL_END, RESIDUE * scale)]
final = 10 ** (agreed([20 * math.log10(value) for value in readings], GAIN_AGREEMENT_DB, "final amplitude") / 20)

# FROM POWER-DOWN
# The operating point is found powered up and pd rises at once. An operating point found
# powered down fails at 85 C: once d_cosim first reports, ngspice solves again from the old
# solution and the PTAT core's self-heating nodes turn NaN. By the release every line and
# coupling has settled in power-down. pd falls at RELEASE with a 100 ps edge.
body = STIMULUS + f"\n.param pdhigh=0 assert={ASSERT} release={RELEASE}"
control = f"save v(if_p) v(if_n) v(pd)\ntran 5p {WAKE_END} 0 5p\nwrdata wake.txt v(if_p) v(if_n) v(pd)"
run(deck("wake from power-down", header, body, control), "wake", folder)
record = read_waves(folder / "wake.txt")
time = record["time"]
pin = signal(record, "v(pd)")
falling = [index for index in range(1, len(pin)) if pin[index - 1] >= pin.max() / 2 > pin[index]
           and time[index] > ASSERT]
if not falling:
    raise MeasurementError("pd never falls in the wake record")
release = time[falling[0]]

smooth_time, smooth = lo_lowpass(time, differential(record, "if_p", "if_n"), LO_FREQUENCY)
times, amplitudes = envelope(smooth_time, smooth, IF_FREQUENCY, STEP)
print(f"final amplitude {1e3 * final:.3f} mV peak from the always-on run, release at {1e9 * release:.2f} ns")
report("wake_ns", 1e9 * wake_time(times, amplitudes, final, release))

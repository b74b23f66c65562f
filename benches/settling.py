"""Settling record: a 600 ns wanted run and a 600 ns image run, with the IRR of every IF period, plain and extrapolated."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import IF_FREQUENCY, LO_FREQUENCY, differential
from quadmix.measure import irr_db, lo_lowpass, lowpass_response, read_waves, tone
from quadmix.spicerun import deck, given, irr_tran, rf_tone, run

END = 600e-9
LEVELS = ".param rfamp=0.02828 loamp=0.8944 gcode=8 pcode=8 pdhigh=0 assert=0.5 release=1 reassert=2"

folder = Path(given("DIR"))
header = Path(given("HEADER")).read_text()

periods = {}
for name, frequency in ("wanted", 5.2e9), ("image", 5.14e9):
    body = "\n".join([rf_tone(), f".param frf={frequency}", LEVELS])
    control = f"save v(if_p) v(if_n)\n{irr_tran(END)}\nwrdata {name}.txt v(if_p) v(if_n)"
    run(deck(f"settling record, {name} tone", header, body, control), name, folder)
    record = read_waves(folder / f"{name}.txt")
    smooth_time, smooth = lo_lowpass(record["time"], differential(record, "if_p", "if_n"), LO_FREQUENCY)
    response = lowpass_response(IF_FREQUENCY, LO_FREQUENCY)
    count = math.floor((END - smooth_time[0]) * IF_FREQUENCY)
    ends = [END - (count - 1 - k) / IF_FREQUENCY for k in range(count)]
    periods[name] = [tone(smooth_time, smooth, IF_FREQUENCY, end - 1 / IF_FREQUENCY, 1) / response for end in ends]


def extrapolated(values):
    first, second, third = values
    return (first * third - second ** 2) / (first + third - 2 * second)


lines = ["end_ns plain_irr_db extrapolated_irr_db"]
for index, end in enumerate(ends):
    plain = irr_db(periods["wanted"][index], periods["image"][index])
    extra = "nan"
    if index >= 2:
        extra = f"{irr_db(extrapolated(periods['wanted'][index - 2:index + 1]), extrapolated(periods['image'][index - 2:index + 1])):.3f}"
    lines.append(f"{1e9 * end:.2f} {plain:.3f} {extra}")
(folder / "settling.txt").write_text("\n".join(lines) + "\n")
print("\n".join(lines))
print(f"plain_irr_db = {plain:.6g}")
print(f"extrapolated_irr_db = {extra}")

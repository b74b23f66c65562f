import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import (IF_FREQUENCY, LO_FREQUENCY, differential, if_readings_at, quad_errors_agreed, quad_phasors,
                           report, report_followers, signal, waves)
from quadmix.measure import (IRR_LIMIT_DB, UNTRIMMED_IRR_LIMIT_DB, MeasurementError, agreed, average, gain_db,
                             irr_agreed, tone)

IMAGE_END = 250e-9  # the deck's tone switch
WANTED_END = 450e-9
RF_WINDOW = 100e-9  # whole cycles of 5.200, 5.170 and 5.140 GHz alike
RESIDUE = 1e-4  # share of the wanted output below which a second difference is residue
GAIN_AGREEMENT_DB = 0.05


def pin_tone(record, positive, negative, frequency, end=WANTED_END):
    start = end - RF_WINDOW
    return tone(record["time"], differential(record, positive, negative), frequency, start,
                round(RF_WINDOW * frequency))


record = waves("mix.txt")
time = record["time"]
output = differential(record, "if_p", "if_n")

scale = abs(tone(time, output, IF_FREQUENCY, WANTED_END - 1 / IF_FREQUENCY, 1))
wanted = if_readings_at(record, WANTED_END, RESIDUE * scale)
image = if_readings_at(record, IMAGE_END, RESIDUE * scale)
rf_pins = pin_tone(record, "rf_p", "rf_n", 5.2e9)

# GAIN AND IMAGE REJECTION
report("gain_db", agreed([gain_db(reading, rf_pins) for reading in wanted], GAIN_AGREEMENT_DB, "gain"))
# The figure feeds the nominal rows at one limit and the seeds' untrimmed row at the other
report("irr_db", irr_agreed(wanted, image, IRR_LIMIT_DB, UNTRIMMED_IRR_LIMIT_DB))

# SUPPLY CURRENT, vcc and vddd
supply = -(signal(record, "i(vcc)") + signal(record, "i(vddd)"))
report("icc_ma", 1e3 * average(time, supply, WANTED_END - 2 / IF_FREQUENCY, WANTED_END))

# LO-RF ISOLATION
lo_pins = pin_tone(record, "lo_p", "lo_n", LO_FREQUENCY)
lo_at_rf = pin_tone(record, "rf_p", "rf_n", LO_FREQUENCY)
report("lo_rf_iso_db", gain_db(lo_pins, lo_at_rf))

# LO DRIVE DIAGNOSTICS
core = "xdut.xanalog.xcore"
start = WANTED_END - RF_WINDOW
quad_i = pin_tone(record, f"{core}.lo_ip", f"{core}.lo_in", LO_FREQUENCY)
quad_q = pin_tone(record, f"{core}.lo_qp", f"{core}.lo_qn", LO_FREQUENCY)
report("lo_quad_amp_v", min(abs(quad_i), abs(quad_q)))
report_followers(record, start, WANTED_END)
report("lo_quad_ratio", abs(quad_q) / abs(quad_i))
g, phi = quad_errors_agreed(quad_phasors(record, WANTED_END))
report("quad_gain_ratio", g)
report("quad_phase_deg", phi)
outputs = [signal(record, "v(if_p)"), signal(record, "v(if_n)")]
report("if_sink_max_vds_v", max(float(value[(time >= start) & (time <= WANTED_END)].max()) for value in outputs))

# SELECTED TAP LINE
# The one line that its driver holds low; the others sit at vcc_sw.
lines = [signal(record, f"v(xdut.xanalog.gsel_b_{code})") for code in range(16)]
selected = min(average(time, line, start, WANTED_END) for line in lines)
if selected > 1.0:
    raise MeasurementError(f"no gain-tap line is low ({selected:.3f} V): the decoder's outputs never arrived")
report("tap_line_low_v", selected)

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import IF_FREQUENCY, LO_FREQUENCY, differential, report, signal, waves
from quadmix.measure import average, gain_db, irr_db, lowest, settled_tone, tone

WANTED_END = 250e-9  # the deck's tone switch
IMAGE_END = 500e-9
RF_WINDOW = 100e-9  # whole cycles of 5.200, 5.170 and 5.140 GHz alike
# Two IF periods must agree: the image to 0.2% of the wanted output, which moves a 35 dB
# reading by under 1 dB, and the wanted output to 1%, which moves the gain by 0.09 dB.
IMAGE_SHARE = 0.002
WANTED_SHARE = 0.01


def if_tone(record, end, tolerance):
    output = differential(record, "if_p", "if_n")
    return settled_tone(record["time"], output, IF_FREQUENCY, end, 1, tolerance)


def pin_tone(record, positive, negative, frequency, end=WANTED_END):
    start = end - RF_WINDOW
    return tone(record["time"], differential(record, positive, negative), frequency, start,
                round(RF_WINDOW * frequency))


record = waves("mix.txt")
time = record["time"]
END = WANTED_END

first_guess = abs(tone(time, differential(record, "if_p", "if_n"), IF_FREQUENCY, END - 1 / IF_FREQUENCY, 1))
wanted_if = if_tone(record, WANTED_END, WANTED_SHARE * first_guess)
image_if = if_tone(record, IMAGE_END, IMAGE_SHARE * abs(wanted_if))
rf_pins = pin_tone(record, "rf_p", "rf_n", 5.2e9)

# GAIN AND IMAGE REJECTION
report("gain_db", gain_db(wanted_if, rf_pins))
report("irr_db", irr_db(wanted_if, image_if))

# SUPPLY CURRENT, vcc and vddd
supply = -(signal(record, "i(vcc)") + signal(record, "i(vddd)"))
report("icc_ma", 1e3 * average(time, supply, END - 2 / IF_FREQUENCY, END))

# LO-RF ISOLATION
lo_pins = pin_tone(record, "lo_p", "lo_n", LO_FREQUENCY)
lo_at_rf = pin_tone(record, "rf_p", "rf_n", LO_FREQUENCY)
report("lo_rf_iso_db", gain_db(lo_pins, lo_at_rf))

# LO DRIVE DIAGNOSTICS
quad_i = pin_tone(record, "xdut.xanalog.xcore.lo_ip", "xdut.xanalog.xcore.lo_in", LO_FREQUENCY)
quad_q = pin_tone(record, "xdut.xanalog.xcore.lo_qp", "xdut.xanalog.xcore.lo_qn", LO_FREQUENCY)
report("lo_quad_amp_v", min(abs(quad_i), abs(quad_q)))
for side in ("p", "n"):
    current = signal(record, f"lo_follower_{side}")
    report(f"lo_follower_{side}_min_ma", 1e3 * lowest(time, current, END - RF_WINDOW, END))
sinks = [signal(record, f"v(xdut.xanalog.xcore.ofol_sink_{name})") for name in ("ip", "in", "qp", "qn")]
report("lo_sink_min_vds_v", min(lowest(time, sink, END - RF_WINDOW, END) for sink in sinks))
outputs = [signal(record, "v(if_p)"), signal(record, "v(if_n)")]
report("if_sink_max_vds_v", max(float(value[(time >= END - RF_WINDOW) & (time <= END)].max()) for value in outputs))

"""Verilog-A model of the converter against the transistors, its parameters taken from block simulations at the corner."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from model.parameters import sequence_components, tanh_saturation, transfer_zeros
from quadmix.bench import (IF_FREQUENCY, LO_FREQUENCY, QUAD_NODES, differential, if_readings_at, quad_errors_agreed,
                           quad_phasors, report)
from quadmix.measure import (agreed, available_power_dbm, average, gain_db, if_readings, irr_db, p1db_dbm, read_waves,
                             signal, tone)
from quadmix.stability import read_phasors, vector
from quadmix.spicerun import HARNESS, ROOT, deck, given, irr_tran, run

MODEL = ROOT / "build" / "model" / "quadmix.osdi"
# The model's RC-CR at 5.17 GHz is integrated by gear, which at 5 ps puts 0.6% of I/Q gain error
# into its quadrature. At 1 ps that is under 0.03%, and a model run still costs seconds.
MODEL_STEP = "1p"
SMALL_END = 200e-9  # -30 dBm, read as the mix bench reads its wanted tone
LARGE_END = SMALL_END + 4 / 30e6  # four IF periods of the large tone at the quad outputs
RF_WINDOW = 100e-9  # whole cycles of 5.200 and 5.140 GHz
SMALL_RF = 0.02828  # open-circuit peak, -30 dBm available from 100 ohm
LARGE_RF = 0.3995  # -7 dBm, near the converter's 1 dB compression, so the law is fitted where it matters
RESIDUE = 1e-4
GAIN_AGREEMENT_DB = 0.05
IRR_AGREEMENT_DB = 0.5
QUAD_LOAD = 750  # ohm, each quad collector
FILTER_STAGES = 3
FILTER_DRIVE = 1e-3  # V peak at each quad load
FILTER_END = 300e-9
FILTER_STEP = "0.1n"
LEVELS = ".param loamp=0.8944 gcode=8 pcode=8 pdhigh=0 assert=0.5 release=1 reassert=2"

if not MODEL.is_file():
    raise SystemExit(f"{MODEL} is not built: run make model")
folder = Path(given("DIR"))
header = Path(given("HEADER")).read_text()
cells = Path(given("NETLIST")).read_text()


def stepped_rf(frequency):
    """RF from 100 ohm: SMALL_RF up to SMALL_END, then LARGE_RF."""
    return "\n".join([
        f"venvelope envelope 0 pwl(0 {SMALL_RF} {SMALL_END} {SMALL_RF} {SMALL_END + 1e-9} {LARGE_RF})",
        f"brfp rf_source_p 0 v = v(envelope)/2*sin({2 * math.pi * frequency}*time)",
        f"brfn rf_source_n 0 v = -v(envelope)/2*sin({2 * math.pi * frequency}*time)",
        "rrfp rf_source_p rf_p 50",
        "rrfn rf_source_n rf_n 50",
    ])


def pin_amplitude(record, frequency, end):
    start = end - RF_WINDOW
    pins = differential(record, "rf_p", "rf_n")
    return abs(tone(record["time"], pins, frequency, start, round(RF_WINDOW * frequency)))


def output_gain_db(record, frequency=5.2e9):
    """IF output over RF pins at -30 dBm, two successive readings agreeing, as the mix bench reads it."""
    output = differential(record, "if_p", "if_n")
    scale = abs(tone(record["time"], output, IF_FREQUENCY, SMALL_END - 1 / IF_FREQUENCY, 1))
    readings = if_readings_at(record, SMALL_END, RESIDUE * scale)
    pins = pin_amplitude(record, frequency, SMALL_END)
    return readings, pins


# WHOLE CONVERTER, TRANSISTORS
# One run: the wanted tone at -30 dBm, read at the IF output and at the quad outputs, then
# at -7 dBm for the compression at the quad outputs.
saved = " ".join(["v(rf_p)", "v(rf_n)", "v(if_p)", "v(if_n)", *QUAD_NODES])
body = "\n".join([stepped_rf(5.2e9), LEVELS])
control = f"save {saved}\n{irr_tran(LARGE_END + 0.5e-9)}\nwrdata converter.txt {saved}"
run(deck("whole converter, wanted tone stepped from -30 to -7 dBm", header, body, control), "converter", folder)
converter = read_waves(folder / "converter.txt")

readings, pins = output_gain_db(converter)
transistor_gain = agreed([gain_db(reading, pins) for reading in readings], GAIN_AGREEMENT_DB, "transistor gain")

# MIXER CORE AT THE QUAD OUTPUTS
small = quad_phasors(converter, SMALL_END)
large = quad_phasors(converter, LARGE_END)
g, phi = quad_errors_agreed(small)
core_gain = agreed([gain_db(i_phasor, pins) for i_phasor, _ in small], GAIN_AGREEMENT_DB, "core gain")
large_pins = pin_amplitude(converter, 5.2e9, LARGE_END)
large_gain = agreed([gain_db(i_phasor, large_pins) for i_phasor, _ in large], GAIN_AGREEMENT_DB, "core gain at -7 dBm")
rf_sat = tanh_saturation(large_pins, 10 ** ((large_gain - core_gain) / 20))

time = converter["time"]
quad_level = np.mean([average(time, signal(converter, node), SMALL_END - 2 / IF_FREQUENCY, SMALL_END)
                      for node in QUAD_NODES])
common_mode = (average(time, signal(converter, "v(if_p)"), SMALL_END - 2 / IF_FREQUENCY, SMALL_END)
               + average(time, signal(converter, "v(if_n)"), SMALL_END - 2 / IF_FREQUENCY, SMALL_END)) / 2

# IF FILTER AND FOLLOWERS
# qm_ppf driven through the quad loads at the quads' common mode, loaded by qm_ifbuf and the
# next stage, with qm_bias for vcc_sw and nbias. The gains come from a 30 MHz transient of the
# wanted sequence, because an AC analysis after signoff's transient operating point reads the
# followers' loading wrong (0.24 dB of filter gain at typical). The image nulls come from an AC
# sweep of the image sequence, which that does not move.
nodes = ["in_ip", "in_qp", "in_in", "in_qn", "out_0", "out_90", "out_180", "out_270", "if_p", "if_n"]
vectors = " ".join(f"v({node})" for node in nodes)


def filter_deck(title, sources, control):
    loads = [f"rs_{name} s_{name} in_{name} {QUAD_LOAD}" for name in ("ip", "qp", "in", "qn")]
    body = "\n".join([
        "vcc vcc 0 {vdd}",
        "vpd pd_hv 0 0",
        "vpd_b pd_hv_b 0 {vdd}",
        "xbias vcc 0 vcc_sw pd_hv pd_hv_b nbias pbias vrf vlo vlo2 vqb qm_bias",
        *sources,
        *loads,
        "xppf 0 in_ip in_in in_qp in_qn out_0 out_90 out_180 out_270 qm_ppf",
        "xifbuf vcc_sw 0 nbias out_0 out_90 out_180 out_270 if_p if_n qm_ifbuf",
        "rload if_p if_n 1k",
        "cload_p if_p 0 1p",
        "cload_n if_n 0 1p",
    ])
    return "\n".join([f"* {title}", header, cells, body, ".control", "set wr_singlescale", "set wr_vecnames",
                      control, ".endc", ".end"]) + "\n"


# Wanted sequence, 1 mV at each quad load: in_qp lags in_ip
lags = {"ip": 0, "qp": 90, "in": 180, "qn": 270}
sources = [f"vs_{name} s_{name} 0 sin({quad_level:.6f} {FILTER_DRIVE} {IF_FREQUENCY} 0 0 {90 - lag})"
           for name, lag in lags.items()]
control = f"save {vectors}\ntran {FILTER_STEP} {FILTER_END} 0 {FILTER_STEP}\nwrdata filter_wanted.txt {vectors}"
run(filter_deck("IF filter and output followers, wanted sequence", sources, control), "filter_wanted", folder)
wanted_run = read_waves(folder / "filter_wanted.txt")


def node_readings(record, positive, negative=None):
    """Successive 30 MHz readings of a node, or of the difference of two."""
    value = signal(record, f"v({positive})")
    if negative:
        value = value - signal(record, f"v({negative})")
    return if_readings(record["time"], value, IF_FREQUENCY, FILTER_END, LO_FREQUENCY, RESIDUE * FILTER_DRIVE)


phases_in = [node_readings(wanted_run, f"in_{name}") for name in ("ip", "qp", "in", "qn")]
phases_out = [node_readings(wanted_run, f"out_{name}") for name in ("0", "90", "180", "270")]
follower_in = node_readings(wanted_run, "out_0", "out_180")
follower_out = node_readings(wanted_run, "if_p", "if_n")
filter_gain = 10 ** (agreed([gain_db(sequence_components(*outputs)[0], sequence_components(*inputs)[0])
                             for inputs, outputs in zip(zip(*phases_in), zip(*phases_out))],
                            GAIN_AGREEMENT_DB, "filter gain") / 20)
buffer_gain = 10 ** (agreed([gain_db(output, input) for input, output in zip(follower_in, follower_out)],
                            GAIN_AGREEMENT_DB, "follower gain") / 20)

# Image sequence, AC: in_qp leads in_ip
sources = [f"vs_{name} s_{name} 0 dc {quad_level:.6f} ac 1 {lag}" for name, lag in lags.items()]
sweep = "lin 2001 0.5meg 1000.5meg"  # 0.5 MHz steps
control = f"op\nac {sweep}\nwrdata filter_image.txt {vectors}"
run(filter_deck("IF filter and output followers, image sequence", sources, control), "filter_image", folder)
image_run = read_phasors(folder / "filter_image.txt")
image_in = sequence_components(*(vector(image_run, f"v(in_{name})") for name in ("ip", "qp", "in", "qn")))[1]
image_out = sequence_components(*(vector(image_run, f"v(out_{name})") for name in ("0", "90", "180", "270")))[1]
stages = transfer_zeros(image_run["frequency"], image_out / image_in, FILTER_STAGES)

# MODEL
parameters = {
    "gain": 10 ** (core_gain / 20), "g": g, "phi": phi, "rf_sat": rf_sat,
    "f_stage1": stages[0], "f_stage2": stages[1], "f_stage3": stages[2],
    "filter_gain": filter_gain, "buffer_gain": buffer_gain, "v_cm": common_mode,
}
card = ".model quadmix_model quadmix_model " + " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
for name, value in parameters.items():
    print(f"model parameter {name} = {value:.6g}")


def model_run(name, rf_lines, end):
    """The model under the converter's pins, LO and load; returns its waveforms."""
    saved = "v(rf_p) v(rf_n) v(if_p) v(if_n) v(i_if) v(q_if) v(envelope)"
    lines = [f"* quadmix model, {name}", header, f".include {HARNESS}", rf_lines, LEVELS, card,
             "nmodel rf_p rf_n lo_p lo_n if_p if_n i_if q_if quadmix_model",
             ".control", "set wr_singlescale", "set wr_vecnames", f"pre_osdi {MODEL}", f"save {saved}",
             f"tran {MODEL_STEP} {end:.6g} 0 {MODEL_STEP}", f"wrdata {name}.txt {saved}", ".endc", ".end"]
    run("\n".join(lines) + "\n", name, folder)
    return read_waves(folder / f"{name}.txt")


wanted = model_run("model_wanted", stepped_rf(5.2e9), LARGE_END + 0.5e-9)
readings, model_pins = output_gain_db(wanted)
model_gain = agreed([gain_db(reading, model_pins) for reading in readings], GAIN_AGREEMENT_DB, "model gain")
image = model_run("model_image", stepped_rf(5.14e9), LARGE_END + 0.5e-9)
image_readings, image_pins = output_gain_db(image, 5.14e9)
model_irr = agreed([irr_db(w / model_pins, i / image_pins) for w, i in zip(readings, image_readings)],
                   IRR_AGREEMENT_DB, "model image rejection")

# MODEL COMPRESSION
# The p1db bench's stepped envelope, carried on to +6 dBm: each 73.3 ns step settles for 40 ns, then
# one IF period is read.
levels = [-40, -34, -28, -20, -15, -12, -9, -6, -3, 0, 3, 6]
step = 220e-9 / 3
peaks = [math.sqrt(8 * 100 * 1e-3 * 10 ** (level / 10)) for level in levels]
points = ["0 0"]
for index, peak in enumerate(peaks):
    points += [f"{index * step + 1e-9:.6g} {peak:.6f}", f"{(index + 1) * step:.6g} {peak:.6f}"]
rf_lines = "\n".join([f"venvelope envelope 0 pwl({' '.join(points)})",
                      f"brfp rf_source_p 0 v = v(envelope)/2*sin({2 * math.pi * 5.2e9}*time)",
                      f"brfn rf_source_n 0 v = -v(envelope)/2*sin({2 * math.pi * 5.2e9}*time)",
                      "rrfp rf_source_p rf_p 50", "rrfn rf_source_n rf_n 50"])
stepped = model_run("model_p1db", rf_lines, len(levels) * step)
output = differential(stepped, "if_p", "if_n")
inputs, outputs = [], []
for index in range(len(levels)):
    stop = (index + 1) * step
    envelope = average(stepped["time"], signal(stepped, "v(envelope)"), stop - 1 / IF_FREQUENCY, stop)
    inputs.append(available_power_dbm(envelope))
    outputs.append(abs(tone(stepped["time"], output, IF_FREQUENCY, stop - 1 / IF_FREQUENCY, 1)))
model_p1db = p1db_dbm(np.array(inputs), np.array(outputs))

# FIGURES
report("gain_db", model_gain)
report("transistor_gain_db", transistor_gain)
report("gain_err_db", abs(model_gain - transistor_gain))
report("irr_db", model_irr)
report("p1db_dbm", model_p1db)
report("core_gain_db", core_gain)
report("g", g)
report("phi_deg", phi)
report("rf_sat_v", rf_sat)
report("filter_gain_db", 20 * math.log10(filter_gain))
report("buffer_gain_db", 20 * math.log10(buffer_gain))

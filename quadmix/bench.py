import math
import os
from pathlib import Path

import numpy as np

from quadmix.measure import agreed, average, if_readings, lowest, read_waves, signal
from quadmix.trim import quad_errors

IF_FREQUENCY = 30e6
LO_FREQUENCY = 5.17e9


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set, so the run's waveforms cannot be found")
    return Path(folder)


def waves(name):
    return read_waves(run_folder() / name)


def differential(record, positive, negative):
    return signal(record, f"v({positive})") - signal(record, f"v({negative})")


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


QUAD_NODES = ("v(xdut.xanalog.iout_p)", "v(xdut.xanalog.iout_n)", "v(xdut.xanalog.qout_p)", "v(xdut.xanalog.qout_n)")
QUAD_END = 201.7e-9  # four IF periods from 68 ns, a period after the gain-tap lines settle (35 ns)
QUAD_RESIDUE = 1e-4  # share of the I amplitude below which a second difference is residue
PHASE_AGREEMENT_DEG = 0.05
GAIN_AGREEMENT_DB = 0.05


def quad_phasors(record, end):
    """Successive readings of the I and Q phasors of the IF tone at the quad collectors.

    Returns a list of (I, Q) pairs, latest last, each low-passed and extrapolated over three
    IF periods; quad_errors_agreed turns them into one (g, phi).
    """
    time = record["time"]
    sides = [differential(record, f"xdut.xanalog.{positive}", f"xdut.xanalog.{negative}")
             for positive, negative in (("iout_p", "iout_n"), ("qout_p", "qout_n"))]
    scale = max(float(np.ptp(side)) for side in sides) / 2
    readings = [if_readings(time, side, IF_FREQUENCY, end, LO_FREQUENCY, QUAD_RESIDUE * scale) for side in sides]
    return list(zip(*readings))


def quad_errors_agreed(readings):
    """(g, phi) of the last reading, once two successive readings agree."""
    errors = [quad_errors(i_phasor, q_phasor) for i_phasor, q_phasor in readings]
    g = agreed([20 * math.log10(g) for g, _ in errors], GAIN_AGREEMENT_DB, "I/Q gain ratio")
    phi = agreed([phi for _, phi in errors], PHASE_AGREEMENT_DEG, "I/Q phase error")
    return 10 ** (g / 20), phi


def if_readings_at(record, end, floor):
    """Two successive readings of the IF output tone before end, low-passed and extrapolated."""
    return if_readings(record["time"], differential(record, "if_p", "if_n"), IF_FREQUENCY, end, LO_FREQUENCY, floor)


FOLLOWERS = ("input_p", "input_n", "output_ip", "output_in", "output_qp", "output_qn")


def report_followers(record, start, end):
    """Least emitter current of every LO follower, and the least of each kind as a share of its mean."""
    time = record["time"]
    shares = {}
    for name in FOLLOWERS:
        current = signal(record, f"lo_{name}")
        least = lowest(time, current, start, end)
        shares[name] = least / average(time, current, start, end)
        report(f"lo_{name}_min_ma", 1e3 * least)
    report("lo_input_min_share", min(shares[name] for name in FOLLOWERS if name.startswith("input")))
    report("lo_output_min_share", min(shares[name] for name in FOLLOWERS if name.startswith("output")))

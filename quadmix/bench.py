"""Helpers shared by the bench posts: the run folder, differential vectors and figure lines."""
import os
from pathlib import Path

from quadmix.measure import read_waves, signal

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


def quad_phasors(record, end, tolerance_share=0.002):
    """I and Q phasors of the IF tone at the quad collectors, each settled over two IF periods."""
    from quadmix.measure import settled_tone, tone

    time = record["time"]
    phasors = []
    for positive, negative in ("iout_p", "iout_n"), ("qout_p", "qout_n"):
        value = differential(record, f"xdut.xanalog.{positive}", f"xdut.xanalog.{negative}")
        rough = abs(tone(time, value, IF_FREQUENCY, end - 1 / IF_FREQUENCY, 1))
        phasors.append(settled_tone(time, value, IF_FREQUENCY, end, 1, tolerance_share * rough))
    return phasors


def if_phasor(record, end, tolerance):
    from quadmix.measure import settled_tone

    return settled_tone(record["time"], differential(record, "if_p", "if_n"), IF_FREQUENCY, end, 1, tolerance)

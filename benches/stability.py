"""Phase and gain margin of the vrf driver loop in qm_bias, by Tian's double injection around M41."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import report
from quadmix.netlist import copy_subcircuit, loop_copy
from quadmix.spicerun import ANALOG, given, run
from quadmix.stability import margins, read_phasors, tian_loop_gain, vector
from quadmix.trim import MID_CODE

BREAKS = ("pass_gate", "vrf")  # the pins of XM41 that are split off in turn
PROBE = "v.xanalog.xbias.vloop"
INJECTION = "i.xanalog.xbias.iloop"
SWEEP = "dec 50 1k 10G"
GAIN_TAPS = 16
PHASE_BITS = 4

folder = Path(given("DIR"))
header = Path(given("HEADER")).read_text()
cells = Path(given("NETLIST")).read_text()

# LOOP COPIES
# The copy of qm_analog differs from the original only in the name of its bias cell, so the
# bench sees the same connections as the whole converter.
analog = "\n".join(copy_subcircuit(ANALOG.read_text(), "qm_analog", "qm_analog_loop", {"qm_bias": "qm_bias_loop"}))

# SUPPLIES AND CONTROL LINES
# Powered up, with the decoder's outputs held where it puts them for mid-scale codes: one gain
# tap selected and phase bit 3 on.
gain_lines = [f"vgsel_{tap} gsel_{tap} 0 {{{'vddd' if tap == MID_CODE else '0'}}}" for tap in range(GAIN_TAPS)]
phase_lines = [f"vpth_{bit} pth_{bit} 0 {{{'vddd' if (MID_CODE >> bit) & 1 else '0'}}}" for bit in range(PHASE_BITS)]
pins = " ".join([*(f"gsel_{tap}" for tap in reversed(range(GAIN_TAPS))),
                 *(f"pth_{bit}" for bit in reversed(range(PHASE_BITS)))])
body = "\n".join([
    "vcc vcc 0 {vdd}",
    "vddd vddd 0 {vddd}",
    "vpd pd 0 0",
    *gain_lines,
    *phase_lines,
    "",
    "* SOURCES AND LOAD",
    "rrf_p rf_p 0 50",
    "rrf_n rf_n 0 50",
    "rlo_p lo_p 0 50",
    "rlo_n lo_n 0 50",
    "rload if_p if_n 1k",
    "cload_p if_p 0 1p",
    "cload_n if_n 0 1p",
    f"xanalog vcc vddd 0 rf_p rf_n lo_p lo_n if_p if_n pd {pins} qm_analog_loop",
])


def loop_gain(net):
    """Tian's loop gain with the loop broken at the pin of XM41 on net."""
    node = f"xanalog.xbias.{net}_break"
    control = "\n".join([
        "op",
        "print v(xanalog.vrf) v(xanalog.xbias.pass_gate) v(xanalog.xbias.pass_source) v(xanalog.xbias.level_shift)",
        f"ac {SWEEP}",
        "set voltage_plot = $curplot",
        f"alter @{PROBE}[acmag]=0",
        f"alter @{INJECTION}[acmag]=1",
        f"ac {SWEEP}",
        f"let voltage_v = {{$voltage_plot}}.v({node})",
        f"let voltage_i = {{$voltage_plot}}.i({PROBE})",
        f"let current_v = v({node})",
        f"let current_i = i({PROBE})",
        f"wrdata tian_{net}.txt voltage_v voltage_i current_v current_i",
    ])
    bias = loop_copy(cells, "qm_bias", "qm_bias_loop", "XM41", net)
    parts = [f"* vrf loop gain of qm_bias, broken at the {net} pin of M41", header, cells, bias, analog, body,
             ".control", "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end"]
    run("\n".join(parts) + "\n", f"stability_{net}", folder)
    record = read_phasors(folder / f"tian_{net}.txt")
    loop = tian_loop_gain((vector(record, "voltage_v"), vector(record, "voltage_i")),
                          (vector(record, "current_v"), vector(record, "current_i")))
    return margins(record["frequency"], loop)


# MARGINS AT BOTH BREAKS
# The loop has local paths through C18 and the capacitances of M41, so the margins depend on
# where it is broken. The worse figure of the two breaks is reported.
found = {net: loop_gain(net) for net in BREAKS}
for net, result in found.items():
    crossing = "none in the sweep"
    if math.isfinite(result.gain_margin_db):
        crossing = f"{result.gain_margin_db:.1f} dB at {result.phase_crossing_hz / 1e9:.3g} GHz"
    print(f"break at the {net} pin of M41: {result.phase_margin_deg:.1f} deg at {result.unity_gain_hz / 1e6:.4g} MHz, "
          f"-180 deg crossing {crossing}")

worst = min(found.values(), key=lambda result: result.phase_margin_deg)
report("phase_margin_deg", worst.phase_margin_deg)
report("unity_gain_hz", worst.unity_gain_hz)
report("gain_margin_db", min(result.gain_margin_db for result in found.values()))

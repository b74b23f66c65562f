import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import report
from quadmix.measure import read_waves, signal
from quadmix.spicerun import HARNESS, deck, given, run
from quadmix.taporder import (GROUND, bit_set, gate_drive, mismatches, switch_state, switches, tap_selected,
                              value_at)
from quadmix.trim import CODES

CORE = "xdut.xanalog.xcore"
BITS = 4
GAIN_TAPS = {f"{CORE}.qload_{side}[{tap}]": tap for side in "pn" for tap in range(CODES)}
PHASE_UNITS = {f"{CORE}.bank_q{side}_{bit}": bit for side in "pn" for bit in range(BITS)}
STEPS = [(code, CODES - 1 - code) for code in range(CODES)]  # gain up and phase down, so no two code pins carry the same levels
HOLD = 80e-9  # a tap line that opens its switch takes 28 ns to reach 80% at typical
EDGE = 100e-12
MARGIN = 1e-9  # reading ahead of the next edge
STEP = 80e-12  # under the decoder's 100 ps d_cosim delay
STIMULUS = "\n".join([".param loamp=0 pdhigh=0 assert=0.5 release=1 reassert=2",
                      "rrfp rf_p 0 50",
                      "rrfn rf_n 0 50"])
SHOWN = {True: "closed", False: "open", None: "between"}

folder = Path(given("DIR"))
header = Path(given("HEADER")).read_text()
starts = [HOLD * index for index in range(len(STEPS))]
end = HOLD * len(STEPS)
readings = [start + HOLD - MARGIN for start in starts]


# CODE PINS
# The harness holds each code pin at one level, so its eight code sources are swapped for
# steps through the same 1 kohm, with 100 ps edges.
def level_text(high):
    return "{vddd}" if high else "0"


def pin_source(match):
    name, bit, node, code = match.group(1), int(match.group(2)), match.group(3), match.group(4)
    levels = [bit_set(gain if code == "gcode" else phase, bit) for gain, phase in STEPS]
    points = [f"0 {level_text(levels[0])}"]
    for start, before, after in zip(starts[1:], levels, levels[1:]):
        if before != after:
            points += [f"{start:.6g} {level_text(before)}", f"{start + EDGE:.6g} {level_text(after)}"]
    return f"{name}{bit} {node} 0 pwl({' '.join(points)})"


harness, count = re.subn(r"^(v[gp])(\d) (\S+) 0 \{vddd\*bit\((gcode|pcode), \d\)\}$", pin_source,
                         HARNESS.read_text(), flags=re.M)
if count != 2 * BITS:
    raise SystemExit(f"{HARNESS}: {count} code sources found, {2 * BITS} expected")


def build(title, control):
    text = deck(title, header, STIMULUS, control)
    include = f".include {HARNESS}"
    if text.count(include) != 1:
        raise SystemExit(f"the deck does not include {HARNESS} exactly once")
    return text.replace(include, harness)


# SWITCHES
# Each switch is found by the net that it switches, and its gate is read wherever it is wired.
# Batch ngspice refuses a deck without an analysis, hence the one-step transient.
log = run(build("code order, expanded listing", "listing e\ntran 1p 2p uic"), "listing", folder)
found = switches(log, list(GAIN_TAPS) + list(PHASE_UNITS))
nets = sorted({net for switch in found.values() for net in (switch.gate, switch.source)} - set(GROUND) | {"vddd"})
for name, switch in found.items():
    print(f"{name}: {switch.device}, gate {switch.gate}")

# CODE STEPS
# A bracketed net name reads as an index in an ngspice expression unless it is quoted
saved = " ".join(f"v({net})" for net in nets)
levels = "\n".join(f'let level_{index} = v("{net}")' for index, net in enumerate(nets))
written = " ".join(f"level_{index}" for index in range(len(nets)))
control = f"save {saved}\ntran {STEP} {end} 0 {STEP}\n{levels}\nwrdata steps.txt {written}"
run(build("code order, every gain and phase code", control), "steps", folder)
record = read_waves(folder / "steps.txt")
time = record["time"]


def voltage(net, moment):
    return 0.0 if net in GROUND else value_at(time, signal(record, f"level_{nets.index(net)}"), moment)


def states(name):
    switch = found[name]
    result = []
    for moment in readings:
        gate, source = voltage(switch.gate, moment), voltage(switch.source, moment)
        swing = source if switch.polarity == "p" else voltage("vddd", moment) - source
        result.append(switch_state(gate_drive(switch, gate, source), swing))
    return result


# JUDGEMENT
expected = {name: [tap_selected(gain, tap) for gain, _ in STEPS] for name, tap in GAIN_TAPS.items()}
expected.update({name: [bit_set(phase, bit) for _, phase in STEPS] for name, bit in PHASE_UNITS.items()})
failures = mismatches(expected, {name: states(name) for name in expected})
for step, name, wanted, state in failures:
    gain, phase = STEPS[step]
    print(f"gain code {gain}, phase code {phase}: {name} reads {SHOWN[state]}, {SHOWN[wanted]} expected")
report("failures", len(failures))

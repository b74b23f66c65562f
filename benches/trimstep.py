"""Gain and phase steps of each trim over all 16 codes at typical, the other trim at mid-scale."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import QUAD_NODES, quad_phasors, report
from quadmix.measure import read_waves
from quadmix.spicerun import deck, given, rf_tone, run
from quadmix.trim import CODES, MID_CODE, half_step_irr_db, quad_errors

END = 100e-9
# A 10 ps step: its error is common to adjacent codes, and the steps are differences
STIMULUS = rf_tone() + "\n.param frf=5.2e9 rfamp=0.02828 loamp=0.8944 pdhigh=0 release=1 reassert=2"

folder = Path(given("DIR"))
header = Path(given("HEADER")).read_text()

# SWEEPS
# One run a code pair, because the decoder's d_cosim keeps no state across a reset. The two
# sweeps run side by side, each ngspice on one thread, to halve the bench's wall time.
saved = " ".join(QUAD_NODES)


def sweep(pairs):
    found = {}
    for gain_code, phase_code in pairs:
        name = f"code_g{gain_code}_p{phase_code}"
        body = "\n".join([STIMULUS, f".param gcode={gain_code} pcode={phase_code}"])
        control = f"save {saved}\ntran 10p {END} 0 10p\nwrdata {name}.txt {saved}"
        run(deck(f"trim step, gain code {gain_code}, phase code {phase_code}", header, body, control), name, folder)
        found[gain_code, phase_code] = quad_errors(*quad_phasors(read_waves(folder / f"{name}.txt"), END))
    return found


gain_pairs = [(code, MID_CODE) for code in range(CODES)]
phase_pairs = [(MID_CODE, code) for code in range(CODES) if code != MID_CODE]
with ThreadPoolExecutor(max_workers=2) as pool:
    sweeps = [pool.submit(sweep, pairs) for pairs in (gain_pairs, phase_pairs)]
    errors = {}
    for future in sweeps:
        errors.update(future.result())

for trim, key in ("gain", lambda code: (code, MID_CODE)), ("phase", lambda code: (MID_CODE, code)):
    for code in range(CODES):
        g, phi = errors[key(code)]
        print(f"{trim} code {code:2d}: g = {g:.5f}, phase error = {phi:+.3f} deg")

# HALF STEPS
gain_curve = [[errors[code, MID_CODE][part] for code in range(CODES)] for part in (0, 1)]
phase_curve = [[errors[MID_CODE, code][part] for code in range(CODES)] for part in (0, 1)]
result = half_step_irr_db(gain_curve, phase_curve)
print(f"worst gain-trim step: {100 * result.worst_gain_step.gain:+.3f} %, {result.worst_gain_step.phase:+.3f} deg")
print(f"worst phase-trim step: {100 * result.worst_phase_step.gain:+.3f} %, {result.worst_phase_step.phase:+.3f} deg")
report("half_step_irr_db", result.irr_db)
report("gain_step_pct", 100 * abs(result.worst_gain_step.gain))
report("phase_step_deg", abs(result.worst_phase_step.phase))
report("gain_monotonic", int(result.gain_monotonic))
report("phase_monotonic", int(result.phase_monotonic))

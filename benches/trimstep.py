import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import QUAD_END, QUAD_NODES, quad_errors_agreed, quad_phasors, report
from quadmix.measure import lowest, read_waves, signal
from quadmix.spicerun import deck, given, irr_tran, rf_tone, run
from quadmix.trim import (CODES, GAIN_TRIM_STEP, MID_CODE, PHASE_TRIM_STEP, joint_half_step_irr_db, trim_step,
                          typed_step_code_error)

STIMULUS = rf_tone() + "\n.param frf=5.2e9 rfamp=0.02828 loamp=0.8944 pdhigh=0 assert=0.5 release=1 reassert=2"
CORE = "xdut.xanalog.xcore"
FOLLOWERS = {"ip": 15, "in": 16, "qp": 17, "qn": 18}  # branch -> output follower XQ number
WORKERS = 3

folder = Path(given("DIR"))
header = Path(given("HEADER")).read_text()
currents = " ".join(f"@q.{CORE}.xq{number}.qnpn13g2[{part}]" for number in FOLLOWERS.values() for part in ("ic", "ib"))
sums = "\n".join(f"let follower_{branch} = @q.{CORE}.xq{number}.qnpn13g2[ic] + @q.{CORE}.xq{number}.qnpn13g2[ib]"
                 for branch, number in FOLLOWERS.items())
saved = " ".join(QUAD_NODES)
written = saved + " " + " ".join(f"follower_{branch}" for branch in FOLLOWERS)


def simulate(codes):
    # One run a code pair, because d_cosim keeps no state across a reset
    gain_code, phase_code = codes
    name = f"code_g{gain_code}_p{phase_code}"
    body = "\n".join([STIMULUS, f".param gcode={gain_code} pcode={phase_code}"])
    control = f"save {saved} {currents}\n{irr_tran(QUAD_END)}\n{sums}\nwrdata {name}.txt {written}"
    run(deck(f"trim step, gain code {gain_code}, phase code {phase_code}", header, body, control), name, folder)
    record = read_waves(folder / f"{name}.txt")
    least = min(lowest(record["time"], signal(record, f"follower_{branch}"), QUAD_END - 100e-9, QUAD_END)
                for branch in FOLLOWERS)
    return quad_errors_agreed(quad_phasors(record, QUAD_END)), least


pairs = [(code, code) for code in range(CODES)] + [(MID_CODE + 1, MID_CODE), (MID_CODE, MID_CODE + 1)]
with ThreadPoolExecutor(max_workers=WORKERS) as pool:
    results = dict(zip(pairs, pool.map(simulate, pairs)))

for code in range(CODES):
    (g, phi), least = results[code, code]
    print(f"codes {code:2d}: g = {g:.5f}, phase error = {phi:+.3f} deg, least LO output-follower current {1e3 * least:.3f} mA")

for trim, key in ("gain", (MID_CODE + 1, MID_CODE)), ("phase", (MID_CODE, MID_CODE + 1)):
    step = trim_step(results[MID_CODE, MID_CODE][0], results[key][0], 1)
    print(f"{trim} trim at mid-scale: {100 * step.gain:+.3f} % and {step.phase:+.3f} deg a code")

# HALF STEPS
joint = [[results[code, code][0][part] for code in range(CODES)] for part in (0, 1)]
result = joint_half_step_irr_db(joint, results[MID_CODE, MID_CODE][0], results[MID_CODE + 1, MID_CODE][0],
                                 results[MID_CODE, MID_CODE + 1][0])
print("gain trim share of each step:", " ".join(f"{share:.2f}" for share in result.gain_steps))
print("phase trim share of each step:", " ".join(f"{share:.2f}" for share in result.phase_steps))
print(f"worst pair: codes {result.worst_pair} and {result.worst_pair + 1}")
report("half_step_irr_db", result.irr_db)
report("gain_step_pct", 100 * abs(result.worst_gain_step.gain))
report("phase_step_deg", abs(result.worst_phase_step.phase))
report("gain_reversals", result.gain_reversals)
report("phase_reversals", result.phase_reversals)

# TYPED STEPS AGAINST THE JOINT SWEEP
typed = typed_step_code_error(joint, GAIN_TRIM_STEP, PHASE_TRIM_STEP)
print("codes as the typed gain step reads them:", " ".join(f"{code:.2f}" for code in typed.gain_codes))
print("codes as the typed phase step reads them:", " ".join(f"{code:.2f}" for code in typed.phase_codes))
print(f"largest code error: {typed.worst_trim} trim at code {typed.worst_code}")
report("typed_step_code_error", typed.codes)

# LO OUTPUT FOLLOWERS
for code in range(CODES):
    report(f"lo_output_min_ma_p{code}", 1e3 * results[code, code][1])

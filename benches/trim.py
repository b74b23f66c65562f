import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import (QUAD_END, QUAD_NODES, differential, if_readings_at, quad_errors_agreed, quad_phasors,
                           report)
from quadmix.measure import IRR_LIMIT_DB, irr_agreed, read_waves, tone
from quadmix.spicerun import ROOT, deck, given, image_then_wanted, irr_tran, rf_tone, run
from quadmix.trim import (GAIN_TRIM_STEP, MID_CODE, PHASE_TRIM_STEP, choose_codes, code_margin, typical_corner,
                          typical_header)

IMAGE_END = 250e-9  # as benches/mix.sp
WANTED_END = 450e-9
RESIDUE = 1e-4
LEVELS = ".param rfamp=0.02828 loamp=0.8944 pdhigh=0 assert=0.5 release=1 reassert=2"

folder = Path(given("DIR"))
corner_header = Path(given("HEADER")).read_text()
typical = typical_header(corner_header, typical_corner(ROOT / "signoff" / "quadmix.limits.toml"))


def codes(gain, phase):
    return f".param gcode={gain} pcode={phase}"


# CODE CHOICE AT TYPICAL, SAME SEED
saved = " ".join(QUAD_NODES)
body = "\n".join([rf_tone(), ".param frf=5.2e9", LEVELS, codes(MID_CODE, MID_CODE)])
control = f"save {saved}\n{irr_tran(QUAD_END)}\nwrdata choice.txt {saved}"
run(deck("trim code choice at typical, mid-scale codes", typical, body, control), "choice", folder)
g_mid, phi_mid = quad_errors_agreed(quad_phasors(read_waves(folder / "choice.txt"), QUAD_END))
choice = choose_codes(g_mid, phi_mid, GAIN_TRIM_STEP, PHASE_TRIM_STEP)
print(f"typical, mid codes: g = {g_mid:.5f}, phase error = {phi_mid:.3f} deg")
print(f"chosen codes: gain {choice.gain_code}, phase {choice.phase_code}, predicted {choice.irr_db:.1f} dB")

# IRR AT THE CORNER WITH THE CHOSEN CODES
saved = "v(if_p) v(if_n)"
body = "\n".join([image_then_wanted(), LEVELS, codes(choice.gain_code, choice.phase_code)])
control = f"save {saved}\n{irr_tran(WANTED_END)}\nwrdata trimmed.txt {saved}"
run(deck("trimmed IRR at the corner", corner_header, body, control), "confirm", folder)

record = read_waves(folder / "trimmed.txt")
scale = abs(tone(record["time"], differential(record, "if_p", "if_n"), 30e6, WANTED_END - 1 / 30e6, 1))
wanted = if_readings_at(record, WANTED_END, RESIDUE * scale)
image = if_readings_at(record, IMAGE_END, RESIDUE * scale)
report("irr_db", irr_agreed(wanted, image, IRR_LIMIT_DB))
report("code_margin", code_margin(choice.gain_code, choice.phase_code))
report("gain_code", choice.gain_code)
report("phase_code", choice.phase_code)

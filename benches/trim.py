"""Image-rejection trim of one corner and seed: codes chosen at typical, IRR confirmed at the corner."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import IF_FREQUENCY, QUAD_NODES, differential, if_phasor, quad_phasors, report
from quadmix.measure import irr_db, read_waves, tone
from quadmix.spicerun import ROOT, deck, given, rf_tone, run, wanted_then_image
from quadmix.trim import (MID_CODE, choose_codes, code_margin, quad_errors, trim_step, typical_corner,
                          typical_header)

CHOICE_END = 100e-9  # two IF periods after 33 ns, at a 10 ps step, ample for a 1.33% code step
WANTED_END = 250e-9  # 180 ns for the filter's slowest mode, then two IF periods; then the image tone
IMAGE_END = 500e-9
STEP_CODE = 12
LEVELS = ".param rfamp=0.02828 loamp=0.8944 pdhigh=0 release=1 reassert=2"

folder = Path(given("DIR"))
corner_header = Path(given("HEADER")).read_text()
typical = typical_header(corner_header, typical_corner(ROOT / "signoff" / "quadmix.limits.toml"))


def codes(gain, phase):
    return f".param gcode={gain} pcode={phase}"


# CODE CHOICE AT TYPICAL, SAME SEED
# Each trim is stepped alone, because each moves both errors. The gain tap moves the load pole,
# so it shifts the phase too. Separate runs, because the decoder's d_cosim keeps no state across a reset.
saved = " ".join(QUAD_NODES)
errors = {}
for gain_code, phase_code in (MID_CODE, MID_CODE), (STEP_CODE, MID_CODE), (MID_CODE, STEP_CODE):
    name = f"choice_g{gain_code}_p{phase_code}"
    body = "\n".join([rf_tone(), ".param frf=5.2e9", LEVELS, codes(gain_code, phase_code)])
    control = f"save {saved}\ntran 10p {CHOICE_END} 0 10p\nwrdata {name}.txt {saved}"
    run(deck(f"trim code choice at typical, codes {gain_code} and {phase_code}", typical, body, control), name, folder)
    # a 1% tolerance is a quarter of a code step of either trim
    record = read_waves(folder / f"{name}.txt")
    errors[gain_code, phase_code] = quad_errors(*quad_phasors(record, CHOICE_END, tolerance_share=0.01))

span = STEP_CODE - MID_CODE
g_mid, phi_mid = errors[MID_CODE, MID_CODE]
gain_trim = trim_step(errors[MID_CODE, MID_CODE], errors[STEP_CODE, MID_CODE], span)
phase_trim = trim_step(errors[MID_CODE, MID_CODE], errors[MID_CODE, STEP_CODE], span)
choice = choose_codes(g_mid, phi_mid, gain_trim, phase_trim)
print(f"typical, mid codes: g = {g_mid:.5f}, phase error = {phi_mid:.3f} deg")
print(f"gain trim per code: {100 * gain_trim.gain:.3f} %, {gain_trim.phase:.3f} deg; "
      f"phase trim per code: {100 * phase_trim.gain:.3f} %, {phase_trim.phase:.3f} deg")
print(f"chosen codes: gain {choice.gain_code}, phase {choice.phase_code}, predicted {choice.irr_db:.1f} dB")

# IRR AT THE CORNER WITH THE CHOSEN CODES
saved = "v(if_p) v(if_n)"
body = "\n".join([wanted_then_image(), LEVELS, codes(choice.gain_code, choice.phase_code)])
control = f"save {saved}\ntran 5p {IMAGE_END} 0 5p\nwrdata trimmed.txt {saved}"
run(deck("trimmed IRR at the corner", corner_header, body, control), "confirm", folder)

record = read_waves(folder / "trimmed.txt")
rough = abs(tone(record["time"], differential(record, "if_p", "if_n"), IF_FREQUENCY, WANTED_END - 1 / IF_FREQUENCY, 1))
wanted_if = if_phasor(record, WANTED_END, 0.01 * rough)
image_if = if_phasor(record, IMAGE_END, 0.002 * rough)

report("irr_db", irr_db(wanted_if, image_if))
report("code_margin", code_margin(choice.gain_code, choice.phase_code))
report("gain_code", choice.gain_code)
report("phase_code", choice.phase_code)

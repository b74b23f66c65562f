import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from quadmix.measure import MeasurementError, irr_formula, irr_from_iq
from quadmix.trim import (HeaderError, TrimStep, choose_codes, code_margin, joint_half_step_irr_db, quad_errors,
                          trim_step, typed_step_code_error, typical_corner, typical_header)

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "quadmix.limits.toml"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"


def corner_header(models, seed=3, mismatch="_mismatch", process="ss", passives="wcs",
                  temp=-40, vdd=2.375, vddd=1.08):
    return (f".lib {models}/cornerMOSlv.lib mos_{process}{mismatch}\n"
            f".lib {models}/cornerMOShv.lib mos_{process}{mismatch}\n"
            f".lib {models}/cornerRES.lib res_{passives}{mismatch}\n"
            f".lib {models}/cornerCAP.lib cap_{passives}{mismatch}\n"
            f".lib {models}/cornerHBT.lib hbt_{passives}{mismatch}\n"
            f".lib {models}/cornerDIO.lib dio_{process}\n"
            f".include {models}/sg13g2_bondpad.lib\n"
            f".option seed={seed} method=gear reltol=1e-4\n"
            f".temp {temp}\n"
            f".param vdd={vdd}\n"
            f".param vddd={vddd}\n")


# QUADRATURE ERRORS

def test_quad_errors():
    i_phasor = 0.4 * cmath.exp(0.3j)
    for phi in (0.5, -1.0):
        q_phasor = 1.02 * i_phasor * cmath.exp(-1j * math.radians(90 - phi))
        g, measured = quad_errors(i_phasor, q_phasor)
        assert g == pytest.approx(1.02)
        assert measured == pytest.approx(phi)
        assert irr_formula(g, measured) == pytest.approx(irr_from_iq(i_phasor, q_phasor))

    g, phi = quad_errors(q_phasor, i_phasor)
    assert g == pytest.approx(1 / 1.02)
    assert irr_formula(g, phi) == pytest.approx(-irr_from_iq(i_phasor, q_phasor))
    with pytest.raises(MeasurementError):
        quad_errors(i_phasor, 0)


# CODE CHOICE

PURE_GAIN = TrimStep(0.0133, 0.0)
PURE_PHASE = TrimStep(0.0, -0.75)


def test_trim_step_both_orders():
    before, after = (1.0, 0.5), (1.0133 ** 4, 3.5)
    step = trim_step(before, after, 4)
    assert step.gain == pytest.approx(0.0133)
    assert step.phase == pytest.approx(0.75)
    back = trim_step(after, before, 4)
    assert back.gain == pytest.approx(1 / 1.0133 - 1)
    assert back.phase == pytest.approx(-0.75)
    with pytest.raises(MeasurementError):
        trim_step(before, after, 0)
    with pytest.raises(MeasurementError):
        trim_step((0.0, 0.5), after, 4)
    with pytest.raises(MeasurementError):
        trim_step(before, (math.nan, 0.5), 4)


@pytest.mark.parametrize("sign, codes, irr", [(1, (12, 11), 52.704), (-1, (4, 5), 52.189)])
def test_choose_codes_follows_step_signs(sign, codes, irr):
    choice = choose_codes(0.95, 2.0, TrimStep(sign * 0.0133, 0.0), TrimStep(0.0, -sign * 0.75))
    assert (choice.gain_code, choice.phase_code) == codes
    assert choice.irr_db == pytest.approx(irr, abs=1e-3)
    assert not (choice.gain_clamped or choice.phase_clamped)


@pytest.mark.parametrize("sign, phase_code", [(1, 11), (-1, 5)])
def test_choose_codes_counts_the_gain_trims_phase(sign, phase_code):
    # The phase trim alone needs 2.6 codes. A joint step folds the gain trim's phase into
    # the phase step and would give code 12 or 4.
    choice = choose_codes(1.00089, -1.640, TrimStep(sign * 0.011246, -sign * 0.172), TrimStep(0.0, sign * 0.626))
    assert (choice.gain_code, choice.phase_code) == (8, phase_code)
    assert choice.irr_db == pytest.approx(53.457, abs=1e-3)


def test_choose_codes_clamps():
    choice = choose_codes(1.0, 10.0, PURE_GAIN, PURE_PHASE)
    assert (choice.gain_code, choice.phase_code) == (8, 15)
    assert choice.phase_clamped and not choice.gain_clamped
    assert choice.irr_db == pytest.approx(irr_formula(1.0, 10.0 - 0.75 * 7))


@pytest.mark.parametrize("gain_trim, phase_trim", [
    (PURE_GAIN, TrimStep(0.0, 0.0)),
    (TrimStep(math.expm1(0.01), 0.5), TrimStep(math.expm1(0.02), 1.0)),
    (PURE_GAIN, (0.0, -0.75)),
    (PURE_GAIN, TrimStep(0.0, math.nan)),
])
def test_choose_codes_needs_two_directions(gain_trim, phase_trim):
    with pytest.raises(MeasurementError):
        choose_codes(1.0, 1.0, gain_trim, phase_trim)


def test_choose_codes_garbled_errors():
    for g, phi in (0.0, 1.0), (math.nan, 1.0), (1.0, None):
        with pytest.raises(MeasurementError):
            choose_codes(g, phi, PURE_GAIN, PURE_PHASE)


def test_code_margin():
    assert code_margin(8, 8) == 7
    assert code_margin(3, 14) == 1
    assert code_margin(14, 3) == 1
    assert code_margin(0, 8) == 0
    for bad in (16, -1, 7.5):
        with pytest.raises(MeasurementError):
            code_margin(bad, 8)


# TRIM STEPS

CODE = np.arange(16)
START = (0.98, 0.2)  # g and degrees at mid-scale
GAIN_STEP = (math.log(1.0133), -0.16)  # log g and degrees a code
PHASE_STEP = (math.log(1.0004), 0.56)


def errors(gain_position, phase_position, gain_step=GAIN_STEP):
    log_g = math.log(START[0]) + gain_step[0] * (gain_position - 8) + PHASE_STEP[0] * (phase_position - 8)
    phase = START[1] + gain_step[1] * (gain_position - 8) + PHASE_STEP[1] * (phase_position - 8)
    return np.exp(log_g), phase


def sweep(gain_wiring=CODE, phase_wiring=CODE, gain_step=GAIN_STEP):
    # The joint sweep and the two mid-scale runs of the trimstep bench, where a wiring gives the
    # tap or bank position that each code reaches
    joint = errors(gain_wiring, phase_wiring, gain_step)
    mid = errors(gain_wiring[8], phase_wiring[8], gain_step)
    gain_next = errors(gain_wiring[9], phase_wiring[8], gain_step)
    phase_next = errors(gain_wiring[8], phase_wiring[9], gain_step)
    return joint, mid, gain_next, phase_next


def bent(first_step, last_step):
    steps = np.ones(15)
    steps[0], steps[14] = first_step, last_step
    positions = np.concatenate(([0.0], np.cumsum(steps)))
    return positions - positions[8] + 8


@pytest.mark.parametrize("gain_phase, irr", [(-0.16, 46.962), (0.16, 46.686)])
def test_joint_half_step_longer_diagonal(gain_phase, irr):
    # The gain trim's own phase step opposes the phase trim's, so the difference diagonal is the
    # longer, or shares its sign, so the sum is
    gain_step = (GAIN_STEP[0], gain_phase)
    joint, mid, gain_next, phase_next = sweep(gain_step=gain_step)
    result = joint_half_step_irr_db(joint, mid, gain_next, phase_next)
    assert result.irr_db == pytest.approx(irr, abs=1e-3)
    assert result.worst_gain_step.gain == pytest.approx(0.0133)
    assert result.worst_gain_step.phase == pytest.approx(gain_phase)
    assert result.worst_phase_step.phase == pytest.approx(0.56)
    assert result.gain_steps == pytest.approx([1] * 15) and result.phase_steps == pytest.approx([1] * 15)
    assert result.gain_reversals == 0 and result.phase_reversals == 0

    exchanged = joint_half_step_irr_db(joint, mid, phase_next, gain_next)
    assert exchanged.irr_db == pytest.approx(irr, abs=1e-3)
    assert exchanged.worst_gain_step.phase == pytest.approx(0.56)


@pytest.mark.parametrize("pair", [0, 14])
def test_joint_half_step_picks_the_largest_pair(pair):
    phase_wiring = bent(2.0, 1.0) if pair == 0 else bent(1.0, 2.0)
    result = joint_half_step_irr_db(*sweep(phase_wiring=phase_wiring))
    assert result.worst_pair == pair
    assert result.worst_phase_step.phase == pytest.approx(2 * 0.56)
    assert result.phase_monotonic


def test_joint_half_step_swapped_gain_taps():
    # Taps 10 and 11 exchanged: the step 9 to 10 doubles and 10 to 11 turns back
    gain_wiring = CODE.copy()
    gain_wiring[[10, 11]] = gain_wiring[[11, 10]]
    result = joint_half_step_irr_db(*sweep(gain_wiring=gain_wiring))
    assert result.gain_reversals == 1 and result.phase_reversals == 0
    assert not result.gain_monotonic and result.phase_monotonic
    assert result.gain_steps[9] == pytest.approx(2) and result.gain_steps[10] == pytest.approx(-1)
    assert result.worst_gain_step.gain == pytest.approx(1.0133 ** 2 - 1)
    assert result.irr_db < 43


def test_joint_half_step_swapped_phase_bits():
    # pth[0] and pth[1] exchanged in the binary bank: code 9 reaches position 10, so the
    # mid-scale phase step is doubled and four steps turn back
    phase_wiring = (CODE & 12) | ((CODE & 1) << 1) | ((CODE & 2) >> 1)
    result = joint_half_step_irr_db(*sweep(phase_wiring=phase_wiring))
    assert result.phase_reversals == 4 and result.gain_reversals == 0
    assert result.phase_steps[:4] == pytest.approx([1, -0.5, 1, 0.5])


def test_joint_half_step_reversed_phase_bank():
    # A bank wired the wrong way round, measured through its own mid-scale run
    result = joint_half_step_irr_db(*sweep(phase_wiring=16 - CODE))
    forward = joint_half_step_irr_db(*sweep())
    assert result.phase_steps == pytest.approx([1] * 15)
    assert result.phase_monotonic
    assert result.worst_phase_step.phase == pytest.approx(-0.56)
    assert result.irr_db == pytest.approx(forward.irr_db)


def test_joint_half_step_garbled():
    (g, phase), mid, gain_next, phase_next = sweep()
    broken = phase.copy()
    broken[3] = math.nan
    for joint in (g[:15], phase[:15]), (g, broken), (-g, phase):
        with pytest.raises(MeasurementError):
            joint_half_step_irr_db(joint, mid, gain_next, phase_next)
    with pytest.raises(MeasurementError):
        joint_half_step_irr_db((g, phase), mid, gain_next, gain_next)


# TYPED STEPS

def typed(step, scale=1.0):
    return TrimStep(math.expm1(scale * step[0]), scale * step[1])


def test_typed_steps_that_fit():
    result = typed_step_code_error(sweep()[0], typed(GAIN_STEP), typed(PHASE_STEP))
    assert result.codes == pytest.approx(0, abs=1e-9)
    assert result.gain_codes == pytest.approx(list(CODE)) and result.phase_codes == pytest.approx(list(CODE))


@pytest.mark.parametrize("gain_scale, phase_scale, error, trim", [
    (1.0, 0.8, 2.0, "phase"),  # a typed step 0.8 of the true one reads code 0 as -2
    (2.0, 1.0, 4.0, "gain"),
    (0.5, 1.0, 8.0, "gain"),
    (1.0, -1.0, 16.0, "phase"),  # a sign lost in typing
])
def test_typed_steps_off_by_a_factor(gain_scale, phase_scale, error, trim):
    result = typed_step_code_error(sweep()[0], typed(GAIN_STEP, gain_scale), typed(PHASE_STEP, phase_scale))
    assert result.codes == pytest.approx(error)
    assert (result.worst_code, result.worst_trim) == (0, trim)


@pytest.mark.parametrize("first_step, last_step, code, error", [(1.5, 2.0, 15, 1.0), (2.0, 1.5, 0, 1.0)])
def test_typed_steps_worst_code_both_ends(first_step, last_step, code, error):
    joint = sweep(phase_wiring=bent(first_step, last_step))[0]
    result = typed_step_code_error(joint, typed(GAIN_STEP), typed(PHASE_STEP))
    assert (result.worst_code, result.worst_trim) == (code, "phase")
    assert result.codes == pytest.approx(error)


def test_typed_steps_garbled():
    g, phase = sweep()[0]
    gain_trim, phase_trim = typed(GAIN_STEP), typed(PHASE_STEP)
    broken = phase.copy()
    broken[12] = math.inf
    for joint in (g[:15], phase[:15]), (g, broken), (-g, phase), (g,):
        with pytest.raises(MeasurementError):
            typed_step_code_error(joint, gain_trim, phase_trim)
    for steps in (gain_trim, gain_trim), (gain_trim, tuple(phase_trim)), (gain_trim, TrimStep(0.0, math.nan)):
        with pytest.raises(MeasurementError):
            typed_step_code_error((g, phase), *steps)
    with pytest.raises(MeasurementError):
        typed_step_code_error((g, phase), gain_trim, phase_trim, mid=16)


# TYPICAL HEADER

TYPICAL = {"process": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "temp": 27, "vdd": 2.5,
           "params": {"vddd": 1.2}}


def test_typical_corner_from_limits(tmp_path):
    assert typical_corner(LIMITS) == TYPICAL

    limits = tmp_path / "short.toml"
    limits.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 2.5\ntemp = 27\n')
    assert typical_corner(limits)["hbt"] == "typ"
    limits.write_text('[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 2.375\ntemp = -40\n')
    with pytest.raises(HeaderError):
        typical_corner(limits)


@pytest.mark.parametrize("mismatch", ["_mismatch", ""])
def test_typical_header(mismatch):
    slow = corner_header(MODELS, mismatch=mismatch)
    expected = corner_header(MODELS, mismatch=mismatch, process="tt", passives="typ", temp=27,
                             vdd=2.5, vddd=1.2)
    assert typical_header(slow, TYPICAL) == expected


@pytest.mark.parametrize("old, new", [
    (".temp -40\n", ""),
    ("cornerMOSlv.lib mos_ss", "cornerMOSlv.lib mos_xx"),
    ("cornerRES.lib res_wcs", "cornerRES.lib hbt_wcs"),
    (".param vdd=2.375\n", ""),
])
def test_typical_header_garbled(old, new):
    header = corner_header(MODELS).replace(old, new)
    with pytest.raises(HeaderError):
        typical_header(header, TYPICAL)


def test_typical_header_needs_kit_section():
    header = "".join(line for line in corner_header(MODELS).splitlines(keepends=True)
                     if not line.startswith(".lib"))
    with pytest.raises(HeaderError):
        typical_header(header, TYPICAL)


# ONE SEED UNDER TWO HEADERS

DECK = """* mismatch pairs under {header}
.include {header}
vsup sup 0 {{vdd}}
xr1 sup r1 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
vr1 r1 0 0
xr2 sup r2 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
vr2 r2 0 0
vb base 0 0.8
vc1 c1 0 1.2
xq1 c1 base 0 0 npn13G2 Nx=1
vc2 c2 0 1.2
xq2 c2 base 0 0 npn13G2 Nx=1
.control
set numdgt=10
op
let resistor_ratio = i(vr1) / i(vr2)
let hbt_ratio = i(vc1) / i(vc2)
print resistor_ratio hbt_ratio
.endc
.end
"""


def kit_spiceinit(folder, pdk_root):
    source = Path(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit").read_text()
    osdi = [line.replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2")
            for line in source.splitlines() if line.lstrip().startswith("osdi")]
    (folder / ".spiceinit").write_text("\n".join(osdi + ["set num_threads=1"]) + "\n")


def mismatch_ratios(folder, name, header):
    (folder / f"{name}.lib").write_text(header)
    (folder / f"{name}.sp").write_text(DECK.format(header=f"{name}.lib"))
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    ratios = dict(re.findall(r"^(resistor_ratio|hbt_ratio) = (\S+)", run.stdout, re.MULTILINE))
    assert len(ratios) == 2, run.stdout
    return {key: float(value) for key, value in ratios.items()}


def test_one_seed_two_headers(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must name the folder that holds ihp-sg13g2"
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    kit_spiceinit(tmp_path, pdk_root)
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"

    slow = corner_header(models, seed=3)
    corner = mismatch_ratios(tmp_path, "slow", slow)
    typical = mismatch_ratios(tmp_path, "typical", typical_header(slow, typical_corner(LIMITS)))
    other = mismatch_ratios(tmp_path, "other_seed", corner_header(models, seed=5))

    assert typical["resistor_ratio"] == pytest.approx(corner["resistor_ratio"], rel=5e-4)
    assert typical["hbt_ratio"] == pytest.approx(corner["hbt_ratio"], rel=1e-4)
    assert abs(other["resistor_ratio"] / corner["resistor_ratio"] - 1) > 5e-3
    assert abs(other["hbt_ratio"] / corner["hbt_ratio"] - 1) > 1e-2

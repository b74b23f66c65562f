import cmath
import math
import re
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from quadmix.measure import MeasurementError, irr_formula

CODES = 16
MID_CODE = 8

KIT_LIBRARIES = {  # corner file -> section family
    "cornermoslv.lib": "mos",
    "cornermoshv.lib": "mos",
    "cornerres.lib": "res",
    "cornercap.lib": "cap",
    "cornerhbt.lib": "hbt",
    "cornerdio.lib": "dio",
}
SECTIONS = {
    "mos": ("tt", "ss", "ff", "sf", "fs"),
    "res": ("typ", "wcs", "bcs"),
    "cap": ("typ", "wcs", "bcs"),
    "hbt": ("typ", "wcs", "bcs"),
    "dio": ("tt", "ss", "ff"),
}


class HeaderError(ValueError):
    """A corner header that cannot be turned into the typical one."""


class TrimStep(NamedTuple):
    """What one code of a trim does to both errors."""
    gain: float  # relative change of g
    phase: float  # change of phi, degrees


# Gain step at mid-scale, nominal devices, typical, as the trimstep bench printed it (run TSB-typ).
# The phase bank's bits are not binary (bit 0 is about half as strong as the others' share), so
# its step is the mean over the whole range, 3.69 degrees in 15 codes, and not the mid-scale
# step of 0.145 degree, which would push the code choice to the end of the range.
GAIN_TRIM_STEP = TrimStep(0.01073, -0.162)
PHASE_TRIM_STEP = TrimStep(-0.00006, 0.246)


class TrimChoice(NamedTuple):
    gain_code: int
    phase_code: int
    irr_db: float  # predicted at the chosen codes
    gain_clamped: bool
    phase_clamped: bool


# QUADRATURE ERRORS

def quad_errors(i_phasor, q_phasor):
    """(g, phi_degrees) of Q against I, with Q = g * I * exp(-j*(90 - phi) degrees).

    Ideal quadrature (Q lagging I by exactly 90 degrees) gives g = 1 and phi = 0. A positive
    phi means that Q lags I by less than 90 degrees. irr_formula(g, phi) then equals
    irr_from_iq(I, Q).
    """
    for phasor, name in ((i_phasor, "I phasor"), (q_phasor, "Q phasor")):
        if phasor is None or not cmath.isfinite(complex(phasor)) or complex(phasor) == 0:
            raise MeasurementError(f"{name} is missing, zero or not finite: {phasor}")
    ratio = complex(q_phasor) / complex(i_phasor)
    phi = math.degrees(cmath.phase(ratio)) + 90
    if phi > 180:
        phi -= 360
    return abs(ratio), phi


# CODE CHOICE

def _code_range(mid, codes):
    if codes < 2 or not 0 <= mid < codes:
        raise MeasurementError(f"mid-scale {mid} must lie in a range of at least 2 codes, got {codes}")


def _error_pair(g, phi):
    values = [g, phi]
    if any(value is None or not math.isfinite(value) for value in values):
        raise MeasurementError(f"g and phi must be finite numbers, got {values}")
    if g <= 0:
        raise MeasurementError(f"gain ratio g must be positive, got {g}")
    return math.log(g), phi


def trim_step(before, after, codes_apart):
    """Per-code TrimStep of one trim from (g, phi) measured codes_apart codes apart."""
    if codes_apart == 0:
        raise MeasurementError("two measurements at the same code give no step")
    log_before, phi_before = _error_pair(*before)
    log_after, phi_after = _error_pair(*after)
    return TrimStep(math.exp((log_after - log_before) / codes_apart) - 1, (phi_after - phi_before) / codes_apart)


def _step_vector(step, name):
    if not isinstance(step, TrimStep) or not all(math.isfinite(value) for value in step):
        raise MeasurementError(f"{name} must be a TrimStep of finite numbers, got {step!r}")
    if step.gain <= -1:
        raise MeasurementError(f"{name} drives g to zero or below: {step!r}")
    return np.array([math.log1p(step.gain), step.phase])


def _step_matrix(gain_trim, phase_trim):
    steps = np.column_stack([_step_vector(gain_trim, "gain trim step"), _step_vector(phase_trim, "phase trim step")])
    scale = np.abs(steps).max()
    if scale == 0 or abs(np.linalg.det(steps)) < 1e-9 * scale ** 2:
        raise MeasurementError(f"the two trims move the errors along one line: {gain_trim!r}, {phase_trim!r}")
    return steps


def choose_codes(g, phi, gain_trim, phase_trim, mid=MID_CODE, codes=CODES):
    """Gain and phase codes that best cancel g and phi measured at mid-scale.

    gain_trim and phase_trim are the TrimSteps of each trim, measured on the circuit with
    the other trim at mid-scale. Each trim moves both errors, so every pair of codes is
    predicted from both steps and the pair with the highest IRR is taken. A trim is flagged
    as clamped when the exact solution lies outside its range.
    """
    _code_range(mid, codes)
    error = np.array(_error_pair(g, phi))
    steps = _step_matrix(gain_trim, phase_trim)
    exact = mid - np.linalg.solve(steps, error)
    clamped = [not -0.5 <= value < codes - 0.5 for value in exact]

    best = None
    for gain_code in range(codes):
        for phase_code in range(codes):
            log_g, phase = error + steps @ np.array([gain_code - mid, phase_code - mid])
            predicted = irr_formula(math.exp(log_g), phase)
            if best is None or predicted > best[2]:
                best = (gain_code, phase_code, predicted)
    return TrimChoice(*best, *clamped)


def code_margin(gain_code, phase_code, codes=CODES):
    """Codes between the nearer of the two chosen codes and the end of its range."""
    margins = []
    for code in (gain_code, phase_code):
        if code != int(code) or not 0 <= code < codes:
            raise MeasurementError(f"code {code} is not a whole number in 0..{codes - 1}")
        margins.append(min(int(code), codes - 1 - int(code)))
    return min(margins)


# TRIM STEPS

def _trim_curve(curve, codes, name):
    try:
        g_by_code, phi_by_code = (np.asarray(values, dtype=float) for values in curve)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} must be a pair of g and phi by code: {error}") from None
    for values, part in (g_by_code, "g"), (phi_by_code, "phi"):
        if values.shape != (codes,):
            raise MeasurementError(f"{name} needs one {part} for each of {codes} codes, got shape {values.shape}")
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"NaN or infinity in the {part} of {name}")
    if np.any(g_by_code <= 0):
        raise MeasurementError(f"g of {name} must be positive")
    return np.log(g_by_code), phi_by_code


def _half_irr(log_g, phase):
    return irr_formula(math.exp(log_g / 2), phase / 2)


def _reversals(shares):
    # A step that does not move at all counts against either direction
    return int(min(np.count_nonzero(shares <= 0), np.count_nonzero(shares >= 0)))


class JointHalfStep(NamedTuple):
    irr_db: float
    worst_pair: int  # lower code of the adjacent pair that leaves the most error
    gain_steps: tuple  # gain trim's share of each adjacent step, in mid-scale steps
    phase_steps: tuple  # the same for the phase trim
    worst_gain_step: TrimStep
    worst_phase_step: TrimStep
    gain_reversals: int  # adjacent steps against the trim's main direction
    phase_reversals: int

    @property
    def gain_monotonic(self):
        return self.gain_reversals == 0

    @property
    def phase_monotonic(self):
        return self.phase_reversals == 0


def joint_half_step_irr_db(joint_curve, mid, gain_next, phase_next, codes=CODES):
    """Half-step IRR from a sweep that steps both trims together, code k on both.

    joint_curve is (g by code, phi by code) of that sweep. mid, gain_next and phase_next are
    (g, phi) at mid-scale and with the gain or the phase trim one code up, which give each
    trim's own step vector. Each adjacent joint step is split into multiples of those two
    vectors, and the half step of a pair is half the longer diagonal of the cell that its two
    parts span. A trim is monotonic when its share keeps one sign over all 15 pairs. Each step
    against the sign of the majority counts as a reversal.
    """
    logs, phases = (np.diff(values) for values in _trim_curve(joint_curve, codes, "the joint sweep"))
    start = np.array(_error_pair(*mid))
    gain_vector = np.array(_error_pair(*gain_next)) - start
    phase_vector = np.array(_error_pair(*phase_next)) - start
    basis = np.column_stack([gain_vector, phase_vector])
    scale = np.abs(basis).max()
    if scale == 0 or abs(np.linalg.det(basis)) < 1e-9 * scale ** 2:
        raise MeasurementError("the two mid-scale steps move the errors along one line")

    shares = np.linalg.solve(basis, np.vstack([logs, phases]))
    worst = None
    for pair in range(codes - 1):
        gain_part = shares[0, pair] * gain_vector
        phase_part = shares[1, pair] * phase_vector
        irr = min(_half_irr(*(gain_part + sign * phase_part)) for sign in (1, -1))
        if worst is None or irr < worst[0]:
            worst = (irr, pair, gain_part, phase_part)

    irr, pair, gain_part, phase_part = worst
    return JointHalfStep(irr, pair, tuple(shares[0]), tuple(shares[1]),
                         TrimStep(math.expm1(gain_part[0]), float(gain_part[1])),
                         TrimStep(math.expm1(phase_part[0]), float(phase_part[1])),
                         _reversals(shares[0]), _reversals(shares[1]))


class TypedStepError(NamedTuple):
    codes: float  # largest error, in codes
    worst_code: int
    worst_trim: str  # "gain" or "phase"
    gain_codes: tuple  # each joint code as the typed steps read it, gain trim
    phase_codes: tuple  # the same for the phase trim


def typed_step_code_error(joint_curve, gain_trim, phase_trim, mid=MID_CODE, codes=CODES):
    """How many codes the typed TrimSteps misplace the codes of a joint sweep.

    joint_curve is (g by code, phi by code) with both trims at code k. The typed steps read
    each code's move from mid-scale as a number of codes of each trim, which should be k - mid
    for both. The largest difference over all codes and both trims is reported in codes.
    """
    _code_range(mid, codes)
    steps = _step_matrix(gain_trim, phase_trim)
    log_g, phase = _trim_curve(joint_curve, codes, "the joint sweep")

    moves = np.vstack([log_g - log_g[mid], phase - phase[mid]])
    read = np.linalg.solve(steps, moves) + mid
    errors = np.abs(read - np.arange(codes))
    trim, code = np.unravel_index(np.argmax(errors), errors.shape)
    return TypedStepError(float(errors[trim, code]), int(code), ("gain", "phase")[trim],
                          tuple(read[0]), tuple(read[1]))


# TYPICAL HEADER

def typical_corner(limits_path, name="typ"):
    """Kit sections, temperature and supplies of the named [[corner]] of a limits file."""
    with open(limits_path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = [corner for corner in limits.get("corner", []) if corner.get("name") == name]
    if len(corners) != 1:
        raise HeaderError(f"{limits_path}: {len(corners)} corners named {name!r}, one expected")
    corner = corners[0]

    missing = [key for key in ("process", "temp", "vdd") if key not in corner]
    if missing:
        raise HeaderError(f"{limits_path}: corner {name!r} lacks {', '.join(missing)}")
    return {
        "process": corner["process"],
        "res": corner.get("res", "typ"),
        "cap": corner.get("cap", "typ"),
        "hbt": corner.get("hbt", "typ"),
        "temp": corner["temp"],
        "vdd": corner["vdd"],
        "params": dict(corner.get("params", {})),
    }


_LIB_LINE = re.compile(r"""^\s*\.lib\s+["']?(?P<path>[^\s"']+)["']?\s+(?P<section>\S+)""", re.IGNORECASE)
_SECTION = re.compile(r"^(?P<family>[a-z]+)_(?P<corner>[a-z]+)(?P<mismatch>_mismatch)?$", re.IGNORECASE)
_TEMP_LINE = re.compile(r"^(?P<head>\s*\.temp\s+)(?P<value>\S+)", re.IGNORECASE)
_PARAM_LINE = re.compile(r"^\s*\.param\s", re.IGNORECASE)
_ASSIGNMENT = re.compile(r"(?P<name>\w+)(?P<equals>\s*=\s*)(?P<value>[^\s=]+)")


def _typical_sections(typical):
    chosen = {
        "mos": typical["process"],
        "dio": typical["process"],
        "res": typical.get("res", "typ"),
        "cap": typical.get("cap", "typ"),
        "hbt": typical.get("hbt", "typ"),
    }
    for family, corner in chosen.items():
        if corner not in SECTIONS[family]:
            raise HeaderError(f"typical corner {corner!r} is not a {family} section of the kit")
    return chosen


def _lib_line(line, chosen):
    match = _LIB_LINE.match(line)
    family = match and KIT_LIBRARIES.get(Path(match["path"]).name.lower())
    if not family:
        return line, False

    section = _SECTION.match(match["section"])
    if not (section and section["family"].lower() == family
            and section["corner"].lower() in SECTIONS[family]):
        raise HeaderError(f"unknown section {match['section']!r} of {Path(match['path']).name}")
    typical = f"{family}_{chosen[family]}{section['mismatch'] or ''}"
    return line[:match.start("section")] + typical + line[match.end("section"):], True


def _param_line(line, supplies, found):
    def replace(match):
        key = match["name"].lower()
        if key not in supplies:
            return match[0]
        found.add(key)
        return match["name"] + match["equals"] + supplies[key]
    return _ASSIGNMENT.sub(replace, line)


def typical_header(header_text, typical):
    """The corner header with the typical kit sections, temperature and supplies.

    The seed, the options, _mismatch on a section and every other line are kept, so the
    typical run draws the same mismatch as the corner run.
    """
    chosen = _typical_sections(typical)
    supplies = {"vdd": format(typical["vdd"], "g")}
    supplies.update({key.lower(): format(value, "g") for key, value in typical.get("params", {}).items()})
    temperature = format(typical["temp"], "g")

    lines = []
    sections = temperatures = 0
    found = set()
    in_param = False
    for line in header_text.splitlines(keepends=True):
        stripped = line.lstrip()
        if stripped.startswith("+"):
            if in_param:
                line = _param_line(line, supplies, found)
        elif _PARAM_LINE.match(line):
            in_param = True
            line = _param_line(line, supplies, found)
        else:
            in_param = False
            line, known = _lib_line(line, chosen)
            sections += known
            temp = _TEMP_LINE.match(line)
            if temp:
                temperatures += 1
                line = temp["head"] + temperature + line[temp.end("value"):]
        lines.append(line)

    if not sections:
        raise HeaderError("header loads no section of the kit's corner libraries")
    if not temperatures:
        raise HeaderError("header sets no .temp")
    missing = sorted(set(supplies) - found)
    if missing:
        raise HeaderError(f"header sets no .param {', '.join(missing)}")
    return "".join(lines)

"""Loop gain by double injection and its stability margins."""
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from quadmix.measure import MINIMUM_POINTS, MeasurementError

NEGATIVE_FEEDBACK_DEG = 90  # largest phase of the loop gain at the lowest frequency


class Margins(NamedTuple):
    phase_margin_deg: float
    unity_gain_hz: float
    gain_margin_db: float  # inf when the phase never reaches -180 degrees in the sweep
    phase_crossing_hz: float  # nan when the phase never reaches -180 degrees in the sweep


# AC RECORDS

def read_phasors(path):
    """Read an ngspice wrdata file of complex AC vectors into {name: complex array}, with 'frequency' real."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty AC file")

    names = lines[0]
    if names[0].lower() != "frequency":
        raise MeasurementError(f"{path}: header must start with 'frequency', found {names[0]!r}")
    pairs = names[1:]
    if len(pairs) % 2 or any(pairs[index] != pairs[index + 1] for index in range(0, len(pairs), 2)):
        raise MeasurementError(f"{path}: the vectors are not real and imaginary pairs: {pairs}")
    vectors = pairs[::2]
    if len({name.lower() for name in vectors}) != len(vectors):
        raise MeasurementError(f"{path}: repeated vector name in header {vectors}")

    rows = lines[1:]
    if len(rows) < MINIMUM_POINTS:
        raise MeasurementError(f"{path}: {len(rows)} frequencies, at least {MINIMUM_POINTS} needed")
    try:
        data = np.array([[float(field) for field in row] for row in rows if len(row) == len(names)])
    except ValueError:
        raise MeasurementError(f"{path}: a field is not a number") from None
    if len(data) != len(rows):
        raise MeasurementError(f"{path}: a row does not have the header's {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinity in the record")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise MeasurementError(f"{path}: frequency is not positive and increasing")

    found = {"frequency": data[:, 0]}
    for index, name in enumerate(vectors):
        found[name.lower()] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return found


def vector(record, name):
    try:
        return record[name.lower()]
    except KeyError:
        raise MeasurementError(f"no vector {name!r} among {', '.join(record)}") from None


# LOOP GAIN

def tian_loop_gain(voltage_run, current_run):
    """Loop gain T from the two injections at one break, as (v, i) pairs of complex arrays.

    v is the voltage of the break's injected side and i the current through the probe source,
    positive from that side into the source. The voltage run has the probe at AC 1 and no
    current; the current run has 1 A into the injected side and the probe at AC 0. With
    negative feedback T is near a positive real number at low frequency.
    """
    v1, i1 = (np.asarray(part, dtype=complex) for part in voltage_run)
    v2, i2 = (np.asarray(part, dtype=complex) for part in current_run)
    if not v1.shape == i1.shape == v2.shape == i2.shape or v1.ndim != 1:
        raise MeasurementError("the four injection vectors must be 1-D and alike")
    if not all(np.all(np.isfinite(part)) for part in (v1, i1, v2, i2)):
        raise MeasurementError("NaN or infinity in an injection vector")

    combined = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = -1 / (1 - 1 / combined)
    if not np.all(np.isfinite(loop)):
        raise MeasurementError("the injections give no finite loop gain")
    return loop


# MARGINS

def _crossings(level, values):
    """Fractional indices where values passes level, in order."""
    above = values > level
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = (level - values[index]) / (values[index + 1] - values[index])
        found.append(index + share)
    return found


def _at(fraction, values):
    index = min(int(fraction), len(values) - 2)
    share = fraction - index
    return values[index] + share * (values[index + 1] - values[index])


def margins(frequency, loop):
    """Phase margin at the worst unity-gain crossing and gain margin at the worst -180 degree crossing.

    Magnitude in dB and phase are interpolated linearly against log frequency. The phase is
    unwrapped from the lowest frequency, where it must be within 90 degrees of zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape:
        raise MeasurementError(f"frequency and loop gain must be 1-D and alike, got {frequency.shape} and {loop.shape}")
    if frequency.size < MINIMUM_POINTS:
        raise MeasurementError(f"{frequency.size} frequencies, at least {MINIMUM_POINTS} needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasurementError("NaN or infinity in the loop gain")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not positive and increasing")
    if np.any(loop == 0):
        raise MeasurementError("the loop gain is zero at some frequency")

    decades = np.log10(frequency)
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > NEGATIVE_FEEDBACK_DEG:
        raise MeasurementError(f"the loop gain's phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, "
                               "so the loop is not negative feedback there")
    if magnitude[-1] >= 0:
        raise MeasurementError(f"the loop gain is still {magnitude[-1]:.1f} dB at {frequency[-1]:.3g} Hz")

    unity = _crossings(0.0, magnitude)
    if not unity:
        raise MeasurementError(f"the loop gain never reaches unity; it peaks at {magnitude.max():.1f} dB")
    phase_margin, unity_index = min((180 + _at(index, phase), index) for index in unity)

    turns = (phase + 180) / 360
    gain_margin, crossing_index = math.inf, math.nan
    for index in np.nonzero(np.floor(turns[:-1]) != np.floor(turns[1:]))[0]:
        level = max(np.floor(turns[index]), np.floor(turns[index + 1]))
        fraction = index + (level - turns[index]) / (turns[index + 1] - turns[index])
        margin = -_at(fraction, magnitude)
        if margin < gain_margin:
            gain_margin, crossing_index = margin, fraction

    crossing_hz = math.nan if math.isnan(crossing_index) else 10 ** _at(crossing_index, decades)
    return Margins(float(phase_margin), float(10 ** _at(unity_index, decades)), float(gain_margin), float(crossing_hz))

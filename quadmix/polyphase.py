"""Image-sequence rejection of the IF polyphase filter from two AC sweeps."""
import math
from pathlib import Path

import numpy as np

from model.parameters import sequence_components
from quadmix.measure import MeasurementError, gain_db, irr_db
from quadmix.stability import vector

SOURCE_NODES = ("v(s_ip)", "v(s_qp)", "v(s_in)", "v(s_qn)")  # 0, 90, 180 and 270 degree phases
OUTPUT_NODES = ("v(out_0)", "v(out_180)")  # the pair that the IF followers pass on
SEQUENCES = ("wanted", "image")
PURITY = 1e-6  # largest share of the other sequence in an exact four-phase drive
FREQUENCY_TOLERANCE = 1e-6  # relative
POINT_AGREEMENT = 1e-3  # relative, between two operating points of one circuit
POINT_FLOOR = 1e-6  # V or A


# OPERATING POINTS

def read_operating_point(path):
    """Read an ngspice wrdata file of one operating point into {name: value}."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
    if len(lines) != 2:
        raise MeasurementError(f"{path}: a header and one row expected, found {len(lines)} lines")
    names, row = lines
    if len(names) != len(row):
        raise MeasurementError(f"{path}: {len(names)} names and {len(row)} values")
    try:
        values = [float(field) for field in row]
    except ValueError:
        raise MeasurementError(f"{path}: a field is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path}: NaN or infinity in the operating point")
    return {name.lower(): value for name, value in zip(names, values)}


def check_same_point(first, second):
    """Fail unless two operating points hold the same names and values."""
    if set(first) != set(second):
        raise MeasurementError(f"the operating points name different vectors: {sorted(set(first) ^ set(second))}")
    for name in first:
        difference = abs(first[name] - second[name])
        if difference > POINT_AGREEMENT * max(abs(first[name]), abs(second[name])) + POINT_FLOOR:
            raise MeasurementError(f"the operating points differ at {name}: {first[name]:.6g} and {second[name]:.6g}")


# SEQUENCE TRANSFERS

def phasor_at(record, name, frequency):
    """One vector of an AC record at a frequency of its sweep."""
    points = record["frequency"]
    index = np.flatnonzero(np.abs(points - frequency) <= FREQUENCY_TOLERANCE * frequency)
    if index.size != 1:
        raise MeasurementError(f"{frequency:g} Hz is not a point of the sweep")
    value = complex(vector(record, name)[index[0]])
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is {value} at {frequency:g} Hz")
    return value


def filter_transfer(record, sequence, frequency):
    """Differential output over the differential source, with the drive checked to be one exact sequence."""
    if sequence not in SEQUENCES:
        raise MeasurementError(f"sequence must be one of {SEQUENCES}, got {sequence!r}")
    sources = [phasor_at(record, node, frequency) for node in SOURCE_NODES]
    components = dict(zip(SEQUENCES, sequence_components(*sources)))
    drive = abs(components[sequence])
    other = abs(components[SEQUENCES[1 - SEQUENCES.index(sequence)]])
    if drive == 0 or other > PURITY * drive:
        raise MeasurementError(f"the drive is not an exact {sequence} sequence ({other:.3g} of the other against {drive:.3g})")

    output = phasor_at(record, OUTPUT_NODES[0], frequency) - phasor_at(record, OUTPUT_NODES[1], frequency)
    return output / (sources[0] - sources[2])


def wanted_gain_db(wanted_run, frequency):
    return gain_db(filter_transfer(wanted_run, "wanted", frequency), 1)


def image_rejection_db(wanted_run, image_run, frequency):
    """Wanted-sequence transfer over image-sequence transfer, dB."""
    wanted = filter_transfer(wanted_run, "wanted", frequency)
    image = filter_transfer(image_run, "image", frequency)
    return irr_db(wanted, image)

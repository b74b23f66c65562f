import cmath
import math

import numpy as np
import pytest

from quadmix.measure import MeasurementError
from quadmix.polyphase import (check_same_point, filter_transfer, image_rejection_db, read_operating_point,
                               wanted_gain_db)
from quadmix.stability import read_phasors

IF = 30e6
FREQUENCY = np.linspace(20e6, 40e6, 21)
WANTED_DRIVE = [(-1j) ** k for k in range(4)]  # ip, qp, in, qn: each 90 degrees behind
IMAGE_DRIVE = [1j ** k for k in range(4)]


def sweep(drive, transfer, side=0.3 - 0.2j):
    """An AC record whose differential output is transfer times the differential drive.

    The 90 and 270 degree outputs carry an unrelated value, which the figure must ignore.
    """
    ones = np.ones_like(FREQUENCY, dtype=complex)
    half = transfer * (drive[0] - drive[2]) / 2
    record = {"frequency": FREQUENCY, "v(out_0)": half * ones, "v(out_180)": -half * ones,
              "v(out_90)": side * ones, "v(out_270)": -side * ones}
    for name, value in zip(("v(s_ip)", "v(s_qp)", "v(s_in)", "v(s_qn)"), drive):
        record[name] = value * ones
    return record


def write_sweep(path, record):
    names = [name for name in record if name != "frequency"]
    lines = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, frequency in enumerate(record["frequency"]):
        fields = [frequency]
        for name in names:
            fields += [record[name][index].real, record[name][index].imag]
        lines.append(" " + "  ".join(f"{field:.10e}" for field in fields))
    path.write_text("\n".join(lines) + "\n")


# KNOWN ANSWERS

def test_rejection_known_answer():
    wanted = 0.7 * cmath.exp(0.3j)
    image = 0.7e-3 * cmath.exp(-1.1j)
    assert image_rejection_db(sweep(WANTED_DRIVE, wanted), sweep(IMAGE_DRIVE, image), IF) == pytest.approx(60, abs=1e-9)

    # Twice the image output costs 6.02 dB
    doubled = image_rejection_db(sweep(WANTED_DRIVE, wanted), sweep(IMAGE_DRIVE, 2 * image), IF)
    assert doubled == pytest.approx(60 - 20 * math.log10(2), abs=1e-9)


def test_filter_passing_the_image_reads_negative():
    figure = image_rejection_db(sweep(WANTED_DRIVE, 1e-3), sweep(IMAGE_DRIVE, 0.5), IF)
    assert figure == pytest.approx(-20 * math.log10(500), abs=1e-9)


def test_wanted_gain_known_answer():
    assert wanted_gain_db(sweep(WANTED_DRIVE, 0.5j), IF) == pytest.approx(-6.0206, abs=1e-4)


def test_transfer_uses_the_output_pair():
    record = sweep(WANTED_DRIVE, 0.25)
    assert filter_transfer(record, "wanted", IF) == pytest.approx(0.25)
    record["v(out_180)"] = record["v(out_180)"] * 3
    assert filter_transfer(record, "wanted", IF) == pytest.approx(0.25 * 2)


def test_round_trip_through_files(tmp_path):
    write_sweep(tmp_path / "wanted.txt", sweep(WANTED_DRIVE, 0.7))
    write_sweep(tmp_path / "image.txt", sweep(IMAGE_DRIVE, 0.7e-2j))
    figure = image_rejection_db(read_phasors(tmp_path / "wanted.txt"), read_phasors(tmp_path / "image.txt"), IF)
    assert figure == pytest.approx(40, abs=1e-6)


# WRONG DRIVE OR RECORD

def test_exchanged_runs_fail():
    wanted = sweep(WANTED_DRIVE, 0.7)
    image = sweep(IMAGE_DRIVE, 0.7e-3)
    with pytest.raises(MeasurementError, match="exact wanted sequence"):
        image_rejection_db(image, wanted, IF)


def test_image_run_left_in_the_wanted_sequence_fails():
    with pytest.raises(MeasurementError, match="exact image sequence"):
        image_rejection_db(sweep(WANTED_DRIVE, 0.7), sweep(WANTED_DRIVE, 0.7), IF)


def test_unbalanced_drive_fails():
    drive = list(IMAGE_DRIVE)
    drive[1] *= 1.01
    with pytest.raises(MeasurementError, match="exact image sequence"):
        image_rejection_db(sweep(WANTED_DRIVE, 0.7), sweep(drive, 1e-3), IF)


def test_frequency_outside_the_sweep_fails():
    with pytest.raises(MeasurementError, match="not a point"):
        image_rejection_db(sweep(WANTED_DRIVE, 0.7), sweep(IMAGE_DRIVE, 1e-3), 30.5e6)


def test_missing_vector_fails():
    image = sweep(IMAGE_DRIVE, 1e-3)
    del image["v(out_180)"]
    with pytest.raises(MeasurementError, match="out_180"):
        image_rejection_db(sweep(WANTED_DRIVE, 0.7), image, IF)


def test_nan_output_fails():
    image = sweep(IMAGE_DRIVE, 1e-3)
    image["v(out_0)"] = image["v(out_0)"] * np.nan
    with pytest.raises(MeasurementError):
        image_rejection_db(sweep(WANTED_DRIVE, 0.7), image, IF)


def test_zero_image_fails():
    with pytest.raises(MeasurementError):
        image_rejection_db(sweep(WANTED_DRIVE, 0.7), sweep(IMAGE_DRIVE, 0), IF)


def test_unknown_sequence_fails():
    with pytest.raises(MeasurementError, match="sequence must be"):
        filter_transfer(sweep(WANTED_DRIVE, 0.7), "negative", IF)


# OPERATING POINTS

POINT_TEXT = (" vcc v(nbias) v(out_0) i(vcc)\n"
              " 2.5000000000e+00 1.1036640524e+00 2.1378455600e+00 -2.4774876595e-03\n")


def test_operating_point_read_and_matched(tmp_path):
    (tmp_path / "first.txt").write_text(POINT_TEXT)
    (tmp_path / "second.txt").write_text(POINT_TEXT.replace("2.1378455600", "2.1378455591"))
    first = read_operating_point(tmp_path / "first.txt")
    assert first["v(out_0)"] == pytest.approx(2.13784556)
    assert first["i(vcc)"] == pytest.approx(-2.4774876595e-3)
    check_same_point(first, read_operating_point(tmp_path / "second.txt"))


def test_operating_points_apart_fail_in_both_orders():
    up = {"v(nbias)": 1.1037, "i(vcc)": -2.477e-3}
    off = {"v(nbias)": 0.0002, "i(vcc)": -2.477e-3}
    for first, second in ((up, off), (off, up)):
        with pytest.raises(MeasurementError, match="v\\(nbias\\)"):
            check_same_point(first, second)


def test_operating_points_with_other_vectors_fail():
    with pytest.raises(MeasurementError, match="different vectors"):
        check_same_point({"v(nbias)": 1.1}, {"v(nbias)": 1.1, "i(vcc)": -2.5e-3})


@pytest.mark.parametrize("text", [
    "",
    POINT_TEXT.splitlines()[0] + "\n",
    POINT_TEXT + POINT_TEXT.splitlines()[1] + "\n",
    POINT_TEXT.replace("1.1036640524e+00", "nan"),
    POINT_TEXT.replace("1.1036640524e+00", "1.10366x"),
    POINT_TEXT.replace(" -2.4774876595e-03", ""),
])
def test_garbled_operating_point_fails(tmp_path, text):
    (tmp_path / "point.txt").write_text(text)
    with pytest.raises(MeasurementError):
        read_operating_point(tmp_path / "point.txt")


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_operating_point(tmp_path / "absent.txt")

import math

import numpy as np
import pytest

from quadmix.measure import MeasurementError
from quadmix.stability import margins, read_phasors, tian_loop_gain, vector

POLE = 1e6


def sweep(points_per_decade=50, start=1e3, stop=1e10):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * points_per_decade) + 1) / points_per_decade)


def poles(frequency, dc_gain, count, pole=POLE):
    return dc_gain / (1 + 1j * frequency / pole) ** count


# MARGINS

def test_two_equal_poles():
    # |T| = 1 where 1 + (f/p)^2 = 10, so f = 3p, and the phase there is -2 atan(3)
    frequency = sweep()
    found = margins(frequency, poles(frequency, 10, 2))
    assert found.phase_margin_deg == pytest.approx(36.870, abs=0.05)
    assert found.unity_gain_hz == pytest.approx(3 * POLE, rel=0.005)
    assert found.gain_margin_db == math.inf
    assert math.isnan(found.phase_crossing_hz)


def test_two_separate_poles():
    # (1 + f^2/1e6)(1 + f^2/1e12) = 1e6 gives f = 786.15 kHz, 180 - atan(786.15) - atan(0.78615) deg
    frequency = sweep()
    loop = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))
    found = margins(frequency, loop)
    assert found.phase_margin_deg == pytest.approx(51.900, abs=0.05)
    assert found.unity_gain_hz == pytest.approx(786.15e3, rel=0.005)


def test_three_equal_poles():
    # -180 deg at f = sqrt(3) p, where |T| = 4/8; unity at f = p sqrt(4^(2/3) - 1)
    frequency = sweep()
    found = margins(frequency, poles(frequency, 4, 3))
    assert found.gain_margin_db == pytest.approx(6.0206, abs=0.01)
    assert found.phase_crossing_hz == pytest.approx(math.sqrt(3) * POLE, rel=0.005)
    assert found.phase_margin_deg == pytest.approx(27.142, abs=0.05)
    assert found.unity_gain_hz == pytest.approx(1.23282 * POLE, rel=0.005)


def test_unstable_loop_has_negative_margins():
    frequency = sweep()
    found = margins(frequency, poles(frequency, 16, 3))
    assert found.phase_margin_deg < 0
    assert found.gain_margin_db == pytest.approx(-6.0206, abs=0.01)


def test_positive_feedback_fails():
    frequency = sweep()
    with pytest.raises(MeasurementError, match="not negative feedback"):
        margins(frequency, -poles(frequency, 10, 2))


def test_no_unity_crossing_fails():
    frequency = sweep()
    with pytest.raises(MeasurementError, match="never reaches unity"):
        margins(frequency, poles(frequency, 0.5, 2))


def test_sweep_ending_above_unity_fails():
    frequency = sweep(stop=1e6)
    with pytest.raises(MeasurementError, match="still"):
        margins(frequency, poles(frequency, 100, 2))


def test_nan_fails():
    frequency = sweep()
    loop = poles(frequency, 10, 2)
    loop[40] = complex(math.nan, 0)
    with pytest.raises(MeasurementError, match="NaN"):
        margins(frequency, loop)


def test_unequal_lengths_fail():
    frequency = sweep()
    with pytest.raises(MeasurementError, match="alike"):
        margins(frequency, poles(frequency, 10, 2)[:-1])


# TIAN'S COMBINATION

def injections(load, drive, transconductance):
    """(v, i) of both runs for a transconductor whose input side loads the break with admittance
    load and whose output drives the other side, loaded by drive, solved as a small nodal problem."""
    runs = []
    for volts, amps in (1, 0), (0, 1):
        found = []
        for y_in, y_out, gm in zip(load, drive, transconductance):
            # unknowns: injected side, driven side, probe current (positive into the probe's + side)
            matrix = np.array([[y_in, 0, 1], [gm, y_out, -1], [1, -1, 0]], dtype=complex)
            found.append(np.linalg.solve(matrix, np.array([amps, 0, volts], dtype=complex)))
        found = np.array(found)
        runs.append((found[:, 0], found[:, 2]))
    return runs


def test_tian_gives_the_return_ratio():
    frequency = sweep(10)
    omega = 2 * np.pi * frequency
    load = 1e-3 + 1j * omega * 2e-12
    drive = 0.5e-3 + 1j * omega * 5e-12
    transconductance = 40e-3 / (1 + 1j * frequency / 1e9)
    voltage_run, current_run = injections(load, drive, transconductance)
    loop = tian_loop_gain(voltage_run, current_run)
    np.testing.assert_allclose(loop, transconductance / (load + drive), rtol=1e-9)


def test_tian_known_numbers():
    # gm = 1 mS between two 1 kohm sides, as ngspice gives it: T = gm (1k || 1k)
    loop = tian_loop_gain(([1 / 3], [-1 / 3000]), ([1000 / 3], [2 / 3]))
    assert loop[0] == pytest.approx(0.5)


def test_tian_nan_fails():
    with pytest.raises(MeasurementError, match="NaN"):
        tian_loop_gain(([math.nan], [0.1]), ([1.0], [0.5]))


def test_tian_unequal_lengths_fail():
    with pytest.raises(MeasurementError, match="alike"):
        tian_loop_gain(([1, 2], [1, 2]), ([1, 2], [1]))


# AC FILES

def ac_text(frequency, vectors):
    names = " ".join(f"{name} {name}" for name in vectors)
    lines = [f" frequency {names}"]
    for index, value in enumerate(frequency):
        fields = [value] + [part for column in vectors.values() for part in (column[index].real, column[index].imag)]
        lines.append(" " + "  ".join(f"{field:.8e}" for field in fields))
    return "\n".join(lines) + "\n"


def test_read_phasors(tmp_path):
    frequency = sweep(2)
    path = tmp_path / "tian.txt"
    path.write_text(ac_text(frequency, {"v1": frequency * 1j, "I1": -frequency}))
    record = read_phasors(path)
    np.testing.assert_allclose(record["frequency"], frequency, rtol=1e-8)
    np.testing.assert_allclose(vector(record, "v1").imag, frequency, rtol=1e-8)
    np.testing.assert_allclose(vector(record, "i1").real, -frequency, rtol=1e-8)


def test_missing_vector_fails(tmp_path):
    frequency = sweep(2)
    path = tmp_path / "tian.txt"
    path.write_text(ac_text(frequency, {"v1": frequency + 0j}))
    with pytest.raises(MeasurementError, match="no vector"):
        vector(read_phasors(path), "i2")


def test_nan_in_file_fails(tmp_path):
    frequency = sweep(2)
    column = frequency + 0j
    column[3] = complex(math.nan, 0)
    path = tmp_path / "tian.txt"
    path.write_text(ac_text(frequency, {"v1": column}))
    with pytest.raises(MeasurementError, match="NaN"):
        read_phasors(path)


def test_unpaired_columns_fail(tmp_path):
    path = tmp_path / "tian.txt"
    path.write_text(" frequency v1 i1\n" + "".join(f" {index + 1}e3 1 2\n" for index in range(10)))
    with pytest.raises(MeasurementError, match="pairs"):
        read_phasors(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "tian.txt"
    path.write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        read_phasors(path)

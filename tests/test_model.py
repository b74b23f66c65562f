import cmath
import math

import numpy as np
import pytest

from model.parameters import sequence_components, tanh_fundamental, tanh_saturation, transfer_zeros
from quadmix.measure import MeasurementError


# SEQUENCES

def test_sequence_components_wanted_and_image():
    amplitude = 0.3 * cmath.exp(0.4j)
    wanted_set = [amplitude * (-1j) ** k for k in range(4)]  # each node 90 degrees behind
    wanted, image = sequence_components(*wanted_set)
    assert wanted == pytest.approx(amplitude)
    assert abs(image) < 1e-15

    image_set = [amplitude * 1j ** k for k in range(4)]
    wanted, image = sequence_components(*image_set)
    assert abs(wanted) < 1e-15
    assert image == pytest.approx(amplitude)

    # Exchanging the 90 and 270 degree nodes exchanges the sequences
    first, second, third, fourth = wanted_set
    assert sequence_components(first, fourth, third, second)[1] == pytest.approx(amplitude)


def test_sequence_components_mixed_arrays():
    wanted_part, image_part = 1.0, 0.25j
    nodes = [np.array([wanted_part * (-1j) ** k + image_part * 1j ** k] * 3) for k in range(4)]
    wanted, image = sequence_components(*nodes)
    assert wanted == pytest.approx(np.full(3, wanted_part))
    assert image == pytest.approx(np.full(3, image_part))


@pytest.mark.parametrize("nodes", [
    (1, 1j, -1, math.nan),
    (np.ones(3), np.ones(3), np.ones(3), np.ones(2)),
])
def test_sequence_components_garbled(nodes):
    with pytest.raises(MeasurementError):
        sequence_components(*nodes)


# FILTER ZEROS

def ideal_image_transfer(frequency, zeros):
    # Cascade of ideal polyphase stages on the image sequence: (1 - f/fk) / (1 + j f/fk)
    transfer = np.ones_like(frequency, dtype=complex)
    for zero in zeros:
        ratio = frequency / zero
        transfer *= (1 - ratio) / (1 + 1j * ratio)
    return transfer


def test_transfer_zeros_known():
    frequency = np.arange(0.5e6, 1000.5e6, 0.5e6)
    zeros = [20.13e6, 28.21e6, 40.37e6]
    found = transfer_zeros(frequency, ideal_image_transfer(frequency, zeros), 3)
    assert found == pytest.approx(zeros, rel=1e-4)


def test_transfer_zeros_moved_stage():
    frequency = np.arange(0.5e6, 1000.5e6, 0.5e6)
    zeros = [20e6, 40e6, 280e6]
    assert transfer_zeros(frequency, ideal_image_transfer(frequency, zeros), 3) == pytest.approx(zeros, rel=1e-3)


def test_transfer_zeros_missing():
    frequency = np.arange(0.5e6, 1000.5e6, 0.5e6)
    transfer = ideal_image_transfer(frequency, [20e6, 40e6])
    with pytest.raises(MeasurementError):
        transfer_zeros(frequency, transfer, 3)
    with pytest.raises(MeasurementError):
        transfer_zeros(frequency[::-1], transfer, 2)
    transfer[5] = math.nan
    with pytest.raises(MeasurementError):
        transfer_zeros(frequency, transfer, 2)


# COMPRESSION

def test_tanh_fundamental_small_and_large():
    assert tanh_fundamental(1e-3) == pytest.approx(1, abs=1e-6)
    # A hard limiter's fundamental is 4/pi of its level
    assert tanh_fundamental(1e4) == pytest.approx(4 / math.pi / 1e4, rel=1e-3)


def test_tanh_saturation_known_answer():
    rf_sat = 0.3
    amplitude = 0.25
    # Fundamental of the law by direct sampling of one period
    angle = np.linspace(0, 2 * math.pi, 20000, endpoint=False)
    output = rf_sat * np.tanh(amplitude * np.sin(angle) / rf_sat)
    compression = 2 * np.mean(output * np.sin(angle)) / amplitude
    assert tanh_saturation(amplitude, compression) == pytest.approx(rf_sat, rel=1e-3)
    # Half the amplitude with the same compression needs half the rf_sat
    assert tanh_saturation(amplitude / 2, compression) == pytest.approx(rf_sat / 2, rel=1e-3)


@pytest.mark.parametrize("amplitude, compression", [(0.2, 1.0), (0.2, 1.05), (0.2, 0), (0, 0.9), (math.nan, 0.9),
                                                    (0.2, None)])
def test_tanh_saturation_refused(amplitude, compression):
    with pytest.raises(MeasurementError):
        tanh_saturation(amplitude, compression)

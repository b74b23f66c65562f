"""Parameters of the Verilog-A model (model/quadmix.va) from block simulations."""
import math

import numpy as np

from quadmix.measure import MeasurementError

DESCRIBING_POINTS = 4096
SATURATION_SPAN = (1e-3, 1e3)  # least and greatest rf_sat over the amplitude


def sequence_components(phase_0, phase_90, phase_180, phase_270):
    """(wanted, image) components of four node phasors, or of four arrays of them.

    The wanted sequence has each node 90 degrees behind the one before (phase_90 lags
    phase_0), as the quad outputs carry for RF above the LO. A pure wanted set of amplitude A
    gives (A, 0), and exchanging phase_90 with phase_270 exchanges the two.
    """
    nodes = [np.asarray(value, dtype=complex) for value in (phase_0, phase_90, phase_180, phase_270)]
    if any(node.shape != nodes[0].shape for node in nodes):
        raise MeasurementError(f"node phasors differ in shape: {[node.shape for node in nodes]}")
    if not all(np.all(np.isfinite(node)) for node in nodes):
        raise MeasurementError("node phasors must be finite")
    first, second, third, fourth = nodes
    wanted = (first + 1j * second - third - 1j * fourth) / 4
    image = (first - 1j * second - third + 1j * fourth) / 4
    return wanted, image


def transfer_zeros(frequency, transfer, count, depth=0.05):
    """The count lowest frequencies where a sampled complex transfer passes through zero.

    A zero shows as a sampled minimum of |transfer| below depth times the largest value. It is
    placed at the nearest root of the complex parabola through the minimum and its two
    neighbours.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != transfer.shape or frequency.size < 3:
        raise MeasurementError(f"frequency {frequency.shape} and transfer {transfer.shape} must be alike and 1-D")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))):
        raise MeasurementError("NaN or infinity in the transfer")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must increase")

    magnitude = np.abs(transfer)
    inner = np.arange(1, magnitude.size - 1)
    minima = inner[(magnitude[inner] <= magnitude[inner - 1]) & (magnitude[inner] <= magnitude[inner + 1])
                   & (magnitude[inner] < depth * magnitude.max())]
    if minima.size < count:
        raise MeasurementError(f"{minima.size} zeros of the transfer in the sweep, {count} expected")

    zeros = []
    for index in minima[:count]:
        around = slice(index - 1, index + 2)
        offset = frequency[around] - frequency[index]
        roots = np.roots(np.polyfit(offset, transfer[around], 2))
        nearest = roots[np.argmin(np.abs(roots))]
        zeros.append(float(frequency[index] + nearest.real))
    return zeros


def tanh_fundamental(x):
    """Fundamental of tanh(x sin t) over x, the small-signal gain share left at drive x."""
    x = float(x)
    if x <= 0:
        raise MeasurementError(f"drive must be positive, got {x:g}")
    angle = (np.arange(DESCRIBING_POINTS) + 0.5) * 2 * math.pi / DESCRIBING_POINTS
    return float(2 * np.mean(np.tanh(x * np.sin(angle)) * np.sin(angle)) / x)


def tanh_saturation(amplitude, compression):
    """rf_sat of v_sat * tanh(v / v_sat) that gives the measured gain compression at amplitude.

    compression is the large-signal gain over the small-signal gain, below 1.
    """
    if amplitude is None or compression is None:
        raise MeasurementError(f"amplitude and compression are both needed, got {amplitude} and {compression}")
    amplitude = float(amplitude)
    compression = float(compression)
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise MeasurementError(f"amplitude must be positive, got {amplitude}")
    if not (math.isfinite(compression) and 0 < compression < 1):
        raise MeasurementError(f"compression must lie between 0 and 1, got {compression}")

    # tanh_fundamental falls as the drive rises, so bisect on log(drive)
    low, high = 1 / SATURATION_SPAN[1], 1 / SATURATION_SPAN[0]
    if not tanh_fundamental(high) < compression < tanh_fundamental(low):
        raise MeasurementError(f"compression {compression:.6g} lies outside what rf_sat can give")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if tanh_fundamental(middle) > compression:
            low = middle
        else:
            high = middle
    return amplitude / math.sqrt(low * high)

import math
from pathlib import Path

import numpy as np

MINIMUM_POINTS = 8
LINEAR_SPREAD_DB = 0.2  # largest gain spread over the small-signal steps of a P1dB sweep
SERIES_LIMIT = 0.5  # |omega * step| below which the segment weights use their series
IRR_LIMIT_DB = 35  # the specification's image rejection after trim
UNTRIMMED_IRR_LIMIT_DB = 25  # the specification's image rejection before trim


class MeasurementError(ValueError):
    """A waveform or a set of readings that cannot give the figure asked for."""


class NotSettled(MeasurementError):
    """A reading that is still moving at the end of its record."""


# WAVEFORM FILES

def read_waves(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into {name: array}."""
    path = Path(path)
    text = path.read_text()

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")

    names = lines[0][1]
    if names[0].lower() != "time":
        raise MeasurementError(f"{path}: header must start with 'time', found {names[0]!r}")
    if len({name.lower() for name in names}) != len(names):
        raise MeasurementError(f"{path}: repeated vector name in header {names}")

    rows = lines[1:]
    if len(rows) < MINIMUM_POINTS:
        raise MeasurementError(f"{path}: {len(rows)} time points, at least {MINIMUM_POINTS} needed")

    data = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}, line {number}: {len(fields)} columns, the header has {len(names)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: not a number in {fields}") from None
        if not np.all(np.isfinite(data[index])):
            raise MeasurementError(f"{path}, line {number}: NaN or infinity in {fields}")

    backward = np.nonzero(np.diff(data[:, 0]) <= 0)[0]
    if backward.size:
        number = rows[backward[0] + 1][0]
        raise MeasurementError(f"{path}, line {number}: time does not increase")

    return {name: data[:, column] for column, name in enumerate(names)}


def signal(waves, name):
    """The vector called name, matched without regard to case."""
    for key, value in waves.items():
        if key.lower() == name.lower():
            return value
    raise KeyError(f"no vector {name!r} among {', '.join(waves)}")


# CHECKS

def _record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError(f"time and value must be 1-D and alike, got {time.shape} and {value.shape}")
    if time.size < MINIMUM_POINTS:
        raise MeasurementError(f"{time.size} points, at least {MINIMUM_POINTS} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("NaN or infinity in the record")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def _number(number, name):
    if number is None:
        raise MeasurementError(f"{name} is missing")
    number = float(number)
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is {number}")
    return number


def _positive(number, name):
    number = _number(number, name)
    if number <= 0:
        raise MeasurementError(f"{name} must be positive, got {number:g}")
    return number


def _amplitude(amplitude, name):
    if amplitude is None:
        raise MeasurementError(f"{name} is missing")
    if np.iscomplexobj(amplitude):
        amplitude = abs(complex(amplitude))
    return _positive(amplitude, name)


def _phasor(phasor, name):
    if phasor is None:
        raise MeasurementError(f"{name} is missing")
    phasor = complex(phasor)
    if not (math.isfinite(phasor.real) and math.isfinite(phasor.imag)):
        raise MeasurementError(f"{name} is {phasor}")
    if phasor == 0:
        raise MeasurementError(f"{name} is zero")
    return phasor


def _amplitudes(amplitudes, name):
    amplitudes = np.asarray(amplitudes)
    if np.iscomplexobj(amplitudes):
        amplitudes = np.abs(amplitudes)
    amplitudes = amplitudes.astype(float)
    if amplitudes.ndim != 1:
        raise MeasurementError(f"{name} must be 1-D, got shape {amplitudes.shape}")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise MeasurementError(f"{name} must be positive and finite")
    return amplitudes


# TONES

_FIRST_SERIES = np.array([1 / math.factorial(k + 2) for k in range(16)])
_SECOND_SERIES = np.array([(k + 1) / math.factorial(k + 2) for k in range(16)])


def _line_integral(time, value, omega):
    # Integral of the piecewise-linear signal against exp(-j omega t), exact per segment.
    # Short segments use the series, because the closed form cancels badly there.
    step = np.diff(time)
    z = -1j * omega * step
    first = np.empty_like(z)
    second = np.empty_like(z)

    short = np.abs(z) < SERIES_LIMIT
    first[short] = np.polynomial.polynomial.polyval(z[short], _FIRST_SERIES)
    second[short] = np.polynomial.polynomial.polyval(z[short], _SECOND_SERIES)

    long = ~short
    exponential = np.exp(z[long])
    first[long] = (exponential - 1 - z[long]) / z[long] ** 2
    second[long] = (z[long] * exponential - exponential + 1) / z[long] ** 2

    weights = step * (value[:-1] * first + value[1:] * second)
    return np.sum(np.exp(-1j * omega * time[:-1]) * weights)


def _window_phasor(time, value, frequency, start, stop):
    inner = slice(np.searchsorted(time, start, side="right"), np.searchsorted(time, stop, side="left"))
    window_time = np.concatenate(([start], time[inner], [stop]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[inner],
                                   [np.interp(stop, time, value)]))
    omega = 2 * math.pi * frequency
    return 2 / (stop - start) * _line_integral(window_time, window_value, omega)


def _window(time, frequency, start, cycles):
    if cycles != int(cycles) or cycles < 1:
        raise MeasurementError(f"cycles must be a whole number of at least 1, got {cycles}")
    period = 1 / frequency
    stop = start + int(cycles) * period

    # Allow for rounding, because windows are often placed against the record ends
    slack = 1e-9 * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {start:.6g} s to {stop:.6g} s is outside the record "
            f"{time[0]:.6g} s to {time[-1]:.6g} s")
    return max(start, time[0]), min(stop, time[-1])


def tone(time, value, frequency, start, cycles):
    """Phasor A*exp(j*phi) of A*cos(2*pi*f*t + phi) in value, over whole cycles from start.

    The phase is referred to t = 0 of the record, so phasors from different windows
    and different nodes of one run compare directly.
    """
    time, value = _record(time, value)
    frequency = _positive(frequency, "frequency")
    start, stop = _window(time, frequency, _number(start, "start"), cycles)
    return _window_phasor(time, value, frequency, start, stop)


def average(time, value, start, stop):
    """Mean of the piecewise-linear value over start to stop, such as a supply current over whole IF periods."""
    time, value = _record(time, value)
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.6g} s to {stop:.6g} s is outside the record "
                               f"{time[0]:.6g} s to {time[-1]:.6g} s")
    inner = slice(np.searchsorted(time, start, side="right"), np.searchsorted(time, stop, side="left"))
    window_time = np.concatenate(([start], time[inner], [stop]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[inner], [np.interp(stop, time, value)]))
    return float(np.sum(np.diff(window_time) * (window_value[1:] + window_value[:-1]) / 2) / (stop - start))


def lowest(time, value, start, stop):
    """Least sample of value from start to stop, such as a follower's emitter current over LO cycles."""
    time, value = _record(time, value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < MINIMUM_POINTS:
        raise MeasurementError(f"fewer than {MINIMUM_POINTS} points from {start:.6g} s to {stop:.6g} s")
    return float(np.min(value[inside]))


def settled_tone(time, value, frequency, end, cycles, tolerance):
    """Phasor over the last cycles before end, once it agrees with the window before it.

    NotSettled is raised when the two windows differ by more than tolerance (an amplitude
    in the signal's unit), as happens while a slow mode of the IF filter still decays.
    """
    frequency = _positive(frequency, "frequency")
    end = _number(end, "end")
    tolerance = _positive(tolerance, "tolerance")
    span = cycles / frequency

    earlier = tone(time, value, frequency, end - 2 * span, cycles)
    later = tone(time, value, frequency, end - span, cycles)
    change = abs(later - earlier)
    if change > tolerance:
        raise NotSettled(
            f"tone at {frequency:.6g} Hz moved by {change:.3g} between the two windows before "
            f"{end:.6g} s (amplitudes {abs(earlier):.4g} and {abs(later):.4g}), "
            f"over the tolerance {tolerance:.3g}")
    return later


def lo_lowpass(time, value, lo_frequency, points=64):
    """Moving average over exactly one LO period, on a uniform resample of the record.

    It nulls the LO and all its harmonics, and leaves the sum products 40 dB or more down.
    Returns the resampled times and the averaged values; each average covers the period that
    ends at its time.
    """
    time, value = _record(time, value)
    lo_frequency = _positive(lo_frequency, "LO frequency")
    if points != int(points) or points < 8:
        raise MeasurementError(f"points must be a whole number of at least 8, got {points}")
    step = 1 / lo_frequency / points
    count = math.floor((time[-1] - time[0]) / step + 1e-9) + 1
    if count <= points:
        raise MeasurementError(f"record of {time[-1] - time[0]:.6g} s is shorter than one LO period")

    # Anchored at the record's end, where the readings are taken
    uniform = time[-1] - step * np.arange(count - 1, -1, -1)
    resampled = np.interp(uniform, time, value)
    # Trapezoids over exactly one period
    running = np.concatenate(([0.0], np.cumsum((resampled[1:] + resampled[:-1]) / 2)))
    averaged = (running[points:] - running[:-points]) / points
    return uniform[points:], averaged


def lowpass_response(frequency, lo_frequency):
    """The moving average's complex response at frequency, to be divided out of a phasor."""
    frequency = _positive(frequency, "frequency")
    theta = 2 * math.pi * frequency / _positive(lo_frequency, "LO frequency")
    return (1 - np.exp(-1j * theta)) / (1j * theta)


def _extrapolated(first, second, third, floor):
    # Aitken's limit of a geometric decay, X = (X1*X3 - X2^2)/(X1 + X3 - 2*X2). A settled
    # record leaves the denominator at the residue level, and the plain reading is taken.
    denominator = first + third - 2 * second
    if abs(denominator) <= floor:
        return third
    return (first * third - second ** 2) / denominator


def if_readings(time, value, frequency, end, lo_frequency, floor, count=2):
    """count successive readings of the IF tone that ends at end, latest last.

    The record is low-passed over one LO period first. Each reading extrapolates three
    successive IF periods, removing the slowest decaying mode, so count readings span
    count + 2 periods. floor is the amplitude below which a second difference counts as
    residue, where the plain last period is read instead.
    """
    frequency = _positive(frequency, "frequency")
    end = _number(end, "end")
    floor = _positive(floor, "floor")
    if count != int(count) or count < 1:
        raise MeasurementError(f"count must be a whole number of at least 1, got {count}")
    smooth_time, smooth = lo_lowpass(time, value, lo_frequency)
    response = lowpass_response(frequency, lo_frequency)

    period = 1 / frequency
    periods = [tone(smooth_time, smooth, frequency, end - (count + 2 - k) * period, 1) / response
               for k in range(count + 2)]
    return [_extrapolated(*periods[k:k + 3], floor) for k in range(count)]


def agreed(readings, tolerance, name):
    """The last of successive figures, once the last two agree within tolerance."""
    readings = [_number(reading, name) for reading in readings]
    if len(readings) < 2:
        raise MeasurementError(f"{name}: two successive readings needed, got {len(readings)}")
    tolerance = _positive(tolerance, "tolerance")
    change = abs(readings[-1] - readings[-2])
    if change > tolerance:
        raise NotSettled(f"{name}: successive readings {readings[-2]:.4g} and {readings[-1]:.4g} "
                         f"differ by {change:.3g}, over {tolerance:g}")
    return readings[-1]


# A slowest mode that keeps at most 0.75 of itself each period has at most three times its last change to come
REMAINING_CHANGES = 3


def irr_agreed(wanted_readings, image_readings, *limits_db):
    """Image rejection of the worse of the last two reading pairs, once its verdict holds.

    Each image is taken as a linear share of its wanted output, and its last change is carried
    on for REMAINING_CHANGES more IF periods in the same direction. NotSettled is raised when the
    share reached that way lies on the other side of any of limits_db from the worse reading.
    Scatter far from a limit is then harmless, while an image creeping towards one is caught.
    """
    pairs = list(zip(wanted_readings, image_readings))
    if len(pairs) < 2 or len(pairs) != len(wanted_readings) or len(pairs) != len(image_readings):
        raise MeasurementError(f"two successive pairs of readings needed, got {len(wanted_readings)} "
                               f"and {len(image_readings)}")
    if not limits_db:
        raise MeasurementError("image rejection: no limit to hold the readings against")
    limits = [_number(limit, "limit") for limit in limits_db]
    shares = [_amplitude(image, "image amplitude") / _amplitude(wanted, "wanted amplitude")
              for wanted, image in pairs][-2:]
    worse = -20 * math.log10(max(shares))

    # The share is a phasor's magnitude, so a change carried through zero comes out positive
    carried = abs(shares[1] + REMAINING_CHANGES * (shares[1] - shares[0]))
    carried_db = math.inf if carried == 0 else -20 * math.log10(carried)
    for limit in limits:
        if (worse >= limit) != (carried_db >= limit):
            readings = [-20 * math.log10(share) for share in shares]
            raise NotSettled(f"image rejection: successive readings {readings[0]:.4g} and {readings[1]:.4g} dB "
                             f"carried on for {REMAINING_CHANGES} more periods reach {carried_db:.4g} dB, "
                             f"across the limit of {limit:g} dB")
    return worse


# FIGURES

def gain_db(output_amplitude, input_amplitude):
    """20*log10(|out|/|in|)."""
    output_amplitude = _amplitude(output_amplitude, "output amplitude")
    input_amplitude = _amplitude(input_amplitude, "input amplitude")
    return 20 * math.log10(output_amplitude / input_amplitude)


def irr_db(wanted_amplitude, image_amplitude):
    """Image rejection from a wanted run and an image run of equal input amplitude."""
    wanted_amplitude = _amplitude(wanted_amplitude, "wanted amplitude")
    image_amplitude = _amplitude(image_amplitude, "image amplitude")
    return 20 * math.log10(wanted_amplitude / image_amplitude)


def irr_from_iq(i_phasor, q_phasor):
    """Signed image rejection 10*log10(|I + jQ|^2 / |I - jQ|^2) of one tone.

    Q lagging I by 90 degrees is the wanted sequence and gives a positive figure, and
    exchanging I and Q flips the sign. Perfect quadrature returns math.inf (or -math.inf
    for the image sequence).
    """
    i_phasor = _phasor(i_phasor, "I phasor")
    q_phasor = _phasor(q_phasor, "Q phasor")
    wanted = abs(i_phasor + 1j * q_phasor)
    image = abs(i_phasor - 1j * q_phasor)
    if image == 0:
        return math.inf
    if wanted == 0:
        return -math.inf
    return 20 * math.log10(wanted / image)


def irr_formula(g, phi_degrees):
    """10*log10((1 + 2g cos phi + g^2) / (1 - 2g cos phi + g^2)), math.inf for g = 1, phi = 0."""
    g = _positive(g, "gain ratio g")
    phi = math.radians(_number(phi_degrees, "phase error"))

    # Written as sums of squares to keep precision near perfect quadrature
    numerator = (g + math.cos(phi)) ** 2 + math.sin(phi) ** 2
    denominator = (g - math.cos(phi)) ** 2 + math.sin(phi) ** 2
    if denominator == 0:
        return math.inf
    if numerator == 0:
        return -math.inf
    return 10 * math.log10(numerator / denominator)


def available_power_dbm(source_peak_volts, source_ohms=100):
    """Available power V^2/(8R) of a source of open-circuit peak voltage V, in dBm."""
    volts = _amplitude(source_peak_volts, "source peak voltage")
    ohms = _positive(source_ohms, "source resistance")
    return 10 * math.log10(volts ** 2 / (8 * ohms) / 1e-3)


def p1db_dbm(input_dbm, output_amplitude, reference_steps=3):
    """Input power where the gain has fallen 1 dB below its small-signal value.

    The small-signal gain is the mean over the lowest reference_steps steps, which must
    agree within LINEAR_SPREAD_DB. The crossing is interpolated linearly in dB.
    """
    power = np.asarray(input_dbm, dtype=float)
    amplitude = _amplitudes(output_amplitude, "output amplitudes")
    if power.ndim != 1 or power.shape != amplitude.shape:
        raise MeasurementError(f"input powers {power.shape} and amplitudes {amplitude.shape} differ")
    if power.size <= reference_steps:
        raise MeasurementError(f"{power.size} steps, more than {reference_steps} needed")
    if not np.all(np.isfinite(power)):
        raise MeasurementError("NaN or infinity in the input powers")
    if np.any(np.diff(power) <= 0):
        raise MeasurementError("input powers must increase")

    gain = 20 * np.log10(amplitude) - power
    reference = gain[:reference_steps]
    if np.ptp(reference) > LINEAR_SPREAD_DB:
        raise MeasurementError(
            f"gain moves by {np.ptp(reference):.2f} dB over the lowest {reference_steps} steps, "
            "so the sweep does not start in the linear range")
    compression = reference.mean() - gain

    beyond = np.nonzero(compression >= 1)[0]
    if not beyond.size:
        raise MeasurementError(
            f"gain falls by at most {compression.max():.2f} dB up to {power[-1]:.2f} dBm, "
            "so the sweep holds no 1 dB compression point")
    last = beyond[0]
    fraction = (1 - compression[last - 1]) / (compression[last] - compression[last - 1])
    return float(power[last - 1] + fraction * (power[last] - power[last - 1]))


def iip3_dbm(input_dbm_per_tone, fundamental_amplitudes, im3_amplitudes):
    """IIP3 = Pin + (P_fund - P_im3)/2, from the weaker fundamental and the stronger IM3."""
    power = _number(input_dbm_per_tone, "input power per tone")
    fundamentals = _amplitudes(fundamental_amplitudes, "fundamental amplitudes")
    products = _amplitudes(im3_amplitudes, "IM3 amplitudes")
    if fundamentals.size != 2 or products.size != 2:
        raise MeasurementError(
            f"two fundamentals and two IM3 products needed, got {fundamentals.size} and {products.size}")
    return power + 10 * math.log10(fundamentals.min() / products.max())


def iip3_windows(time, value, input_dbm_per_tone, tones, edges):
    """IIP3 read in each window between successive edges, from IF tones at f1 < f2.

    The third-order products sit at 2*f1 - f2 and 2*f2 - f1. Every window must hold whole
    periods of all four, so that each leaks nothing into the others' bins.
    """
    first, second = (_positive(frequency, "tone frequency") for frequency in tones)
    if not first < second:
        raise MeasurementError(f"tones must rise, got {first:.6g} and {second:.6g} Hz")
    edges = [_number(edge, "window edge") for edge in edges]
    if len(edges) < 2 or any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasurementError(f"window edges must rise and be at least two, got {edges}")
    readings = []
    for start, stop in zip(edges, edges[1:]):
        def amplitude(frequency):
            cycles = (stop - start) * frequency
            if abs(cycles - round(cycles)) > 1e-6:
                raise MeasurementError(f"{stop - start:.6g} s is not whole periods of {frequency:.6g} Hz")
            return abs(tone(time, value, frequency, start, round(cycles)))

        fundamentals = [amplitude(first), amplitude(second)]
        products = [amplitude(2 * first - second), amplitude(2 * second - first)]
        readings.append(iip3_dbm(input_dbm_per_tone, fundamentals, products))
    return readings


# ENVELOPE AND TIMING

def envelope(time, value, frequency, step):
    """One-period amplitude of the tone at frequency, every step seconds.

    Each reading covers the period that ends at its time, so a reading never
    anticipates the signal.
    """
    time, value = _record(time, value)
    frequency = _positive(frequency, "frequency")
    step = _positive(step, "step")
    period = 1 / frequency

    count = math.floor((time[-1] - time[0] - period) / step + 1e-9) + 1
    if count < 1:
        raise MeasurementError(f"record of {time[-1] - time[0]:.6g} s is shorter than one period")
    ends = np.minimum(time[0] + period + step * np.arange(count), time[-1])

    amplitudes = np.array([abs(_window_phasor(time, value, frequency, end - period, end))
                           for end in ends])
    return ends, amplitudes


def wake_time(times, amplitudes, final_amplitude, release_time, band_db=1.0):
    """Time from release until the envelope enters band_db of final_amplitude and stays.

    final_amplitude must come from a separate, settled, always-on run, because the end of
    the same record would hide a slow tail. The answer is the first in-band reading after
    the last one outside the band, so it is rounded up to the envelope step.
    """
    final = _amplitude(final_amplitude, "final amplitude")
    release = _number(release_time, "release time")
    band = _positive(band_db, "band")
    times = np.asarray(times, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if times.ndim != 1 or times.shape != amplitudes.shape or times.size == 0:
        raise MeasurementError(f"times {times.shape} and amplitudes {amplitudes.shape} differ")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(amplitudes))):
        raise MeasurementError("NaN or infinity in the envelope")
    if np.any(np.diff(times) <= 0) or np.any(amplitudes < 0):
        raise MeasurementError("envelope times must increase and amplitudes must not be negative")
    if release > times[-1]:
        raise MeasurementError(f"release at {release:.6g} s is after the envelope ends at {times[-1]:.6g} s")

    after = times >= release
    with np.errstate(divide="ignore"):
        deviation = np.abs(20 * np.log10(amplitudes[after] / final))
    outside = deviation > band
    if outside[-1]:
        raise NotSettled(
            f"envelope ends {deviation[-1]:.2f} dB from the final amplitude, outside the {band:g} dB band")

    last = np.nonzero(outside)[0]
    entry = last[-1] + 1 if last.size else 0
    return float(times[after][entry] - release)


def settle_time(time, value, final, start, band=0.05):
    """Time from start after which value stays within band*|final| of final."""
    time, value = _record(time, value)
    final = _number(final, "final value")
    start = _number(start, "start")
    band = _positive(band, "band")
    if final == 0:
        raise MeasurementError("final value is zero, so a relative band has no width")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:.6g} s is outside the record {time[0]:.6g} s to {time[-1]:.6g} s")
    limit = band * abs(final)

    later = time > start
    window_time = np.concatenate(([start], time[later]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[later]))
    outside = np.abs(window_value - final) > limit
    if outside[-1]:
        raise NotSettled(
            f"value ends at {window_value[-1]:.6g}, outside {band:g} of the final value {final:.6g}")

    last = np.nonzero(outside)[0]
    if not last.size:
        return 0.0

    # Band edge crossing inside the last segment
    index = last[-1]
    edge = final + limit if window_value[index] > final else final - limit
    fraction = (edge - window_value[index]) / (window_value[index + 1] - window_value[index])
    crossing = window_time[index] + fraction * (window_time[index + 1] - window_time[index])
    return float(crossing - start)


def worst(named_values, mode="max"):
    """(name, value) of the largest (mode 'max') or smallest (mode 'min') value."""
    if mode not in ("max", "min"):
        raise MeasurementError(f"mode must be 'max' or 'min', got {mode!r}")
    items = list(named_values.items() if hasattr(named_values, "items") else named_values)
    if not items:
        raise MeasurementError("no values to choose from")
    items = [(name, _number(value, f"value of {name}")) for name, value in items]
    pick = max if mode == "max" else min
    return pick(items, key=lambda item: item[1])

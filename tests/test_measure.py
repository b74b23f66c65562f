import cmath
import math
import shutil
import subprocess

import numpy as np
import pytest

from quadmix.measure import (MeasurementError, average, lowest, NotSettled, available_power_dbm, envelope, gain_db,
                             iip3_dbm, irr_db, irr_formula, irr_from_iq, p1db_dbm, read_waves,
                             settle_time, settled_tone, signal, tone, wake_time, worst)

IF = 30e6
OMEGA = 2 * math.pi * IF


def uneven_time(stop, points=4000, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points - 1)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def wrdata_text(time, columns):
    lines = [" time " + " ".join(columns)]
    for index, moment in enumerate(time):
        values = [moment] + [column[index] for column in columns.values()]
        lines.append(" " + "  ".join(f"{value:.8e}" for value in values))
    return "\n".join(lines) + "\n"


# WAVEFORM FILES

GOOD = wrdata_text(np.arange(10) * 1e-9, {"v(IF_P)": np.arange(10) * 0.1, "i(vcc)": -np.ones(10)})


def test_read_waves_columns(tmp_path):
    path = tmp_path / "if.dat"
    path.write_text(GOOD)
    waves = read_waves(path)
    assert list(waves) == ["time", "v(IF_P)", "i(vcc)"]
    assert waves["time"][3] == pytest.approx(3e-9)
    assert signal(waves, "V(if_p)")[4] == pytest.approx(0.4)
    with pytest.raises(KeyError):
        signal(waves, "v(if_n)")


def replace_line(number, text):
    def garble(lines):
        lines[number] = text
        return lines
    return garble


@pytest.mark.parametrize("garble", [
    lambda lines: [],
    lambda lines: lines[1:],
    lambda lines: [lines[0].replace("time", "frequency")] + lines[1:],
    replace_line(4, " 3.0e-09 0.3"),
    replace_line(4, " 3.0e-09 0.3 -1 7"),
    replace_line(4, " 3.0e-09 0.3x -1"),
    replace_line(4, " 3.0e-09 nan -1"),
    replace_line(4, " 3.0e-09 0.3 inf"),
    replace_line(4, " 2.0e-09 0.3 -1"),
    lambda lines: lines[:6],
    lambda lines: [lines[0].replace("i(vcc)", "V(if_p)")] + lines[1:],
], ids=["empty", "no header", "not time first", "short row", "long row", "not a number", "nan",
        "inf", "time repeats", "few points", "repeated name"])
def test_read_waves_garbled(tmp_path, garble):
    path = tmp_path / "bad.dat"
    path.write_text("\n".join(garble(GOOD.splitlines())))
    with pytest.raises(MeasurementError):
        read_waves(path)


def test_read_waves_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_waves(tmp_path / "absent.dat")


def test_ngspice_wrdata(tmp_path):
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "tone.sp").write_text(
        "* known tone through wrdata\n"
        "va a 0 sin(0.5 0.3 30e6 0 0 30)\n"
        "ra a b 1k\n"
        "rb b 0 1k\n"
        ".tran 0.1n 100n\n"
        ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata tone.dat v(a) v(b)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "tone.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    waves = read_waves(tmp_path / "tone.dat")

    # SIN phase 30 degrees is cos phase -60 degrees
    expected = 0.3 * cmath.exp(-1j * math.radians(60))
    assert abs(tone(waves["time"], signal(waves, "v(a)"), IF, 0, 3) - expected) < 3e-4
    assert abs(tone(waves["time"], signal(waves, "v(b)"), IF, 0, 3) - expected / 2) < 3e-4


# TONES

def test_tone_known_phasor():
    time = uneven_time(400e-9)
    value = 0.1 + 0.7 * np.cos(OMEGA * time + math.radians(40)) + 0.2 * np.cos(2 * OMEGA * time - 1)
    phasor = tone(time, value, IF, 100e-9, 5)
    assert abs(phasor) == pytest.approx(0.7, rel=1e-3)
    assert math.degrees(cmath.phase(phasor)) == pytest.approx(40, abs=0.05)
    assert abs(tone(time, value, 2 * IF, 100e-9, 10)) == pytest.approx(0.2, rel=1e-3)


def test_tone_piecewise_linear_exact():
    time = np.array([0, 1, 2.5, 3, 7, 8, 9.5, 10, 12, 20]) * 5e-9
    value = np.array([0, 1, -1, 2, 0.5, 0.3, -2, 1, 0, 0.4])
    frequency = 1 / time[-1]
    dense = np.linspace(0, time[-1], 400001)
    samples = np.interp(dense, time, value) * np.exp(-2j * math.pi * frequency * dense)
    reference = 2 / time[-1] * np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(dense))
    assert abs(tone(time, value, frequency, 0, 1) - reference) < 1e-9


@pytest.mark.parametrize("start, cycles", [(-1e-9, 1), (370e-9, 1), (0, 0), (0, 1.5)])
def test_tone_bad_window(start, cycles):
    time = uneven_time(400e-9)
    with pytest.raises(MeasurementError):
        tone(time, np.cos(OMEGA * time), IF, start, cycles)


def test_settled_tone():
    time = uneven_time(400e-9, points=8000)
    value = 0.5 * np.cos(OMEGA * time) + 0.2 * np.exp(-time / 40e-9) * np.cos(OMEGA * time + 1)
    with pytest.raises(NotSettled):
        settled_tone(time, value, IF, 120e-9, 1, 1e-3)
    assert settled_tone(time, value, IF, 400e-9, 1, 1e-3) == pytest.approx(0.5, abs=1e-3)


# FIGURES

def test_gain_db():
    assert gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert gain_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    assert gain_db(0.3j, 0.1) == pytest.approx(9.5424, abs=1e-4)
    for bad in (0, -0.1, None, math.nan):
        with pytest.raises(MeasurementError):
            gain_db(1.0, bad)


def test_irr_db():
    assert irr_db(100, 1) == pytest.approx(40)
    assert irr_db(1, 100) == pytest.approx(-40)
    with pytest.raises(MeasurementError):
        irr_db(1, 0)


def test_irr_from_iq():
    i_phasor = 0.4 * cmath.exp(0.3j)
    ideal_q = -1j * i_phasor
    assert irr_from_iq(i_phasor, ideal_q) == math.inf
    assert irr_from_iq(ideal_q, i_phasor) == -math.inf

    q_phasor = 1.02 * ideal_q * cmath.exp(1j * math.radians(0.5))
    assert irr_from_iq(i_phasor, q_phasor) == pytest.approx(irr_formula(1.02, 0.5), abs=1e-9)
    assert irr_from_iq(i_phasor, q_phasor) == pytest.approx(39.32, abs=0.01)
    assert irr_from_iq(q_phasor, i_phasor) == pytest.approx(-39.32, abs=0.01)
    with pytest.raises(MeasurementError):
        irr_from_iq(i_phasor, 0)
    with pytest.raises(MeasurementError):
        irr_from_iq(None, i_phasor)


def test_irr_formula_half_steps():
    assert irr_formula(1 + 0.0167 / 2, 0.93 / 2) == pytest.approx(44.72, abs=0.01)
    assert irr_formula(1 + 0.0133 / 2, 0.75 / 2) == pytest.approx(46.64, abs=0.01)
    assert irr_formula(1.0, 0.0) == math.inf
    with pytest.raises(MeasurementError):
        irr_formula(0, 1)


def test_available_power_dbm():
    assert available_power_dbm(math.sqrt(0.8)) == pytest.approx(0, abs=1e-9)
    assert available_power_dbm(2 * math.sqrt(0.8)) == pytest.approx(6.0206, abs=1e-4)
    assert available_power_dbm(math.sqrt(0.4), source_ohms=50) == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasurementError):
        available_power_dbm(0)


def compressed(power, knee=-20.0, slope=0.5):
    loss = slope * np.maximum(power - knee, 0)
    return 10 ** ((power + 12 - loss) / 20)


def test_p1db_interpolated():
    power = -30 + 1.6 * np.arange(10)
    assert p1db_dbm(power, compressed(power)) == pytest.approx(-18.0, abs=1e-9)


def test_p1db_cubic():
    amplitude = 10 ** (np.arange(-60, -12, 0.25) / 20)
    output = 3 * amplitude - 0.75 * 30 * amplitude ** 3
    expected = 10 * math.log10((1 - 10 ** (-1 / 20)) / 0.75 * 3 / 30)
    assert p1db_dbm(20 * np.log10(amplitude), output) == pytest.approx(expected, abs=0.02)


def test_p1db_failures():
    power = -30 + 1.6 * np.arange(10)
    with pytest.raises(MeasurementError, match="no 1 dB"):
        p1db_dbm(power[:6], compressed(power[:6]))
    with pytest.raises(MeasurementError, match="increase"):
        p1db_dbm(power[::-1], compressed(power)[::-1])
    with pytest.raises(MeasurementError, match="linear"):
        p1db_dbm(power[4:], compressed(power[4:], knee=-26))


def test_iip3_worst_case():
    expected = -30 + 10 * math.log10(0.5 / 0.02)
    assert iip3_dbm(-30, [1.0, 0.5], [0.01, 0.02]) == pytest.approx(expected)
    assert iip3_dbm(-30, [0.5, 1.0], [0.02, 0.01]) == pytest.approx(expected)
    assert iip3_dbm(-30, [1.0, 0.5], [0.02, 0.01]) == pytest.approx(expected)
    assert iip3_dbm(-30, [0.5, 1.0], [0.01, 0.02]) == pytest.approx(expected)
    with pytest.raises(MeasurementError):
        iip3_dbm(-30, [1.0], [0.01, 0.02])


# ENVELOPE AND TIMING

def test_envelope_step():
    time = uneven_time(400e-9, points=8000)
    amplitude = np.where(time < 100e-9, 0.2, 0.8)
    times, amplitudes = envelope(time, amplitude * np.cos(OMEGA * time), IF, 1e-9)
    assert times[0] == pytest.approx(1 / IF)
    assert np.allclose(amplitudes[times < 99e-9], 0.2, rtol=2e-3)
    assert np.allclose(amplitudes[times > 100e-9 + 1 / IF], 0.8, rtol=2e-3)


def test_wake_time_rising():
    times = np.arange(0, 400e-9, 1e-9)
    release, tau = 50e-9, 20e-9
    amplitudes = 0.3 * (1 - np.exp(-np.maximum(times - release, 0) / tau))
    entry = release + tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    expected = math.ceil(entry / 1e-9) * 1e-9 - release
    assert wake_time(times, amplitudes, 0.3, release) == pytest.approx(expected, abs=1e-12)


def test_wake_time_overshoot():
    times = np.arange(0, 400e-9, 1e-9)
    amplitudes = np.full(times.size, 0.3)
    amplitudes[times < 60e-9] = 0.01
    amplitudes[(times >= 60e-9) & (times < 140e-9)] = 0.4
    assert wake_time(times, amplitudes, 0.3, 50e-9) == pytest.approx(90e-9)


def test_wake_time_failures():
    times = np.arange(0, 400e-9, 1e-9)
    amplitudes = 0.3 * (1 - np.exp(-times / 200e-9))
    with pytest.raises(NotSettled):
        wake_time(times, amplitudes, 0.3, 0)
    for final in (None, 0, -0.3):
        with pytest.raises(MeasurementError):
            wake_time(times, amplitudes, final, 0)


@pytest.mark.parametrize("final", [1.5, -1.5])
def test_settle_time(final):
    time = uneven_time(300e-9, points=6000)
    value = final * (1 - np.exp(-np.maximum(time - 20e-9, 0) / 10e-9))
    assert settle_time(time, value, final, 20e-9) == pytest.approx(10e-9 * math.log(20), rel=1e-3)
    with pytest.raises(NotSettled):
        settle_time(time, value, 2 * final, 20e-9)


def test_worst_both_orders():
    assert worst({"xq1": 1.2, "xq2": 1.4}) == ("xq2", 1.4)
    assert worst({"xq2": 1.4, "xq1": 1.2}) == ("xq2", 1.4)
    assert worst([("xq1", 0.6), ("xq2", 0.4)], mode="min") == ("xq2", 0.4)
    assert worst([("xq2", 0.4), ("xq1", 0.6)], mode="min") == ("xq2", 0.4)
    with pytest.raises(MeasurementError):
        worst({})
    with pytest.raises(MeasurementError):
        worst({"xq1": math.nan})


def test_average_supply_current():
    time = np.linspace(0, 100e-9, 2001)
    current = 11e-3 + 2e-3 * np.sin(2 * np.pi * 30e6 * time)
    assert average(time, current, 0, 3 / 30e6) == pytest.approx(11e-3, rel=1e-4)
    ramp = time * 1e5
    assert average(time, ramp, 20e-9, 60e-9) == pytest.approx(4e-3, rel=1e-9)


def test_average_bad_window():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        average(time, time, 0.5e-9, 2e-9)
    with pytest.raises(MeasurementError):
        average(time, time, 0.6e-9, 0.4e-9)


def test_lowest_both_orders():
    time = np.linspace(0, 1e-9, 101)
    falling = 2e-3 - time * 1e6
    assert lowest(time, falling, 0, 0.5e-9) == pytest.approx(1.5e-3)
    assert lowest(time, falling[::-1], 0.5e-9, 1e-9) == pytest.approx(1.5e-3)
    with pytest.raises(MeasurementError):
        lowest(time, falling, 0.2e-9, 0.21e-9)


# LOW-PASS AND EXTRAPOLATED READINGS

from quadmix.measure import agreed, if_readings, lo_lowpass, lowpass_response  # noqa: E402

LO = 5.17e9
TRUE_IMAGE = 0.0178 * cmath.exp(0.7j)  # 35 dB under a wanted output of 1


END = 4 / IF + 1e-9  # the low-pass output starts one LO period in


def image_record(residues=True, decay=True, stop=140e-9, points=120000):
    # Image tone, the filter's slow real mode (20% of the wanted output, 45 ns), and the
    # LO and sum-product residues at -25 and -30 dBc of the wanted output.
    time = uneven_time(stop, points, seed=3)
    value = np.real(TRUE_IMAGE * np.exp(1j * OMEGA * time))
    if decay:
        value = value + 0.2 * np.exp(-time / 45e-9)
    if residues:
        value = value + 0.056 * np.cos(2 * math.pi * LO * time + 0.3)
        value = value + 0.032 * np.cos(2 * math.pi * 10.31e9 * time + 1.1)
    return time, value


def test_lowpass_nulls_the_lo_and_keeps_the_if():
    time = np.linspace(0, 100e-9, 50001)
    value = np.cos(OMEGA * time) + np.cos(2 * math.pi * LO * time) + 0.5 * np.cos(4 * math.pi * LO * time)
    smooth_time, smooth = lo_lowpass(time, value, LO)
    start = 1 / IF
    reading = tone(smooth_time, smooth, IF, start, 2) / lowpass_response(IF, LO)
    assert reading == pytest.approx(1, abs=2e-4)


def test_lowpass_response_divides_out_the_delay():
    # Half an LO period of delay at 30 MHz is about 1 degree, which the response carries
    response = lowpass_response(IF, LO)
    assert abs(response) == pytest.approx(1, abs=1e-4)
    assert math.degrees(cmath.phase(response)) == pytest.approx(-180 * IF / LO, rel=1e-3)


def test_extrapolation_removes_decay_and_residues():
    time, value = image_record()
    first, second = if_readings(time, value, IF, END, LO, floor=1e-4)
    for reading in first, second:
        assert abs(reading - TRUE_IMAGE) < 0.01 * abs(TRUE_IMAGE)


def test_plain_reading_would_miss_the_decay():
    # Guards the test above: the decay alone moves one period's reading by far more than 1%
    time, value = image_record(residues=False)
    plain = tone(time, value, IF, END - 1 / IF, 1)
    assert abs(plain - TRUE_IMAGE) > 0.1 * abs(TRUE_IMAGE)


def test_settled_record_takes_the_plain_reading():
    time, value = image_record(decay=False)
    readings = if_readings(time, value, IF, END, LO, floor=1e-4)
    for reading in readings:
        assert abs(reading - TRUE_IMAGE) < 0.01 * abs(TRUE_IMAGE)


def test_swapped_sign_is_seen():
    time, value = image_record()
    reading = if_readings(time, -value, IF, END, LO, floor=1e-4)[-1]
    assert abs(reading + TRUE_IMAGE) < 0.01 * abs(TRUE_IMAGE)


def test_readings_need_a_long_enough_record():
    time, value = image_record()
    with pytest.raises(MeasurementError):
        if_readings(time, value, IF, END + 10e-9, LO, floor=1e-4)
    with pytest.raises(MeasurementError):
        if_readings(time, value, IF, END - 10e-9, LO, floor=1e-4)


def test_agreed_both_orders():
    assert agreed([40.0, 40.3], 0.5, "irr") == 40.3
    assert agreed([40.3, 40.0], 0.5, "irr") == 40.0
    with pytest.raises(NotSettled):
        agreed([40.0, 40.6], 0.5, "irr")
    with pytest.raises(NotSettled):
        agreed([40.6, 40.0], 0.5, "irr")


def test_agreed_garbled():
    with pytest.raises(MeasurementError):
        agreed([40.0], 0.5, "irr")
    with pytest.raises(MeasurementError):
        agreed([40.0, float("nan")], 0.5, "irr")


# TWO-TONE RECORD

from quadmix.measure import iip3_windows  # noqa: E402


def two_tone(decay=0.0):
    time = uneven_time(800e-9, points=40000, seed=5)
    value = (0.1 * np.cos(2 * math.pi * 30e6 * time) + 0.1 * np.cos(2 * math.pi * 35e6 * time + 0.4)
             + 1e-3 * np.cos(2 * math.pi * 25e6 * time + 1.0) + 2e-3 * np.cos(2 * math.pi * 40e6 * time - 0.5)
             + decay * np.exp(-time / 60e-9))
    return time, value


def test_iip3_windows_known_products():
    time, value = two_tone()
    readings = iip3_windows(time, value, -25, (30e6, 35e6), (400e-9, 600e-9, 800e-9))
    expected = -25 + 10 * math.log10(0.1 / 2e-3)
    assert readings == pytest.approx([expected, expected], abs=0.01)


def test_iip3_windows_with_a_decaying_term():
    # A start-up tail that is gone by 400 ns leaves the late windows alone
    time, value = two_tone(decay=0.3)
    readings = iip3_windows(time, value, -25, (30e6, 35e6), (400e-9, 600e-9, 800e-9))
    assert readings == pytest.approx([-25 + 10 * math.log10(50)] * 2, abs=0.05)


def test_iip3_windows_garbled():
    time, value = two_tone()
    with pytest.raises(MeasurementError):
        iip3_windows(time, value, -25, (35e6, 30e6), (400e-9, 600e-9))
    with pytest.raises(MeasurementError):
        iip3_windows(time, value, -25, (30e6, 35e6), (400e-9, 550e-9))
    with pytest.raises(MeasurementError):
        iip3_windows(time, value, -25, (30e6, 35e6), (400e-9,))


# IMAGE REJECTION AGREEMENT

from quadmix.measure import IRR_LIMIT_DB, UNTRIMMED_IRR_LIMIT_DB, irr_agreed  # noqa: E402


def images(*rejections_db, wanted=0.02):
    return [wanted] * len(rejections_db), [wanted * 10 ** (-value / 20) for value in rejections_db]


def test_irr_agreed_creeping_towards_the_limit():
    # A true 34 dB image read as 36.0 and then 35.6 dB reaches 34.5 dB three periods on
    with pytest.raises(NotSettled):
        irr_agreed(*images(36.0, 35.6), IRR_LIMIT_DB)
    for pair in (36.7, 36.0), (36.4, 36.0), (41.0, 36.0):
        with pytest.raises(NotSettled):
            irr_agreed(*images(*pair), IRR_LIMIT_DB)


def test_irr_agreed_reports_the_worse_reading():
    # A true 45 dB image read as 46 and then 44 dB reaches 39.8 dB three periods on
    assert irr_agreed(*images(46.0, 44.0), IRR_LIMIT_DB) == pytest.approx(44.0)
    assert irr_agreed(*images(44.0, 46.0), IRR_LIMIT_DB) == pytest.approx(44.0)
    assert irr_agreed(*images(36.0, 36.4), IRR_LIMIT_DB) == pytest.approx(36.0)


def test_irr_agreed_far_above_the_limit():
    # 5 dB of scatter at 50 to 55 dB moves the share by 0.0014 of the wanted output
    assert irr_agreed(*images(55.0, 50.0), IRR_LIMIT_DB) == pytest.approx(50.0)
    assert irr_agreed(*images(50.0, 55.0), IRR_LIMIT_DB) == pytest.approx(50.0)


def test_irr_agreed_shrinking_image_through_zero():
    # 0.0158 falling to 0.0089 of the wanted output is carried to -0.0119, an image of 38.5 dB
    assert irr_agreed(*images(36.0, 41.0), IRR_LIMIT_DB) == pytest.approx(36.0)
    assert irr_agreed(*images(36.0, 41.0), 39) == pytest.approx(36.0)


def test_irr_agreed_below_the_limit():
    assert irr_agreed(*images(33.2, 33.0), IRR_LIMIT_DB) == pytest.approx(33.0)
    assert irr_agreed(*images(33.0, 33.2), IRR_LIMIT_DB) == pytest.approx(33.0)
    for pair in (34.0, 34.8), (33.5, 34.0):
        with pytest.raises(NotSettled):
            irr_agreed(*images(*pair), IRR_LIMIT_DB)


def test_irr_agreed_negative():
    assert irr_agreed(*images(-3.0, -3.2), IRR_LIMIT_DB) == pytest.approx(-3.2)
    assert irr_agreed(*images(-3.2, -3.0), IRR_LIMIT_DB) == pytest.approx(-3.2)
    assert irr_agreed(*images(-3.0, -3.2), -10) == pytest.approx(-3.2)


def test_irr_agreed_holds_every_limit():
    # A true 24 dB image read as 26.0 and then 25.6 dB reaches 24.5 dB three periods on
    assert irr_agreed(*images(26.0, 25.6), IRR_LIMIT_DB) == pytest.approx(25.6)
    for limits in (IRR_LIMIT_DB, UNTRIMMED_IRR_LIMIT_DB), (UNTRIMMED_IRR_LIMIT_DB, IRR_LIMIT_DB):
        with pytest.raises(NotSettled):
            irr_agreed(*images(26.0, 25.6), *limits)
    assert irr_agreed(*images(46.0, 44.0), IRR_LIMIT_DB, UNTRIMMED_IRR_LIMIT_DB) == pytest.approx(44.0)
    assert irr_agreed(*images(30.0, 30.4), IRR_LIMIT_DB, UNTRIMMED_IRR_LIMIT_DB) == pytest.approx(30.0)


def test_irr_agreed_reads_the_last_pair_and_takes_phasors():
    wanted = [0.02, 0.02 * cmath.exp(0.3j), 0.021 * cmath.exp(0.3j)]
    image = [0.02 * 10 ** (-1.5), 0.02 * 10 ** (-2), 0.021 * 10 ** (-2.01) * cmath.exp(-1j)]
    assert irr_agreed(wanted, image, IRR_LIMIT_DB) == pytest.approx(40.0)


def test_irr_agreed_garbled():
    with pytest.raises(MeasurementError):
        irr_agreed([0.02], [0.0002], IRR_LIMIT_DB)
    with pytest.raises(MeasurementError):
        irr_agreed([0.02, 0.02], [0.0002], IRR_LIMIT_DB)
    with pytest.raises(MeasurementError):
        irr_agreed([0.02, None], [0.0002, 0.0002], IRR_LIMIT_DB)
    with pytest.raises(MeasurementError):
        irr_agreed([0.02, 0.02], [0.0002, float("nan")], IRR_LIMIT_DB)
    with pytest.raises(MeasurementError):
        irr_agreed([None, 0.02, 0.02], [0.0002, 0.0002, 0.0002], IRR_LIMIT_DB)
    with pytest.raises(MeasurementError):
        irr_agreed([0.02, 0.02], [0.0002, 0.0], IRR_LIMIT_DB)
    with pytest.raises(MeasurementError):
        irr_agreed([0.02, 0.02], [0.0002, 0.0002], None)
    with pytest.raises(MeasurementError):
        irr_agreed([0.02, 0.02], [0.0002, 0.0002])

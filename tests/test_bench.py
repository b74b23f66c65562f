import cmath
import math
import re

import numpy as np
import pytest

from quadmix.bench import (FOLLOWERS, IF_FREQUENCY, LO_FREQUENCY, QUAD_NODES, quad_errors_agreed, quad_phasors,
                           report_followers)
from quadmix.measure import NotSettled, irr_formula

OMEGA = 2 * math.pi * IF_FREQUENCY
END = 4 / IF_FREQUENCY + 1e-9  # the low-pass output starts one LO period in
I_PHASOR = 0.3 * cmath.exp(0.4j)
Q_PHASOR = 1.02 * I_PHASOR * cmath.exp(-1j * math.radians(90 - 0.5))  # g = 1.02, phi = +0.5 degrees


def quad_record(i_phasor=I_PHASOR, q_phasor=Q_PHASOR, stop=140e-9, points=120000):
    # Each side with a decaying offset, an LO residue and its own common mode
    time = np.concatenate(([0.0], np.cumsum(np.random.default_rng(7).uniform(0.2, 1.8, points - 1))))
    time *= stop / time[-1]
    record = {"time": time}
    for (positive, negative), phasor, skew in zip((QUAD_NODES[:2], QUAD_NODES[2:]), (i_phasor, q_phasor), (0.3, 1.1)):
        side = (np.real(phasor * np.exp(1j * OMEGA * time)) + 0.05 * np.exp(-time / 30e-9)
                + 0.02 * np.cos(2 * math.pi * LO_FREQUENCY * time + skew))
        record[positive] = 1.6 + side / 2
        record[negative] = 1.6 - side / 2
    return record


# QUAD OUTPUTS

def test_quad_phasors_keep_i_before_q():
    readings = quad_phasors(quad_record(), END)
    assert len(readings) == 2
    for i_reading, q_reading in readings:
        assert abs(i_reading - I_PHASOR) < 1e-3 * abs(I_PHASOR)
        assert abs(q_reading - Q_PHASOR) < 1e-3 * abs(Q_PHASOR)

    g, phi = quad_errors_agreed(readings)
    assert g == pytest.approx(1.02, rel=1e-4)
    assert phi == pytest.approx(0.5, abs=0.01)


def test_quad_phasors_see_exchanged_outputs():
    g, phi = quad_errors_agreed(quad_phasors(quad_record(Q_PHASOR, I_PHASOR), END))
    assert g == pytest.approx(1 / 1.02, rel=1e-4)
    assert phi == pytest.approx(179.5, abs=0.01)
    assert irr_formula(g, phi) == pytest.approx(-irr_formula(1.02, 0.5), abs=0.05)


def test_quad_errors_agreed_both_orders():
    moved = Q_PHASOR * cmath.exp(1j * math.radians(0.1))
    for readings in ([(I_PHASOR, Q_PHASOR), (I_PHASOR, moved)], [(I_PHASOR, moved), (I_PHASOR, Q_PHASOR)]):
        with pytest.raises(NotSettled):
            quad_errors_agreed(readings)
    nearly = Q_PHASOR * cmath.exp(1j * math.radians(0.02))
    assert quad_errors_agreed([(I_PHASOR, nearly), (I_PHASOR, Q_PHASOR)])[1] == pytest.approx(0.5)
    assert quad_errors_agreed([(I_PHASOR, Q_PHASOR), (I_PHASOR, nearly)])[1] == pytest.approx(0.52)


def test_quad_phasors_missing_node():
    record = quad_record()
    del record[QUAD_NODES[3]]
    with pytest.raises(KeyError):
        quad_phasors(record, END)


# LO FOLLOWERS

def follower_record(shares):
    # Each follower carries 1 mA with an LO swing that leaves its share at the trough
    time = np.linspace(0, 20e-9, 20001)
    record = {"time": time}
    for name, share in shares.items():
        record[f"lo_{name}"] = 1e-3 * (1 - (1 - share) * np.cos(2 * math.pi * LO_FREQUENCY * time))
    return record


def printed(capsys):
    return {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", capsys.readouterr().out, re.M)}


@pytest.mark.parametrize("order", [1, -1])
def test_report_followers_least_of_each_kind(capsys, order):
    shares = dict(zip(FOLLOWERS, [0.3, 0.1, 0.6, 0.5, 0.25, 0.4][::order]))
    report_followers(follower_record(shares), 5e-9, 20e-9)
    figures = printed(capsys)
    inputs = [shares[name] for name in FOLLOWERS if name.startswith("input")]
    outputs = [shares[name] for name in FOLLOWERS if name.startswith("output")]
    assert figures["lo_input_min_share"] == pytest.approx(min(inputs), abs=1e-3)
    assert figures["lo_output_min_share"] == pytest.approx(min(outputs), abs=1e-3)
    for name in FOLLOWERS:
        assert figures[f"lo_{name}_min_ma"] == pytest.approx(shares[name], abs=1e-3)


def test_report_followers_missing_current():
    shares = dict.fromkeys(FOLLOWERS, 0.5)
    del shares["output_qn"]
    with pytest.raises(KeyError):
        report_followers(follower_record(shares), 5e-9, 20e-9)

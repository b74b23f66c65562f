import math

import numpy as np
import pytest

from quadmix.measure import MeasurementError
from quadmix.taporder import (Switch, bit_set, gate_drive, listed_mos, mismatches, switch_state, switches,
                              tap_selected, value_at)

LISTING = """
  1271 : .model cmim_core c (tc1=3.6e-6 tc2=2e-9 tnom=27 cj=1.5e-15)
   977 : n.xdut.xanalog.xcore.xm7[3].nsg13_hv_pmos xdut.xanalog.xcore.qload_p[3] xdut.xanalog.gsel_b_3 xdut.xanalog.vcc_sw xdut.xanalog.vcc_sw xdut.xanalog.xcore.xm7[3]:sg13g2_hv_pmos_psp w=4e-05 l=4.5e-07
   317 : n.xdut.xanalog.xcore.xm12.nsg13_lv_nmos xdut.xanalog.xcore.bank_qp_0 xdut.pth[1] 0 0 xdut.xanalog.xcore.xm12:sg13g2_lv_nmos_psp w=7.5e-07 l=1.3e-07
   318 : n.xdut.xanalog.xcore.xm13.nsg13_lv_nmos 0 xdut.pth[0] xdut.xanalog.xcore.bank_qp_1 0 xdut.xanalog.xcore.xm13:sg13g2_lv_nmos_psp w=1.5e-06 l=1.3e-07
   402 : n.xdut.xanalog.xcore.xr8[0].rr1 xdut.xanalog.xcore.bleed[0] xdut.xanalog.xcore.emit_ip 0 xdut.xanalog.xcore.xr8[0]:rppd w=1e-06
"""


# LISTING

def test_switches_known_answer():
    found = switches(LISTING, ["xdut.xanalog.xcore.qload_p[3]", "xdut.xanalog.xcore.bank_qp_0"])
    assert found["xdut.xanalog.xcore.qload_p[3]"] == Switch(
        "n.xdut.xanalog.xcore.xm7[3].nsg13_hv_pmos", "xdut.xanalog.gsel_b_3", "xdut.xanalog.vcc_sw", "p")
    assert found["xdut.xanalog.xcore.bank_qp_0"] == Switch(
        "n.xdut.xanalog.xcore.xm12.nsg13_lv_nmos", "xdut.pth[1]", "0", "n")


def test_switch_found_on_its_source_side():
    found = switches(LISTING, ["xdut.xanalog.xcore.bank_qp_1"])
    assert found["xdut.xanalog.xcore.bank_qp_1"].gate == "xdut.pth[0]"
    assert found["xdut.xanalog.xcore.bank_qp_1"].source == "0"


def test_resistors_are_no_switches():
    assert len(listed_mos(LISTING)) == 3
    with pytest.raises(MeasurementError, match="0 MOS"):
        switches(LISTING, ["xdut.xanalog.xcore.bleed[0]"])


def test_missing_net_fails():
    with pytest.raises(MeasurementError, match="0 MOS"):
        switches(LISTING, ["xdut.xanalog.xcore.bank_qp_2"])


def test_shared_net_fails():
    with pytest.raises(MeasurementError, match="2 MOS"):
        switches(LISTING, ["0"])


@pytest.mark.parametrize("text", ["", "Error: incomplete or empty netlist\n", LISTING.replace(" : n.", " n.")])
def test_garbled_listing_fails(text):
    with pytest.raises(MeasurementError, match="no MOS"):
        switches(text, ["xdut.xanalog.xcore.bank_qp_0"])


# STATES

def test_gate_drive_sign():
    nmos = Switch("m1", "g", "0", "n")
    pmos = Switch("m2", "g", "vcc_sw", "p")
    assert gate_drive(nmos, 1.2, 0.0) == pytest.approx(1.2)
    assert gate_drive(pmos, 0.1, 2.1) == pytest.approx(2.0)
    assert gate_drive(pmos, 2.1, 2.1) == pytest.approx(0.0)


@pytest.mark.parametrize("drive, state", [(1.2, True), (1.0, True), (0.9, None), (0.3, None), (0.2, False),
                                          (0.0, False), (-1.2, False)])
def test_switch_state_bands(drive, state):
    assert switch_state(drive, 1.2) is state


def test_switch_state_catches_half_swing():
    # a closed gate that reached only half of its swing is no pass
    assert switch_state(0.6, 1.2) is None
    assert switch_state(1.2, 2.4) is None


@pytest.mark.parametrize("drive, swing", [(1.0, 0.0), (1.0, -1.2), (math.nan, 1.2), (1.0, math.inf)])
def test_switch_state_bad_input_fails(drive, swing):
    with pytest.raises(MeasurementError):
        switch_state(drive, swing)


# EXPECTED SELECTION

def test_tap_selected_one_hot():
    assert [tap for tap in range(16) if tap_selected(6, tap)] == [6]


def test_bit_set_known_answer():
    assert [bit_set(6, bit) for bit in range(4)] == [False, True, True, False]
    assert [bit_set(9, bit) for bit in range(4)] == [True, False, False, True]


# JUDGEMENT

def test_mismatches_none_when_read_as_expected():
    expected = {"unit_0": [True, False, True], "unit_1": [False, False, True]}
    assert mismatches(expected, {name: list(states) for name, states in expected.items()}) == []


@pytest.mark.parametrize("first, second", [("unit_0", "unit_1"), ("unit_1", "unit_0")])
def test_mismatches_swapped_lines_both_orders(first, second):
    expected = {"unit_0": [True, False, True, False], "unit_1": [True, True, False, False]}
    read = {first: expected[second], second: expected[first]}
    found = mismatches(expected, read)
    assert [(step, name) for step, name, _, _ in found] == [
        (1, "unit_0"), (2, "unit_0"), (1, "unit_1"), (2, "unit_1")]


def test_mismatches_count_undecided_reading():
    found = mismatches({"unit_0": [True, False]}, {"unit_0": [True, None]})
    assert found == [(1, "unit_0", False, None)]


def test_mismatches_missing_switch_fails():
    with pytest.raises(MeasurementError, match="switches differ"):
        mismatches({"unit_0": [True], "unit_1": [False]}, {"unit_0": [True]})


def test_mismatches_short_reading_fails():
    with pytest.raises(MeasurementError, match="1 readings for 2 steps"):
        mismatches({"unit_0": [True, False]}, {"unit_0": [True]})


# READINGS

def test_value_at_interpolates():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 1.2, 0.6])
    assert value_at(time, value, 0.5e-9) == pytest.approx(0.6)
    assert value_at(time, value, 1.5e-9) == pytest.approx(0.9)


def test_value_at_outside_record_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasurementError, match="outside the record"):
        value_at(time, np.zeros(3), 2.5e-9)

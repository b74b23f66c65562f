import importlib.util
from pathlib import Path

import numpy as np
import pytest

from quadmix.measure import MeasurementError

SPEC = importlib.util.spec_from_file_location("ramp", Path(__file__).resolve().parents[1] / "benches" / "ramp.py")
ramp = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ramp)

TIME = np.linspace(0, 1e-6, 1001)
SUPPLY = 2.5 * TIME / 1e-6


def follows_supply(peak_time, peak):
    """VCE that rises with vcc to a peak and falls back once the bias starts."""
    return np.where(TIME < peak_time, SUPPLY, peak - 4e6 * (TIME - peak_time))


# KNOWN ANSWERS

def test_peak_device_time_and_supply():
    vce = {"xq1": follows_supply(0.64e-6, 1.6), "xq2": 0.18 + 0 * TIME}
    device, value, moment, supply = ramp.largest_vce(TIME, SUPPLY, vce)
    assert device == "xq1"
    assert value == pytest.approx(1.6, abs=1e-3)
    assert moment == pytest.approx(0.64e-6, abs=2e-9)
    assert supply == pytest.approx(1.6, abs=5e-3)


@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_larger_of_two_wins_in_either_order(order):
    waves = {"early": follows_supply(0.3e-6, 0.75), "late": follows_supply(0.7e-6, 1.75)}
    device, value, moment, supply = ramp.largest_vce(TIME, SUPPLY, {name: waves[name] for name in order})
    assert device == "late"
    assert value == pytest.approx(1.75, abs=1e-3)
    assert supply == pytest.approx(1.75, abs=5e-3)


def test_negative_vce_is_not_taken_by_magnitude():
    vce = {"reversed": -2.0 + 0 * TIME, "forward": 0.9 + 0 * TIME}
    assert ramp.largest_vce(TIME, SUPPLY, vce)[:2] == ("forward", pytest.approx(0.9))


# BAD INPUT

def test_no_devices_fails():
    with pytest.raises(MeasurementError):
        ramp.largest_vce(TIME, SUPPLY, {})


def test_short_device_record_fails():
    with pytest.raises(MeasurementError):
        ramp.largest_vce(TIME, SUPPLY, {"xq1": SUPPLY[:-1]})


def test_nan_fails():
    broken = SUPPLY.copy()
    broken[500] = np.nan
    with pytest.raises(MeasurementError):
        ramp.largest_vce(TIME, SUPPLY, {"xq1": broken})
    with pytest.raises(MeasurementError):
        ramp.largest_vce(TIME, broken, {"xq1": SUPPLY})


def test_harness_without_supply_line_fails(monkeypatch, tmp_path):
    import quadmix.spicerun as spicerun

    harness = tmp_path / "harness.inc"
    harness.write_text("vcc vcc 0 2.5\n")
    monkeypatch.setattr(spicerun, "HARNESS", harness)
    with pytest.raises(MeasurementError):
        ramp.ramp_deck("", 1e-6, "pd_low", "")

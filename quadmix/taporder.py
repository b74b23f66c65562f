import re
from typing import NamedTuple

import numpy as np

from quadmix.measure import MeasurementError

ON_SHARE = 0.8  # least gate drive of a closed switch, share of its swing
OFF_SHARE = 0.2  # most gate drive of an open switch
GROUND = ("0", "gnd")

# One MOS of ngspice's expanded listing: number, instance, drain, gate, source, bulk, model
_MOS = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S*[np]mos\S*)(?:\s|$)", re.I)


class Switch(NamedTuple):
    device: str
    gate: str
    source: str
    polarity: str  # "n" or "p"


def listed_mos(listing):
    """Every MOS in the text of ngspice's `listing e`, as (instance, drain, gate, source, polarity)."""
    devices = []
    for line in listing.splitlines():
        match = _MOS.match(line)
        if match:
            instance, drain, gate, source, _, model = match.groups()
            polarity = "p" if "pmos" in model.lower() else "n"
            devices.append((instance.lower(), drain.lower(), gate.lower(), source.lower(), polarity))
    if not devices:
        raise MeasurementError("no MOS in the expanded listing")
    return devices


def switches(listing, drains):
    """The one MOS on each of the named nets, with the net on its other side as its source."""
    devices = listed_mos(listing)
    found = {}
    for net in drains:
        net = net.lower()
        matches = [device for device in devices if net in (device[1], device[3])]
        if len(matches) != 1:
            names = ", ".join(match[0] for match in matches) or "none"
            raise MeasurementError(f"{net}: {len(matches)} MOS on the net ({names}), exactly one expected")
        instance, drain, gate, source, polarity = matches[0]
        found[net] = Switch(instance, gate, source if drain == net else drain, polarity)
    return found


def gate_drive(switch, gate, source):
    """Gate-source voltage in the sense that turns the switch on."""
    return gate - source if switch.polarity == "n" else source - gate


def switch_state(drive, swing):
    """True for a closed switch, False for an open one, None for a gate between the two bands."""
    if not (np.isfinite(drive) and np.isfinite(swing)) or swing <= 0:
        raise MeasurementError(f"gate drive {drive} against a swing of {swing}")
    if drive >= ON_SHARE * swing:
        return True
    if drive <= OFF_SHARE * swing:
        return False
    return None


def tap_selected(code, tap):
    """Gain code selects exactly one tap of the Q load."""
    return code == tap


def bit_set(code, bit):
    return bool((code >> bit) & 1)


def mismatches(expected, read):
    """(step, switch, expected, read) wherever a switch's reading differs from what its code selects.

    Both arguments map a switch name to one state a step; a reading of None is always a mismatch.
    """
    if set(expected) != set(read):
        raise MeasurementError(f"switches differ: expected {sorted(expected)}, read {sorted(read)}")
    found = []
    for name in expected:
        if len(expected[name]) != len(read[name]):
            raise MeasurementError(f"{name}: {len(read[name])} readings for {len(expected[name])} steps")
        for step, (wanted, state) in enumerate(zip(expected[name], read[name])):
            if state is not wanted:
                found.append((step, name, wanted, state))
    return found


def value_at(time, value, moment):
    """A waveform's value at one moment inside the record."""
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"{moment:.4g} s lies outside the record, {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(moment, time, value))

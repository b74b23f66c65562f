"""Largest HBT collector-emitter voltage while vcc ramps up from zero, with pd low and with pd held high."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.measure import MeasurementError, read_waves, signal

SIGNALS = "\n".join([
    ".param frf=5.2e9 rfamp=0.1591 loamp=0.8944 gcode=8 pcode=8",  # -15 dBm RF and 0 dBm LO
    "vrfp rf_source_p 0 sin(0 {rfamp/2} {frf})",
    "vrfn rf_source_n 0 sin(0 {-rfamp/2} {frf})",
    "rrfp rf_source_p rf_p 50",
    "rrfn rf_source_n rf_n 50",
])
SUPPLY = "vcc vcc 0 {vdd}"

# Each record runs on past the ramp long enough for the bias lines and vrf to settle at full supply
RAMPS = {"10ns": (10e-9, 110e-9), "1us": (1e-6, 1.1e-6)}
PD = {"pd_low": ".param pdhigh=0 assert=0.5 release=1 reassert=2",
      "pd_high": ".param pdhigh=1 assert=0.5 release=1 reassert=2"}
WORKERS = 2


def largest_vce(time, supply, vce):
    """(device, volts, seconds, vcc) of the largest VCE of any device in the record."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if not vce:
        raise MeasurementError("no HBT in the record")
    if time.ndim != 1 or time.size < 2 or supply.shape != time.shape:
        raise MeasurementError(f"time and vcc must be 1-D and alike, got {time.shape} and {supply.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(supply))):
        raise MeasurementError("NaN or infinity in time or vcc")

    best = None
    for device, value in vce.items():
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise MeasurementError(f"{device}: {value.shape} points against {time.shape} of time")
        if not np.all(np.isfinite(value)):
            raise MeasurementError(f"{device}: NaN or infinity in its VCE")
        index = int(np.argmax(value))
        if best is None or value[index] > best[1]:
            best = (device, float(value[index]), float(time[index]), float(supply[index]))
    return best


def ramp_deck(header, ramp, pd, control):
    """The whole-circuit deck of the other benches with vcc rising linearly from zero over ramp seconds."""
    from quadmix.spicerun import HARNESS, deck

    harness = HARNESS.read_text()
    if SUPPLY not in harness:
        raise MeasurementError(f"the harness has no line '{SUPPLY}' to turn into a ramp")
    harness = harness.replace(SUPPLY, f"vcc vcc 0 pwl(0 0 {ramp:g} {{vdd}})")
    text = deck("VCE of every HBT through a supply ramp", header, f"{SIGNALS}\n{PD[pd]}", control)
    if f".include {HARNESS}" not in text:
        raise MeasurementError("the deck does not include the harness")
    return text.replace(f".include {HARNESS}", harness)


def main():
    from quadmix.bench import report
    from quadmix.spicerun import SimulationFailed, circuit_hbts, given, run

    folder = Path(given("DIR"))
    header = Path(given("HEADER")).read_text()
    probes = circuit_hbts()
    devices = sorted(probes)

    # VCE FOR EACH DEVICE
    # ngspice forms each difference, so the record holds one column a device, not two nodes.
    lets = []
    for number, device in enumerate(devices):
        collector, emitter = (f"v({node})" if node != "0" else "0" for node in probes[device])
        lets.append(f"let vce_{number} = {collector} - {emitter}")
    nodes = sorted({f"v({node})" for pair in probes.values() for node in pair if node != "0"})
    columns = " ".join(f"vce_{number}" for number in range(len(devices)))

    def simulate(case):
        ramp_name, pd = case
        ramp, end = RAMPS[ramp_name]
        name = f"ramp_{ramp_name}_{pd}"
        control = "\n".join([f"save v(vcc) {' '.join(nodes)}", f"tran 5p {end:g} 0 5p", *lets,
                             f"wrdata {name}.txt v(vcc) {columns}"])
        run(ramp_deck(header, ramp, pd, control), name, folder)
        record = read_waves(folder / f"{name}.txt")
        vce = {device: signal(record, f"vce_{number}") for number, device in enumerate(devices)}
        return name, largest_vce(record["time"], signal(record, "v(vcc)"), vce)

    cases = [(ramp, pd) for ramp in ("1us", "10ns") for pd in PD]
    failed = []
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case: pool.submit(simulate, case) for case in cases}
        for case, future in futures.items():
            try:
                name, found = future.result()
                results[name] = found
            except (SimulationFailed, MeasurementError) as problem:
                failed.append(f"{case[0]} ramp, {case[1]}: {problem}")

    print(f"{len(probes)} HBTs probed")
    for name, (device, value, moment, supply) in results.items():
        print(f"{name}: largest VCE {value:.3f} V at {device}, {1e9 * moment:.1f} ns, vcc {supply:.3f} V")
        report(f"{name}_vce_max_v", value)
        report(f"{name}_at_ns", 1e9 * moment)
        report(f"{name}_vcc_v", supply)
    for problem in failed:
        print(f"failed: {problem}")
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    main()

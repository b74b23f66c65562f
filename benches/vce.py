"""Largest HBT collector-emitter voltage of every leaf cell through a wake, full signals and a power-down."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from quadmix.bench import report
from quadmix.measure import lowest, read_waves, worst
from quadmix.spicerun import circuit_hbts, deck, given, run

ASSERT = 1e-9  # the operating point is found powered up, see benches/wake.py
RELEASE = 60e-9
REASSERT = 140e-9  # 80 ns on; the block bench settles its lines in 70 ns, the RF load on vrf takes longer
END = 180e-9
QUADS = [f"xdut.xanalog.xcore.xq{number}" for number in range(5, 13)]
SIGNALS = "\n".join([
    ".param frf=5.2e9 rfamp=0.1591 loamp=0.8944 pcode=8 pdhigh=0",  # -15 dBm RF and 0 dBm LO
    f".param assert={ASSERT} release={RELEASE} reassert={REASSERT}",
    "vrfp rf_source_p 0 sin(0 {rfamp/2} {frf})",
    "vrfn rf_source_n 0 sin(0 {-rfamp/2} {frf})",
    "rrfp rf_source_p rf_p 50",
    "rrfn rf_source_n rf_n 50",
])

# Gain code 15 puts the most Q load in circuit, so its quads sit lowest; that run ends at the
# power-down that follows the reading.
RUNS = {8: END, 15: REASSERT}


folder = Path(given("DIR"))
header = Path(given("HEADER")).read_text()
probes = circuit_hbts()
vectors = sorted({f"v({node})" for pair in probes.values() for node in pair if node != "0"})


def simulate(gain_code):
    end = RUNS[gain_code]
    name = f"vce_g{gain_code}"
    control = "\n".join([f"save {' '.join(vectors)}", f"tran 5p {end} 0 5p", f"wrdata {name}.txt {' '.join(vectors)}"])
    run(deck(f"VCE of every HBT, gain code {gain_code}", header, f"{SIGNALS}\n.param gcode={gain_code}", control), name, folder)
    record = read_waves(folder / f"{name}.txt")
    time = record["time"]
    lowered = {key.lower(): value for key, value in record.items()}

    def voltage(node):
        return 0 * time if node == "0" else lowered[f"v({node})"]

    vce = {device: voltage(collector) - voltage(emitter) for device, (collector, emitter) in probes.items()}
    largest = {f"{device}, gain code {gain_code}": float(value.max()) for device, value in vce.items()}
    quad = {f"{device}, gain code {gain_code}": lowest(time, vce[device], REASSERT - 10e-9, REASSERT) for device in QUADS}
    return largest, quad


with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
    results = list(pool.map(simulate, RUNS))

largest = {key: value for result, _ in results for key, value in result.items()}
quad = {key: value for _, result in results for key, value in result.items()}
name, value = worst(largest, "max")
print(f"{len(probes)} HBTs probed in {len(RUNS)} runs; largest VCE at {name}")
report("vce_max_v", value)
quad_name, smallest = worst(quad, "min")
print(f"smallest quad VCE at {quad_name}")
report("quad_vce_min_v", smallest)

import sys, math
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np
from quadmix.bench import waves, report, differential, FOLLOWERS
from quadmix.measure import signal
r = waves("lodev.txt")
t = r["time"]
m = (t >= 40e-9) & (t <= 60e-9)
def ph(x):
    tt = t[m]; xx = x[m]
    w = 2*math.pi*5.17e9
    # least squares on a uniform grid
    grid = np.arange(40e-9, 60e-9, 2e-12)
    xi = np.interp(grid, tt, xx)
    return 2*np.mean(xi*np.exp(-1j*w*grid))
core = "xdut.xanalog.xcore"
i = ph(differential(r, f"{core}.lo_ip", f"{core}.lo_in"))
q = ph(differential(r, f"{core}.lo_qp", f"{core}.lo_qn"))
report("quad_i_v", abs(i)); report("quad_q_v", abs(q))
report("quad_ratio", abs(q)/abs(i))
report("quad_phase_deg", math.degrees(np.angle(q/i)))
for name in FOLLOWERS:
    c = signal(r, f"lo_{name}")
    report(f"{name}_min_share", c[m].min()/c[m].mean())
    report(f"{name}_mean_ma", 1e3*c[m].mean())
report("icc_ma", -1e3*np.mean(signal(r, "i(vcc)")[m]))
for stage in ["lo_term_", "lo_fol_", "rccr_i", "rccr_q", "lo2_i", "lo2_q", "ofol_b_i", "ofol_b_q", "ofol_i", "ofol_q", "lo_drv_i", "lo_drv_q"]:
    a = ph(differential(r, f"{core}.{stage}p", f"{core}.{stage}n"))
    print(f"stage {stage:10s} {abs(a):.4f} V  {math.degrees(np.angle(a)):+.2f} deg")
p = ph(differential(r, "lo_p", "lo_n"))
print(f"pins {abs(p):.4f} V {math.degrees(np.angle(p)):+.2f} deg")

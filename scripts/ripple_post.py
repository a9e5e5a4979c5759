"""ripple post: slow-mode ripple over 40-50 us in dB of the local slope, from ripple.txt."""
import sys, os
sys.path.insert(0, os.path.dirname(__file__))
import numpy as np
from wave import load, col, mean_over, check_gates, vdd, say

w = load("ripple.txt")
t = col(w, "time")
rssi = col(w, "v(rssi)")
valid = col(w, "v(rssi_valid)") > 0.5 * vdd()
m = (t >= 40e-6) & (t <= 50e-6)
if not valid[m].all():
    raise SystemExit("rssi_valid is not high over the ripple window")
trend = np.polyval(np.polyfit(t[m], rssi[m], 1), t[m])
pp = float(np.ptp(rssi[m] - trend))
lo = mean_over(t, rssi, 85e-6, 90e-6)
hi = mean_over(t, rssi, 125e-6, 130e-6)
slope = (hi - lo) / 2.5
if slope <= 0:
    raise SystemExit(f"RSSI does not rise with input (local slope {slope*1e3:.3f} mV/dB)")
say("ripple_db", pp / slope)
say("ripple_pp_mv", pp * 1e3)
say("slope_mv_db", slope * 1e3)
check_gates(w)

"""recover post: blocked_us, invalid_us and recover_us from recover.txt.

The 1 dB band is the RSSI's move at the +1 dB step (100 us) around the 100 uV level (90-100
us). blocked_us counts rssi_valid high with the RSSI outside the band from 5 us after the
drop on: the fast filter (tau about 1.1 us, 1.3 us at the slow corners) needs about 4 tau to
bring a 50 dB step within 1 dB, offset or not. invalid_us counts from the drop itself."""
import sys, os
sys.path.insert(0, os.path.dirname(__file__))
import numpy as np
from wave import load, col, mean_over, moving_mean, check_gates, vdd, say

T_DROP, T_STEP = 40e-6, 100e-6
T_FILTER = 5e-6                 # the fast filter's own settling after the drop
w = load("recover.txt")
t = col(w, "time")
rssi = col(w, "v(rssi)")
valid = col(w, "v(rssi_valid)") > 0.5 * vdd()
final = mean_over(t, rssi, T_STEP - 10e-6, T_STEP)
band = abs(mean_over(t, rssi, T_STEP + 15e-6, T_STEP + 20e-6) - final)
if band < 1e-4:
    raise SystemExit(f"the +1 dB step moved the RSSI by {band*1e3:.3f} mV: no band")
# a dead sequencer would pass: valid must hold before the drop and again at the end
for t0, what in ((T_DROP, "before the drop"), (T_STEP, "before the +1 dB step")):
    if not valid[(t >= t0 - 5e-6) & (t < t0)].all():
        raise SystemExit(f"rssi_valid is not high over the 5 us {what}")
avg = moving_mean(t, rssi, 0.5e-6)
win = (t >= T_DROP) & (t < T_STEP)
outside = win & (np.abs(avg - final) > band)
dt = t[1] - t[0]
say("blocked_us", float(np.sum(outside & valid & (t >= T_DROP + T_FILTER))) * dt * 1e6)
say("invalid_us", float(np.sum(outside & valid)) * dt * 1e6)
say("recover_us", ((t[np.where(outside)[0][-1]] if outside.any() else T_DROP) - T_DROP) * 1e6)
say("band_mv", band * 1e3)
say("final_rssi_mv", final * 1e3)
say("rssi_at_drop_mv", mean_over(t, rssi, T_DROP - 5e-6, T_DROP) * 1e3)
check_gates(w)

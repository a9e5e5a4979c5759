"""offset_sweep post: RSSI error in dB against the driver's offset, and the largest offset within 1 dB."""
import sys, os
sys.path.insert(0, os.path.dirname(__file__))
import numpy as np
from wave import load, col, mean_over, moving_mean, check_gates, vdd, say

w = load("offset_sweep.txt")
t = col(w, "time")
rssi = col(w, "v(rssi)")
ofs = col(w, "v(ofs)")
valid = col(w, "v(rssi_valid)") > 0.5 * vdd()
ref = mean_over(t, rssi, 35e-6, 40e-6)
band = mean_over(t, rssi, 45e-6, 50e-6) - ref
if band < 1e-4:
    raise SystemExit(f"the +1 dB step moved the RSSI by {band*1e3:.3f} mV: no band")
if not valid[(t >= 35e-6) & (t <= 40e-6)].all():
    raise SystemExit("rssi_valid is not high while the reference level is read")
# 2 us moving mean (eight periods of the 4 MHz ripple), read from 62 us on the ramp
avg = moving_mean(t, rssi, 2e-6)
m = t >= 62e-6
err = (avg[m] - ref) / band
om = ofs[m] * 1e3
bad = np.abs(err) > 1.0
max_ofs = om[np.argmax(bad)] if bad.any() else om[-1]
for o in (1, 2, 3, 4, 5, 6, 7, 7.4, 8, 9, 10, 11, 12):
    k = min(np.searchsorted(om, o), len(om) - 1)
    print(f"  offset {o:5.1f} mV  rssi error {err[k]:+6.2f} dB  rssi_valid {int(valid[m][k])}")
say("max_ofs_mv", float(max_ofs))
say("err_db_5mv", float(err[min(np.searchsorted(om, 5.0), len(om) - 1)]))
say("err_db_7p4mv", float(err[min(np.searchsorted(om, 7.4), len(om) - 1)]))
say("valid_low_us", float(np.sum(~valid[m])) * (t[1] - t[0]) * 1e6)
say("band_mv", band * 1e3)
check_gates(w)

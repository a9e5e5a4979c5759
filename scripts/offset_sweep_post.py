"""offset_sweep post: the RSSI error at each offset and the largest offset within 1 dB."""
import sys, os
sys.path.insert(0, os.path.dirname(__file__))
import numpy as np
from wave import load, col, mean_over, check_gates, vdd, say

TS = 22e-6                                 # one wake a segment (benches/offset_sweep.sp)
w = load("offset_sweep.txt")
t = col(w, "time")
rssi = col(w, "v(rssi)")
ofs = col(w, "v(ofs)")
valid = col(w, "v(rssi_valid)") > 0.5 * vdd()
seg = []
for k in range(10):
    t0, t1 = k * TS + 17e-6, k * TS + 21e-6
    m = (t >= t0) & (t <= t1)
    seg.append((mean_over(t, ofs, t0, t1) * 1e3, mean_over(t, rssi, t0, t1), bool(valid[m].all())))
ref, band = seg[0][1], seg[9][1] - seg[0][1]
if abs(seg[9][0]) > 1e-3 or band < 1e-4:
    raise SystemExit(f"no 1 dB band: the last segment reads {band*1e3:.3f} mV above the first")
ofs_mv = np.array([s[0] for s in seg[:9]])
err = np.array([(s[1] - ref) / band for s in seg[:9]])
for (o, r, v), e in zip(seg[:9], err):
    print(f"  offset {o:5.2f} mV  rssi {r*1e3:7.2f} mV  error {e:+6.2f} dB  rssi_valid {'high' if v else 'not high'}")
# largest offset within 1 dB: the first point past 1 dB, interpolated back to the 1 dB crossing
bad = np.nonzero(np.abs(err) > 1.0)[0]
if len(bad) == 0:
    max_ofs = ofs_mv[-1]
else:
    k = bad[0]
    e0, e1 = abs(err[k - 1]), abs(err[k])
    max_ofs = ofs_mv[k - 1] + (ofs_mv[k] - ofs_mv[k - 1]) * (1.0 - e0) / (e1 - e0)
say("max_ofs_mv", float(max_ofs))
say("err_db_5mv", float(err[3]))
say("err_db_7p4mv", float(err[5]))
say("band_mv", band * 1e3)
check_gates(w)

"""conform post: conformance error, slope, drift, floor and limiter swing from conform.txt."""
import sys, os
sys.path.insert(0, os.path.dirname(__file__))
import numpy as np
from wave import load, col, mean_over, swing_pp, swing_ratio_db, check_gates, say
from noise_src import RAW, read_raw, run_dir, played_misfit

w = load("conform.txt")
t = col(w, "time")
rssi = col(w, "v(rssi)")
amp = col(w, "v(amp)")
valid = col(w, "v(rssi_valid)")
dout = col(w, "v(outp)") - col(w, "v(outn)")
# the input carries the corner's noise (R10): fail a run whose source did not play
miss = played_misfit(run_dir(), t, col(w, "v(nz)"), width=50e-9)
say("noise_misfit", miss)
# level k ends at 30 us + k*10 us; its RSSI is the mean of its last 5 us, and its drift the
# difference of that window's last 2.5 us and first 2.5 us (ten ripple periods each)
ends = 30e-6 + 10e-6 * np.arange(22)
levels_db, v, drift, swings = [], [], [], []
for te in ends:
    a = np.interp(te - 2.5e-6, t, amp) / np.sqrt(2)
    levels_db.append(20 * np.log10(a / 1e-6))          # dB re 1 uV rms
    v.append(mean_over(t, rssi, te - 5e-6, te))
    swings.append(swing_pp(t, dout, te - 5e-6, te))
    drift.append(mean_over(t, rssi, te - 2.5e-6, te) - mean_over(t, rssi, te - 5e-6, te - 2.5e-6))
levels_db, v, drift = map(np.array, (levels_db, v, drift))
if np.interp(ends[0] - 5e-6, t, valid) < 0.5 * valid.max():
    raise SystemExit("rssi_valid is not high at the first level")
slope, icpt = np.polyfit(levels_db, v, 1)
if slope <= 0:
    raise SystemExit(f"RSSI does not rise with input (slope {slope*1e3:.3f} mV/dB)")
err = (v - (icpt + slope * levels_db)) / slope
print("levels (uV rms): " + " ".join(f"{10**(d/20):.1f}" for d in levels_db))
for d, vv, e, dr in zip(levels_db, v, err, drift):
    print(f"  {10**(d/20):9.1f} uV  rssi {vv*1e3:8.2f} mV  err {e:+6.2f} dB  drift {dr/slope:+6.3f} dB")
# the levels for the datasheet's plots (scripts/datasheet.py)
np.savetxt(os.path.join(run_dir(), "conform_levels.csv"),
           np.column_stack([10 ** (levels_db / 20), v, icpt + slope * levels_db, err]),
           delimiter=",", fmt="%.6g", header="level_uv_rms,rssi_v,fit_v,err_db", comments="")
say("err_db", float(np.max(np.abs(err))))
say("slope_mv_db", slope * 1e3)
# drift is judged on levels 35 dB or more above the input's noise: below that the noise moves
# the fast-filtered RSSI by more than the 0.05 dB being judged (0.1 to 0.4 dB at ss_hot)
vn_uv = read_raw(os.path.join(run_dir(), RAW))["vn_in_uv"]
hi = levels_db >= 20 * np.log10(vn_uv) + 35
if hi.sum() < 8:
    raise SystemExit(f"only {hi.sum()} levels are 35 dB above the input noise ({vn_uv:.1f} uV rms)")
say("drift_levels", int(hi.sum()))
say("drift_db", float(np.max(np.abs(drift[hi]))) / slope)
say("drift_low_db", float(np.max(np.abs(drift[~hi]))) / slope)
say("rssi_100uv_v", v[0])
say("swing_ratio_db", swing_ratio_db(10 ** (levels_db / 20) * 1e-6, swings, swings[-1]))
for k in range(3):
    say(f"err_db_level{k}", err[k])
check_gates(w)

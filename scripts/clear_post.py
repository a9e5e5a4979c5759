"""clear post: rssi_valid low after its first rise, valid early, and the chain's state, from clear.txt."""
# Noise alone moves a quiet channel's fast RSSI by about +-1 dB over a few us, so the RSSI is
# read through a 10 us mean centred on each instant, and the final is the mean of the last
# 30 us. 1 dB is the RSSI's slope at the run's corner, measured by a short run of the same
# netlist with a tone (scripts/slope_run.py, design review R19).
import sys, os
sys.path.insert(0, os.path.dirname(__file__))
import numpy as np
from wave import load, col, mean_over, moving_mean, check_gates, vdd, say
from noise_src import played_misfit, run_dir
from slope_run import measured_slope

T_EN = 1e-6                  # the enable edge in benches/clear.sp
w = load("clear.txt")
t = col(w, "time")
dt = t[1] - t[0]
top = vdd()

say("noise_misfit", played_misfit(run_dir(), t, col(w, "v(nz)")))
if col(w, "v(xdut.os_fast)").max() < 0.5 * top:
    raise SystemExit("os_fast never rose: the sequencer did not run")

rssi = col(w, "v(rssi)")
valid = col(w, "v(rssi_valid)") > 0.5 * top
after = t >= T_EN
rise = np.where(after[1:] & valid[1:] & ~valid[:-1])[0]
if len(rise) == 0:
    raise SystemExit("rssi_valid never rose")
t_first = t[rise[0] + 1]
since = t >= t_first
t_end = t[-1]
band = measured_slope()      # V, 1 dB at this corner
final = mean_over(t, rssi, t_end - 30e-6, t_end)
drift = abs(mean_over(t, rssi, t_end - 15e-6, t_end) - mean_over(t, rssi, t_end - 30e-6, t_end - 15e-6))
if drift > band:
    raise SystemExit(f"the RSSI moves {drift*1e3:.2f} mV over the last 30 us: no final value")
# 10 us mean centred on each instant, judged where the window fits in the run
n = int(round(5e-6 / dt))
avg = moving_mean(t, rssi, 10e-6)
avg = np.concatenate([avg[n:], np.full(n, np.nan)])
judged = since & (t <= t_end - 5e-6)
outside = judged & (np.abs(avg - final) > band)
say("invalid_us", float(np.sum(since & ~valid)) * dt * 1e6)
say("valid_early_us", float(np.sum(valid & outside)) * dt * 1e6)
say("trips", float(np.count_nonzero(since[1:] & ~valid[1:] & valid[:-1])))
say("t_valid_us", (t_first - T_EN) * 1e6)
say("final_rssi_mv", final * 1e3)
say("band_mv", band * 1e3)
say("final_drift_mv", drift * 1e3)
# the chain's state at the end: st4's DC, the loop capacitor, st4's noise (information)
o4 = col(w, "v(xdut.o4p)") - col(w, "v(xdut.o4n)")
cap = col(w, "v(xdut.xos.fp)") - col(w, "v(xdut.xos.fn)")
m = t >= t_end - 30e-6
say("o4_dc_mv", float(np.mean(o4[m])) * 1e3)
say("cap_mv", float(np.mean(cap[m])) * 1e3)
say("o4_noise_tran_mv", float(np.std(o4[m])) * 1e3)
check_gates(w)

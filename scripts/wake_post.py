"""wake post: time to a valid RSSI, time valid early, and the 1 dB band, from wake.txt.

The windows default to the fast-mode decks (benches/wake.sp): the final over 45-50 us, drift
against 40-45 us, the +1 dB step at 50 us, the band read at 65-70 us. The slow-mode deck
passes its own (--final 60:70 --prior 50:60 --step 70 --band 105:110, in us)."""
import sys, os, argparse
sys.path.insert(0, os.path.dirname(__file__))
import numpy as np
from wave import load, col, mean_over, moving_mean, check_gates, vdd, say


def span(s):
    a, b = (float(x) * 1e-6 for x in s.split(":"))
    return a, b


ap = argparse.ArgumentParser()
ap.add_argument("--final", type=span, default=span("45:50"))
ap.add_argument("--prior", type=span, default=span("40:45"))
ap.add_argument("--step", type=float, default=50.0)
ap.add_argument("--band", type=span, default=span("65:70"))
a = ap.parse_args()
T_STEP = a.step * 1e-6
T_EN = 1e-6                      # the enable edge in every wake deck
w = load("wake.txt")
t = col(w, "time")
rssi = col(w, "v(rssi)")
valid = col(w, "v(rssi_valid)") > 0.5 * vdd()
# final: mean over the final window; the +1 dB step gives the 1 dB band. The final counts only
# if the limiter still moves then and the RSSI has settled (the prior window against it).
final = mean_over(t, rssi, *a.final)
band = abs(mean_over(t, rssi, *a.band) - final)
if band < 1e-4:
    raise SystemExit(f"the +1 dB step moved the RSSI by {band*1e3:.3f} mV: no band")
lim = col(w, "v(xdut.lim)") > 0.5 * vdd()
m = (t >= a.final[0]) & (t < a.final[1])
if np.count_nonzero(lim[m][1:] != lim[m][:-1]) < 10:
    raise SystemExit("the limiter is held on one side in the final window: the chain has no final value")
drift = abs(final - mean_over(t, rssi, *a.prior))
if drift > 0.1 * band:
    raise SystemExit(f"the RSSI still moves {drift*1e3:.2f} mV between the prior and the final window: no final value")
# t_valid: the later of rssi_valid's last rise and the RSSI's last time outside the band,
# read through a 0.5 us moving mean (two periods of the 4 MHz ripple)
avg = moving_mean(t, rssi, 0.5e-6)
pre = (t >= T_EN) & (t < T_STEP)
outside = pre & (np.abs(avg - final) > band)
rise = np.where(pre[1:] & valid[1:] & ~valid[:-1])[0]
if not valid[pre][-1] or len(rise) == 0:
    raise SystemExit("rssi_valid is not high before the +1 dB step")
t_rise = t[rise[-1] + 1]
t_out = t[np.where(outside)[0][-1]] if outside.any() else T_EN
dt = t[1] - t[0]
say("t_valid_us", (max(t_rise, t_out) - T_EN) * 1e6)
say("valid_early_us", float(np.sum(outside & valid)) * dt * 1e6)
say("band_mv", band * 1e3)
say("final_rssi_mv", final * 1e3)
say("t_rssi_valid_us", (t_rise - T_EN) * 1e6)
check_gates(w)

"""mode post: slow toggled while enabled (the design review, R5), from mode.txt.

valid_early_us: time rssi_valid is high while the RSSI (a 0.5 us moving mean, two periods of
the 4 MHz ripple) is more than 1 dB from its final value, the mean over the last 5 us in slow
mode. 1 dB is the RSSI's slope at the run's corner, measured by a short run of the same
netlist (scripts/slope_run.py, design review R19).
Also printed: the largest distance from final while rssi_valid is high (in dB), how long rssi_valid had been low
before each move of slow_q (at least one clock cycle, R5), the fast-mode RSSI before the after-valid toggle against the final, in dB, and
the switch-gate rail check (R7). A run with no final value, no move of slow_q or no final
rssi_valid fails."""
import sys, os
sys.path.insert(0, os.path.dirname(__file__))
import numpy as np
from wave import load, col, mean_over, moving_mean, check_gates, vdd, say, CLK_PERIOD
from slope_run import measured_slope

T_EN = 1e-6                  # the enable edge in benches/mode.sp
T_LAST = 41.059e-6           # the toggle after rssi_valid, into slow mode
band = measured_slope()      # V, 1 dB at this corner

w = load("mode.txt")
t = col(w, "time")
dt = t[1] - t[0]
top = vdd()
rssi = col(w, "v(rssi)")
valid = col(w, "v(rssi_valid)") > 0.5 * top
slow_q = col(w, "v(xdut.slow_q)") > 0.5 * top
slow = col(w, "v(slow)") > 0.5 * top
if col(w, "v(xdut.os_fast)").max() < 0.5 * top:
    raise SystemExit("os_fast never rose: the sequencer did not run")

final = mean_over(t, rssi, t[-1] - 5e-6, t[-1])
drift = abs(final - mean_over(t, rssi, t[-1] - 10e-6, t[-1] - 5e-6))
if drift > 0.1 * band:
    raise SystemExit(f"the RSSI still moves {drift*1e3:.2f} mV over the last 10 us: no final value")
if not valid[-1] or slow_q[-1] != slow[-1]:
    raise SystemExit("rssi_valid is not high, or slow_q is not slow, at the end")

avg = moving_mean(t, rssi, 0.5e-6)
after = t >= T_EN
outside = after & (np.abs(avg - final) > band)
say("valid_early_us", float(np.sum(outside & valid)) * dt * 1e6)
# the margin: the RSSI's largest distance from final while rssi_valid is high, in dB of the
# fitted slope
say("valid_worst_db", float(np.max(np.abs(avg - final)[after & valid])) / band)

# each move of slow_q: how long rssi_valid had been low before it
moves = np.where(slow_q[1:] != slow_q[:-1])[0] + 1
moves = moves[t[moves] > T_EN + 0.3e-6]          # not the release's load of the mode
if len(moves) < 5:
    raise SystemExit(f"slow_q moved {len(moves)} times after the release; 5 toggles of slow")
def crossing(v, k):
    """Time v crosses vdd/2 between samples k-1 and k, interpolated."""
    a, b = v[k - 1] - 0.5 * top, v[k] - 0.5 * top
    return t[k - 1] + (t[k] - t[k - 1]) * a / (a - b)


v_valid, v_slow_q = col(w, "v(rssi_valid)"), col(w, "v(xdut.slow_q)")
low_for = []
for k in moves:
    hi = np.where(valid[:k])[0]
    low_for.append(crossing(v_slow_q, k) - (crossing(v_valid, hi[-1] + 1) if len(hi) else T_EN))
say("slow_q_moves", len(moves))
say("valid_low_before_ns", min(low_for) * 1e9)
if min(low_for) < CLK_PERIOD * 0.9:
    print(f"rssi_valid fell less than a cycle before slow_q moved ({min(low_for)*1e9:.1f} ns)")

rise = np.where(valid[1:] & ~valid[:-1])[0] + 1
say("t_valid_last_us", (t[rise[-1]] - T_EN) * 1e6)
say("fast_vs_final_db", (mean_over(t, rssi, T_LAST - 4e-6, T_LAST) - final) / band)
say("band_mv", band * 1e3)
say("slope_mv_db", band * 1e3)
say("final_rssi_mv", final * 1e3)
check_gates(w)

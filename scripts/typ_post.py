"""typ post: level by level, the limiter swing and the RSSI, from typ.txt."""
import sys, os
sys.path.insert(0, os.path.dirname(__file__))
import numpy as np
from wave import load, col, mean_over, swing_pp, swing_ratio_db, check_gates, say

w = load("typ.txt")
t = col(w, "time")
rssi = col(w, "v(rssi)")
amp = col(w, "v(amp)")
dout = col(w, "v(outp)") - col(w, "v(outn)")
print("  input (uV rms)   limiter swing (mV pp diff)   rssi (mV)   step (mV)")
prev = None
figures = []
levels, swings = [], []
for k, te in enumerate(30e-6 + 10e-6 * np.arange(6)):
    a = np.interp(te - 2.5e-6, t, amp) / np.sqrt(2)
    swing = swing_pp(t, dout, te - 5e-6, te)
    levels.append(a)
    swings.append(swing)
    r = mean_over(t, rssi, te - 5e-6, te)
    step = "" if prev is None else f"{(r - prev)*1e3:8.1f}"
    print(f"  {a*1e6:12.1f}   {swing*1e3:24.1f}   {r*1e3:9.1f}   {step}")
    prev = r
    lvl = f"{round(a*1e6):d}uv"
    figures += [(f"swing_mv_{lvl}", swing * 1e3), (f"rssi_mv_{lvl}", r * 1e3)]
for name, value in figures:
    say(name, value)
say("swing_ratio_db", swing_ratio_db(levels, swings, swings[-1]))
check_gates(w)

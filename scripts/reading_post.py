"""reading post: the RSSI at the reading's six levels against the block's nominal line (in dB)."""
import sys, os
sys.path.insert(0, os.path.dirname(__file__))
import numpy as np
from wave import load, col, mean_over, check_gates, gate_rail_mv, GATES, say
from noise_src import run_dir, played_misfit
from nominal_line import SLOPE_MV_DB, PIN_1MV_V, LEVEL_ENDS_US, reading_error


def measure(folder):
    """The six levels' input (V rms) and RSSI (V), the noise source's misfit and the gates' rail
    distance (mV) of a reading run whose files are in folder; fails a run whose noise did not play
    or whose rssi_valid is low at the first level."""
    w = load(os.path.join(folder, "reading.txt"))
    t = col(w, "time")
    rssi = col(w, "v(rssi)")
    amp = col(w, "v(amp)")
    valid = col(w, "v(rssi_valid)")
    # the input carries the corner's noise (R10): fail a run whose source did not play
    miss = played_misfit(folder, t, col(w, "v(nz)"), width=50e-9)
    # each level's RSSI is the mean of its last 5 us (20 ripple periods, the fast filter settled)
    levels, v = [], []
    for te in np.array(LEVEL_ENDS_US) * 1e-6:
        levels.append(np.interp(te - 2.5e-6, t, amp) / np.sqrt(2))
        v.append(mean_over(t, rssi, te - 5e-6, te))
    if np.interp(LEVEL_ENDS_US[0] * 1e-6 - 5e-6, t, valid) < 0.5 * valid.max():
        raise SystemExit(f"{folder}: rssi_valid is not high at the first level")
    return np.array(levels), np.array(v), miss, gate_rail_mv(w, GATES), w


if __name__ == "__main__":
    levels, v, miss, _, w = measure(run_dir())
    say("noise_misfit", miss)
    err = reading_error(levels, v)
    print(f"nominal line: {SLOPE_MV_DB:.4f} mV/dB, {PIN_1MV_V*1e3:.2f} mV at 1 mV rms")
    for a, vv, e in zip(levels, v, err):
        print(f"  {a*1e6:9.1f} uV  rssi {vv*1e3:8.2f} mV  off the nominal line {e:+6.2f} dB")
    np.savetxt(os.path.join(run_dir(), "reading_levels.csv"), np.column_stack([levels * 1e6, v, err]),
               delimiter=",", fmt="%.6g", header="level_uv_rms,rssi_v,err_db", comments="")
    say("err_db", float(np.max(np.abs(err))))
    say("offset_db", float(np.mean(err)))
    say("slope_mv_db", float(np.polyfit(20 * np.log10(levels / 1e-6), v, 1)[0]) * 1e3)
    check_gates(w)

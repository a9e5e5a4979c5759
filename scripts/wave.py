"""Reading wrdata files and the measures the post scripts share; a missing file or column fails."""
import os
import numpy as np

CLK_PERIOD = 125e-9          # the 8 MHz sequencer clock of every bench
# every switch gate of the block: os_loop's speed-up switch, rssi_iv's R_f short and
# C_slow transmission gates (true and complement), as the decks save them
GATES = ["v(xdut.xos.osb)", "v(xdut.xiv.rfb)", "v(xdut.xiv.rfbn)",
         "v(xdut.xiv.sqb)", "v(xdut.xiv.sqbn)"]


def run_dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def vdd():
    v = os.environ.get("SIGNOFF_VDD")
    if v is None:
        raise SystemExit("SIGNOFF_VDD is not set: the post script runs under signoff")
    return float(v)


def load(name):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = os.path.join(run_dir(), name)
    with open(path) as f:
        header = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise SystemExit(f"{path}: {data.shape} does not match its header {header}")
    return {h: data[:, i] for i, h in enumerate(header)}


def col(w, name):
    for k in w:
        if k.lower() == name.lower():
            return w[k]
    raise SystemExit(f"no column {name} in {sorted(w)}")


def window(t, t0, t1):
    """The samples between t0 and t1; too few of them fail."""
    m = (t >= t0) & (t <= t1)
    if m.sum() < 5:
        raise SystemExit(f"too few samples between {t0} and {t1}")
    return m


def mean_over(t, y, t0, t1):
    return float(np.mean(y[window(t, t0, t1)]))


def moving_mean(t, y, width):
    """Mean over the preceding `width` seconds (on a uniform grid)."""
    dt = t[1] - t[0]
    n = max(1, int(round(width / dt)))
    c = np.cumsum(np.insert(y, 0, 0.0))
    out = np.empty_like(y)
    out[n - 1:] = (c[n:] - c[:-n]) / n
    out[:n - 1] = out[n - 1]
    return out


def swing_pp(t, y, t0, t1):
    """Peak-to-peak of y between t0 and t1 (the limiter's differential swing)."""
    return float(np.ptp(y[window(t, t0, t1)]))


def swing_ratio_db(levels_rms, swings, top_swing):
    """Smallest limiter swing at 1 mV rms and above, over the top level's, in dB."""
    sel = [s for a, s in zip(levels_rms, swings) if a >= 1e-3 * 0.999]
    if not sel or top_swing <= 0:
        raise SystemExit("no level at 1 mV rms or above, or no swing at the top level")
    return 20 * np.log10(min(sel) / top_swing)


def gate_rail_mv(w, gates, t_from=1e-6, t_to=None):
    """Largest distance of any switch gate from its nearest rail, sampled 20 ns before
    each clock edge after t_from (the logic moves just after the edges)."""
    t = col(w, "time")
    top = vdd()
    t_to = t[-1] if t_to is None else t_to
    ts = np.arange(np.ceil(t_from / CLK_PERIOD), np.floor(t_to / CLK_PERIOD)) * CLK_PERIOD - 20e-9
    worst = 0.0
    for g in gates:
        v = np.interp(ts, t, col(w, g))
        worst = max(worst, float(np.max(np.minimum(np.abs(v), np.abs(top - v)))))
    return 1e3 * worst


def check_gates(w, limit_mv=10.0):
    """Design review R7 in every bench: print gate_rail_mv and fail the run when any switch
    gate sits more than limit_mv from its rail after 1 us."""
    g = gate_rail_mv(w, GATES)
    say("gate_rail_mv", g)
    if g > limit_mv:
        raise SystemExit(f"a switch gate sits {g:.2f} mV from its rail (at most {limit_mv} mV)")


def say(name, value):
    print(f"{name} = {value:.6g}")

"""The RSSI's slope at the run's corner, from a short run of the deck's own netlist (design review R19).

A post script calls measured_slope() in its run folder: the deck (run.sp) is run again in a
separate ngspice, its .control block and its en, slow and amp sources replaced: a wake in
fast mode at 1 mV rms, then +1 dB at 26 us (a zero crossing of the 2 MHz tone); the RSSI's
rise between the two 4 us means is the slope in V per dB, which sets the post script's 1 dB
band. The input's noise source, where the deck has one, plays nothing here (its level is
set in the deck's .control block, which is gone). A separate process, because the
sequencer's d_cosim model runs only in a process's first analysis.
"""
import os
import re
import subprocess

import numpy as np

ARMS = 1e-3                       # V rms, inside the log range at every corner
T_EN, T_STEP, T_STOP = 1e-6, 26e-6, 35e-6
READ = 4e-6                       # each level's mean, ending at the step and at the stop


def measured_slope(deck="run.sp"):
    d = os.environ.get("SIGNOFF_DIR", ".")
    deck = os.path.join(d, deck)
    with open(deck) as f:
        text = f.read()
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M)
    if not vdd:
        raise SystemExit(f"slope_run: no '.param vdd' in {deck}")
    vdd = float(vdd.group(1))
    body, k = re.subn(r"^\.control\b.*?^\.endc\b", "", text, flags=re.M | re.S | re.I)
    if k != 1:
        raise SystemExit(f"slope_run: {deck} has {k} .control blocks, not one")
    peak = ARMS * 2 ** 0.5
    new = {
        "ven": f"PWL(0 0 {T_EN} 0 {T_EN + 1e-9} {vdd})",
        "vslow": "0",
        "vamp": f"PWL(0 {peak:.6e} {T_STEP} {peak:.6e} {T_STEP + 1e-9} {peak * 10 ** (1 / 20):.6e})",
    }
    lines, out, skip = body.split("\n"), [], False
    found = set()
    for ln in lines:
        if skip and ln.startswith("+"):
            continue
        skip = False
        p = ln.split()
        if len(p) >= 4 and p[0].lower() in new:
            out.append(f"{p[0]} {p[1]} {p[2]} {new[p[0].lower()]}")
            found.add(p[0].lower())
            skip = True
            continue
        out.append(ln)
    if found != set(new):
        raise SystemExit(f"slope_run: {deck} lacks the sources {sorted(set(new) - found)}")
    ctl = (".control\nset num_threads=1\nsave v(rssi)\n"
           f"tran 5n {T_STOP} 0 10n\n"
           f"meas tran lo avg v(rssi) from={T_STEP - READ} to={T_STEP}\n"
           f"meas tran hi avg v(rssi) from={T_STOP - READ} to={T_STOP}\n"
           "let slope_v_db = hi - lo\n"
           "echo \"slope_v_db = $&slope_v_db\"\n.endc\n")
    body, k = re.subn(r"^\.end\s*$", ctl + ".end", "\n".join(out), flags=re.M | re.I)
    if k != 1:
        raise SystemExit(f"slope_run: {deck} has no single .end line")
    with open(os.path.join(d, "slope_run.sp"), "w") as f:
        f.write(body)
    r = subprocess.run(["ngspice", "-b", "slope_run.sp"], cwd=d, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(d, "slope_run.log"), "w") as f:
        f.write(log)
    m = re.findall(r"^slope_v_db = (\S+)", log, re.M)
    bad = re.search(r"^\s*error|timestep too small|measure.*failed", log, re.M | re.I)
    if r.returncode != 0 or bad or len(m) != 1:
        raise SystemExit(f"slope_run: the slope run failed (exit {r.returncode}); see slope_run.log")
    slope = float(m[0])
    if not (1e-3 < slope < 10e-3) or not np.isfinite(slope):
        raise SystemExit(f"slope_run: implausible slope {slope*1e3:.3f} mV/dB; see slope_run.log")
    return slope

"""reading_cal: the reading over temperature at a process and supply, after one calibration point.

A command bench (signoff runs it in $SIGNOFF_DIR at the corner of SIGNOFF_CORNER, _VDD). The
reading deck (benches/reading.sp: a wake, then 100 uV to 32 mV rms in six levels with the
input's noise) runs on $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner's process and supply
at 27, -40 and 105 C, each in a folder of its own (one ngspice thread a run, the three at once).
The 27 C run's mean distance from the nominal line (in dB) is the calibration a platform would
store; err_db is the largest distance of the -40 and 105 C readings from the nominal line less
that offset. Figures: err_db, cal_offset_db, err_cold_db, err_hot_db, gate_rail_mv.
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(__file__))
import numpy as np
from wave import say
from nominal_line import reading_error, SLOPE_MV_DB, PIN_1MV_V
from reading_post import measure
from command_bench import ROOT, environment, cosim_view, wired_top, ngspice

D, HEADER, NETLIST, VDD = environment("reading_cal")
TEMPS = [27, -40, 105]      # the calibration point first

cosim = cosim_view(D)
# the SPICE levels above the leaf cells: the netlist holds the cells (lim_core among them), so of
# top.inc only the sequencer's view and the top level with its wiring are taken
REPLACE = {"top.inc": [cosim] + wired_top("reading_cal")}


def inline(path):
    """A deck's text with its .include lines replaced by the files, paths relative to each file."""
    out = []
    for line in open(path):
        m = re.match(r"^\.include\s+(\S+)", line, re.I)
        if not m:
            out.append(line.replace("$ROOT", ROOT))
            continue
        name = m.group(1)
        if os.path.basename(name) in REPLACE:
            for f in REPLACE[os.path.basename(name)]:
                out.append(f".include {f}\n")
            continue
        out.append(inline(os.path.join(os.path.dirname(path), name)))
    return "".join(out)


body = inline(os.path.join(ROOT, "benches/reading.sp"))
body = body.split("\n", 1)[1]                      # its title line
body = re.sub(r"^\.end\s*$", "", body, flags=re.M)


def run(temp):
    folder = os.path.join(D, f"t{temp}")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    open(path, "w").write(f"* reading_cal: the reading at {temp} C\n.include {HEADER}\n.include {NETLIST}\n"
                          f".temp {temp}\n.param vdd={VDD}\n{body}\n.end\n")
    ngspice(f"reading_cal: the {temp} C run", path, folder, os.path.join(folder, "run.log"), must="reading.txt")
    return folder


with ThreadPoolExecutor(len(TEMPS)) as pool:
    folders = list(pool.map(run, TEMPS))

print(f"nominal line: {SLOPE_MV_DB:.4f} mV/dB, {PIN_1MV_V*1e3:.2f} mV at 1 mV rms")
errs, rails, rows = {}, [], []
for temp, folder in zip(TEMPS, folders):
    levels, v, miss, rail, _ = measure(folder)
    errs[temp] = reading_error(levels, v)
    rows += [(temp, a * 1e6, x, e) for a, x, e in zip(levels, v, errs[temp])]
    rails.append(rail)
    print(f"  {temp:4d} C: rssi " + " ".join(f"{x*1e3:7.2f}" for x in v) + " mV; off the line "
          + " ".join(f"{e:+5.2f}" for e in errs[temp]) + " dB")
cal = float(np.mean(errs[27]))
cold = errs[-40] - cal
hot = errs[105] - cal
print(f"  calibration at 27 C: {cal:+.3f} dB; after it, -40 C: " + " ".join(f"{e:+5.2f}" for e in cold)
      + "; 105 C: " + " ".join(f"{e:+5.2f}" for e in hot))
# the levels for the datasheet's plot (scripts/datasheet.py)
with open(os.path.join(D, "reading_cal_levels.csv"), "w") as f:
    f.write("temp_c,level_uv_rms,rssi_v,err_db,err_cal_db\n")
    for temp, a, x, e in rows:
        f.write(f"{temp},{a:.6g},{x:.6f},{e:.4f},{e - cal:.4f}\n")
say("cal_offset_db", cal)
say("err_cold_db", float(np.max(np.abs(cold))))
say("err_hot_db", float(np.max(np.abs(hot))))
say("err_db", float(max(np.max(np.abs(cold)), np.max(np.abs(hot)))))
say("gate_rail_mv", max(rails))

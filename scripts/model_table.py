"""make model's table: the model against the transistors at each corner, from the model bench's
run folders (the figures each run printed). A corner with a missing figure fails.
Usage: python3 scripts/model_table.py RUN_FOLDER CORNER...
"""
import os, re, sys

if len(sys.argv) < 3:
    raise SystemExit("usage: model_table.py RUN_FOLDER CORNER...")
run, corners = sys.argv[1], sys.argv[2:]
cols = [("slope_model_mv_db", "model mV/dB"), ("slope_transistors_mv_db", "transistors mV/dB"),
        ("slope_err_pct", "slope err %"), ("err_db_model", "model err dB"),
        ("err_db_transistors", "transistors err dB"), ("range_1db_db", "model range dB")]
print("model bench: model (model/atrelo_rnm.sv, parameters from block benches at the corner) against")
print("transistors (extracted core with the schematic cells), 22 conformance levels 100 uV to 32 mV rms;")
print("range on the model, 1 uV to 1 V rms in 1 dB steps")
print("| corner | " + " | ".join(c[1] for c in cols) + " |")
print("|---" * (len(cols) + 1) + "|")
bad = 0
for c in corners:
    path = os.path.join(run, "spec", "model", c, "command.log")
    vals = {}
    if os.path.isfile(path):
        for line in open(path):
            m = re.match(r"^(\w+) = (-?[0-9.eE+-]+)\s*$", line)
            if m:
                vals[m.group(1)] = float(m.group(2))
    missing = [k for k, _ in cols if k not in vals]
    if missing:
        print(f"| {c} | missing: {', '.join(missing)} (see {path}) |")
        bad += 1
        continue
    print(f"| {c} | " + " | ".join(f"{vals[k]:.3f}" if k != "range_1db_db" else f"{vals[k]:.0f}"
                                   for k, _ in cols) + " |")
sys.exit(1 if bad else 0)

"""Spread of the conformance (or reading) figures over the mismatch samples of one `signoff sim` run.

    python3 scripts/mismatch_summary.py RUN/spec [conform|reading]
"""
import glob, os, re, sys
import numpy as np

bench = sys.argv[2] if len(sys.argv) > 2 else "conform"
runs = sorted(glob.glob(os.path.join(sys.argv[1], bench, "tt_sample_*", "post.log")))
if not runs:
    raise SystemExit(f"no mismatch samples under {sys.argv[1]}/{bench}")
names = {"conform": ("err_db", "slope_mv_db", "rssi_100uv_v"),
         "reading": ("err_db", "offset_db", "slope_mv_db")}[bench]
table = {n: [] for n in names}
for path in runs:
    text = open(path).read()
    for n in names:
        found = re.search(rf"^{n} = (\S+)$", text, re.M)
        if not found:
            raise SystemExit(f"{path}: no {n}")
        table[n].append(float(found[1]))
print(f"samples = {len(runs)}")
for n in names:
    v = np.array(table[n])
    print(f"{n}: mean {v.mean():.4g}, sigma {v.std(ddof=1) if len(v) > 1 else 0:.3g}, "
          f"least {v.min():.4g}, greatest {v.max():.4g}")

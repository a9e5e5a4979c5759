"""Spread of the conformance figures over the mismatch samples of one `signoff sim` run."""
import glob, os, re, sys
import numpy as np

runs = sorted(glob.glob(os.path.join(sys.argv[1], "conform", "tt_sample_*", "post.log")))
if not runs:
    raise SystemExit(f"no mismatch samples under {sys.argv[1]}/conform")
names = ("err_db", "slope_mv_db", "rssi_100uv_v")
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

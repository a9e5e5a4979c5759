"""Merge an extracted netlist's parallel identical MOS fingers (thin and thick oxide) into one instance with m (exact), drop dummies."""
import collections, re, sys

src, dst = sys.argv[1], sys.argv[2]
lines = open(src).read().replace("\n+", " ").split("\n")
out, groups, order, dropped = [], collections.OrderedDict(), [], 0
for line in lines:
    p = line.split()
    if not p or not p[0].upper().startswith("X") or len(p) < 6 or not ("_lv_" in p[5] or "_hv_" in p[5]):
        out.append(line)
        continue
    d, g, s, b, model = p[1:6]
    kv = dict(x.split("=", 1) for x in p[6:])
    if d == g == s == b:
        dropped += 1                       # a dummy: every terminal on one net
        continue
    if (d, s) > (s, d):                    # one orientation, its junctions swapped with it
        d, s = s, d
        kv["ad"], kv["as"] = kv.get("as"), kv.get("ad")
        kv["pd"], kv["ps"] = kv.get("ps"), kv.get("pd")
    m = float(kv.pop("m", "1"))
    key = (d, g, s, b, model, tuple(sorted(kv.items())))
    if key not in groups:
        groups[key] = 0.0
        out.append(key)                    # placeholder: keeps the first finger's place
    groups[key] += m
n = 0
with open(dst, "w") as f:
    f.write(f"* {dst}: written by layout/merge_parallel.py from {src}\n")
    for item in out:
        if isinstance(item, tuple):
            d, g, s, b, model, kv = item
            n += 1
            params = " ".join(f"{k}={v}" for k, v in kv if v is not None)
            f.write(f"XM{n} {d} {g} {s} {b} {model} {params} m={groups[item]:g}\n")
        else:
            f.write(item + "\n")
print(f"merge_parallel: {sum(groups.values()):g} MOS fingers into {n} instances, {dropped} dummies dropped")

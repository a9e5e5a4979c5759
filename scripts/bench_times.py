"""Each bench's time in a sign-off run's folder, from its runs' files.

    python3 scripts/bench_times.py build/signoff/atrelo

A run's time is from its command line's file (run.log.cmd or command.log.cmd, written as the
run starts) to the newest file in its folder (its post script's log, as it ends). Printed per
bench: the runs, the sum of their times (a command bench's own threads not counted apart), the
longest, and when the first started and the last ended; then the rows' span.
"""
import os
import sys
import time

spec = os.path.join(sys.argv[1], "spec")
if not os.path.isdir(spec):
    raise SystemExit(f"bench_times: no {spec}")
rows = []
for bench in sorted(os.listdir(spec)):
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        continue
    runs = []
    for run in sorted(os.listdir(folder)):
        d = os.path.join(folder, run)
        starts = [os.path.join(d, f) for f in ("run.log.cmd", "command.log.cmd") if os.path.exists(os.path.join(d, f))]
        if not starts:
            continue
        t0 = min(os.path.getmtime(f) for f in starts)
        t1 = max(os.path.getmtime(os.path.join(r, f)) for r, _, fs in os.walk(d) for f in fs)
        runs.append((t0, t1))
    if not runs:
        raise SystemExit(f"bench_times: {folder} has no run with a command line's file")
    rows.append((bench, len(runs), sum(b - a for a, b in runs), max(b - a for a, b in runs),
                 min(a for a, _ in runs), max(b for _, b in runs)))
hm = lambda t: time.strftime("%H:%M:%S", time.gmtime(t))
print(f"{'bench':16s} {'runs':>4s} {'sum s':>8s} {'longest s':>9s}  first start - last end (UTC)")
for b, n, s, m, a, e in sorted(rows, key=lambda r: -r[2]):
    print(f"{b:16s} {n:4d} {s:8.0f} {m:9.0f}  {hm(a)} - {hm(e)}")
print(f"{'all':16s} {sum(r[1] for r in rows):4d} {sum(r[2] for r in rows):8.0f} {'':9s}  "
      f"{hm(min(r[4] for r in rows))} - {hm(max(r[5] for r in rows))}")

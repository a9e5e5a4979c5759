"""A check of scripts/wiring.py on the macro's own structure, with a wiring known beforehand.

    python3 tests/wiring/synthetic.py OUT

Builds a flat netlist as signoff's extraction of the macro names it, from spice/atrelo.spice and
the leaves' own extractions (build/extracted/<cell>.spice): each leaf's capacitors with its ports
on the top level's nets and its inner nets as <instance>_<net>, the routed sequencer's inner nets
as xseq_*, then adds a known wiring (to vss and vdd, between top-level nets, to leaves' inner
nets and the sequencer's). Runs the generator on it as scripts/wiring.sh runs it on the macro
and checks that it gives back the known wiring (within the printed digits: 1e-5 of the value and
1e-19 F) and the figures.
"""
import os
import random
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "../.."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from wiring import Netlist, subckt, instance_nodes  # noqa: E402

out = sys.argv[1]
os.makedirs(out, exist_ok=True)
LEAVES = ["lim_core", "os_loop", "rssi_iv", "sfbuf", "bias", "lim_det", "seq_pwr", "lim_rep"]
top_name, ports, body = subckt(os.path.join(ROOT, "spice/atrelo.spice"), "atrelo")
insts = [(t.split()[0],) + tuple(reversed(instance_nodes(t.split()))) for t in body if t.startswith("x")]
nets = list(dict.fromkeys(ports + [n for _, _, nodes in insts for n in nodes]))
signal = [n for n in nets if n not in ("vss", "vdd")]

lines, k = [], 0


def cap(a, b, v):
    global k
    k += 1
    lines.append(f"Cw{k} {a} {b} {v:.6e}")


for inst, cell, nodes in insts:
    if cell == "wake_seq":
        lines.append(f"X{inst}d {' '.join(nodes)} xseq_n1 xseq_n2 stand_in")
        continue
    lf = Netlist(os.path.join(ROOT, f"build/extracted/{cell}.spice"))
    where = dict(zip(lf.ports, nodes))
    lines.append(f"X{inst}d {' '.join(nodes)} stand_in")
    for pair, v in lf.cap.items():
        a, b = (where.get(n, n if n == "0" else f"{inst}_{n}") for n in sorted(pair))
        if a != b:
            cap(a, b, v)

# the known wiring: to vss and vdd (both ground), between nets, to inner nets (lumped to vss)
rnd = random.Random(7)
want_g = {n: 0.0 for n in signal}
want_c = {}
for n in signal:
    g, d = rnd.uniform(1, 30) * 1e-15, rnd.uniform(0, 5) * 1e-15
    cap(n, "vss", g)
    cap(n, "vdd", d)
    want_g[n] += g + d
for _ in range(40):
    a, b = rnd.sample(signal, 2)
    v = rnd.uniform(0.01, 2) * 1e-15
    cap(a, b, v)
    want_c[frozenset((a, b))] = want_c.get(frozenset((a, b)), 0.0) + v
inner = {("inp", "xcore_o3p"): 0.031e-15, ("inn", "xcore_o3p"): 0.011e-15, ("inn", "xcore_o3n"): 0.02e-15,
         ("inp", "xseq_n1"): 0.004e-15, ("o1p", "xos_sa1"): 0.5e-15, ("o1n", "xiv_fx"): 0.25e-15}
for (a, b), v in inner.items():
    cap(a, b, v)
    want_g[a] += v
flat = os.path.join(out, "atrelo_flat.spice")
with open(flat, "w") as f:
    f.write("* atrelo, a synthetic flat netlist (tests/wiring/synthetic.py)\n")
    f.write(f".subckt atrelo {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends atrelo\n")

aggr = ["xcore_o3p", "xcore_o3n", "o4p", "o4n", "outp", "outn", "lim", "far", "os_fast", "rf_short",
        "slow_q", "rssi_valid", "en_seq", "vdd_seq", "clk", "slow", "xseq_*"]
cmd = ["python3", os.path.join(ROOT, "scripts/wiring.py"), "--top", os.path.join(ROOT, "spice/atrelo.spice"),
       "--cell", "atrelo", "--flat", flat, "--bare", "wake_seq",
       "--wiring", os.path.join(out, "w.spice"), "--wired", os.path.join(out, "x.spice"),
       "--part", "chain=inp,inn,o1p,o1n", "--wire-group", "o1=o1p,o1n", "--victims", "in=inp,inn"]
for c in LEAVES:
    cmd += ["--leaf", os.path.join(ROOT, f"build/extracted/{c}.spice")]
for x in aggr:
    cmd += ["--aggressor", x]
r = subprocess.run(cmd, capture_output=True, text=True)
print(r.stdout + r.stderr, end="")
if r.returncode:
    raise SystemExit("synthetic: the generator failed")

def near(x, y):
    return abs(x - y) <= 1e-5 * abs(y) + 1e-19


got = Netlist(os.path.join(out, "w.spice"), "atrelo_wiring")
bad = 0
for n in signal:
    g = got.cap.get(frozenset((n, "vss")), 0.0)
    if not near(g, want_g[n]):
        print(f"synthetic: {n} to ground {g:.6e}, known {want_g[n]:.6e}")
        bad += 1
pairs = {p: v for p, v in got.cap.items() if "vss" not in p}
for p in set(pairs) | set(want_c):
    if not near(pairs.get(p, 0.0), want_c.get(p, 0.0)):
        print(f"synthetic: {' to '.join(sorted(p))} {pairs.get(p, 0.0):.6e}, known {want_c.get(p, 0.0):.6e}")
        bad += 1
fig = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
total = {n: want_g[n] + sum(v for p, v in want_c.items() if n in p) for n in ("o1p", "o1n")}
unb = sum(abs(want_c.get(frozenset(("inp", x)), 0.0) - want_c.get(frozenset(("inn", x)), 0.0)) for x in aggr)
unb += abs(0.031e-15 - 0.011e-15) + abs(0.0 - 0.02e-15) + abs(0.004e-15 - 0.0)
for name, want in (("o1p_wire_ff", total["o1p"]), ("o1n_wire_ff", total["o1n"]), ("in_unbalanced_ff", unb)):
    if abs(float(fig[name]) - want * 1e15) > 1e-4:
        print(f"synthetic: {name} = {fig[name]}, known {want * 1e15:.4f}")
        bad += 1
if bad:
    raise SystemExit(f"synthetic: {bad} values differ from the known wiring")
print(f"synthetic: the known wiring given back on {len(signal)} nets and {len(want_c)} couplings, and the figures")

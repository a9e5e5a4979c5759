"""The top-level wiring for the benches, from a flat extraction less the leaves' own.

    python3 scripts/wiring.py --top spice/atrelo.spice --cell atrelo \\
        --flat build/extracted/atrelo.spice --leaf build/extracted/lim_core.spice ... \\
        --bare wake_seq --wiring OUT/atrelo_wiring.spice --wired OUT/atrelo_wired.spice \\
        [--part chain=inp,inn,...] [--wire-group o1=o1p,o1n] \\
        [--victims in=inp,inn --aggressor outp --aggressor 'xseq_*' ...]

The benches simulate each leaf's own extraction joined by the SPICE top level with no wire
between them; the flat extraction of the whole (signoff extract, the schematic's names: a leaf's
inner net x1/n is x1_n) holds the same leaves and the wires. For each net of the top level's
subcircuit (ports and inner nets) that is not a ground (vss, and vdd, counted as ground):
- to ground: its flat capacitance to the grounds and to inner nodes (a leaf's, a bare cell's, a
  floating piece's), less what each leaf's own extraction holds from the port on that net to its
  grounds and inner nodes;
- to each other top-level net: the flat coupling, less what the leaves' own netlists hold between
  ports on those two nets.
Each value is clipped at 0 (the file lists which, by how much). A leaf is a cell with its own
extraction (--leaf); a bare cell (--bare, the routed sequencer) has none, so all the flat holds on
its nets is wiring. Writes the subcircuit <cell>_wiring (ground first, then the nets), one
<cell>_wiring_<part> for each --part (its nets only; couplings to the others lumped to ground),
and a copy of the top level with one instance of <cell>_wiring before its .ends.

Prints the figures as 'name = value' (fF): each --wire-group net's wiring capacitance
(<net>_wire_ff) and the group's largest (<group>_wire_ff); for --victims, the unbalanced
coupling sum over the aggressors X of |C(v1, X) - C(v2, X)| of the wiring (<name>_unbalanced_ff),
and the same of the whole flat netlist (<name>_unbalanced_flat_ff, leaves' own included). An
aggressor is a top-level net, a leaf's inner net by its flat name (xcore_o3p), or a glob
(xseq_*) whose nodes are lumped into one. Stops non-zero on a missing file, a net not found or a
value that cannot be parsed.
"""
import argparse
import fnmatch
import os
import re
import sys
from collections import defaultdict

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?f?$", re.I)
GLOBAL_GROUND = {"0", "gnd"}
FLOOR = 1e-21                 # F: a value under it is the rounding of two printed values


def fail(msg):
    raise SystemExit(f"wiring: {msg}")


def value(text, where):
    m = NUMBER.match(text)
    if not m:
        fail(f"{where}: cannot parse the value {text!r}")
    v = float(m.group(1)) * (SUFFIX[m.group(2).lower()] if m.group(2) else 1.0)
    if v < 0:
        fail(f"{where}: a negative capacitance {text!r}")
    return v


def lines_of(path):
    """The netlist's lines, continuations joined, comments dropped, lower case."""
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        fail(f"{path} is missing or empty")
    out = []
    for raw in open(path):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                fail(f"{path}: a continuation line first")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return [l.lower() for l in out]


def subckt(path, name=None):
    """(name, ports, body lines) of the subcircuit name in path (the first one if None)."""
    lines = lines_of(path)
    for i, line in enumerate(lines):
        t = line.split()
        if t[0] == ".subckt" and (name is None or t[1] == name.lower()):
            body = []
            for l in lines[i + 1:]:
                if l.split()[0] == ".ends":
                    return t[1], t[2:], body
                body.append(l)
            fail(f"{path}: .subckt {t[1]} has no .ends")
    fail(f"{path}: no .subckt {name or ''}")


def instance_nodes(tokens):
    """An X line's nodes and its subcircuit: the tokens before the first parameter."""
    k = next((j for j, t in enumerate(tokens) if "=" in t), len(tokens))
    return tokens[1:k - 1], tokens[k - 1]


class Netlist:
    """A subcircuit's capacitors (summed over each pair of nodes) and every node it names."""

    def __init__(self, path, name=None):
        self.path = path
        self.name, self.ports, body = subckt(path, name)
        self.cap = defaultdict(float)     # frozenset({a, b}) -> F
        self.nodes = set(self.ports)
        for line in body:
            t = line.split()
            kind = t[0][0]
            if kind == "c":
                if len(t) != 4:
                    fail(f"{path}: a capacitor not as 'C a b value': {line}")
                a, b = t[1], t[2]
                v = value(t[3], f"{path}: {t[0]}")
                self.nodes.update((a, b))
                if a != b:
                    self.cap[frozenset((a, b))] += v
            elif kind in "xmrdq":
                nodes = instance_nodes(t)[0] if kind == "x" else t[1:3]
                self.nodes.update(nodes)
            elif kind in "vie":
                self.nodes.update(t[1:3])
        self.by_node = defaultdict(dict)  # a -> {b: F}
        for pair, v in self.cap.items():
            a, b = tuple(pair)
            self.by_node[a][b] = v
            self.by_node[b][a] = v

    def total(self, node):
        return sum(self.by_node[node].values())


def parse_args(argv):
    p = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    p.add_argument("--top", required=True, help="the SPICE top level (its subcircuit --cell)")
    p.add_argument("--cell", required=True)
    p.add_argument("--flat", required=True, help="the flat extraction of --cell")
    p.add_argument("--leaf", action="append", default=[], help="a leaf's own extraction")
    p.add_argument("--bare", action="append", default=[], help="a cell with no extraction of its own")
    p.add_argument("--ground", action="append", default=None, help="ground nets (default vss vdd)")
    p.add_argument("--wiring", required=True, help="the wiring file to write")
    p.add_argument("--wired", required=True, help="the top level's copy with the wiring, to write")
    p.add_argument("--part", action="append", default=[], help="NAME=net,net: a subcircuit on those nets")
    p.add_argument("--wire-group", action="append", default=[], help="NAME=net,net: wiring figures")
    p.add_argument("--victims", help="NAME=net1,net2: the unbalanced coupling into this pair")
    p.add_argument("--aggressor", action="append", default=[])
    return p.parse_args(argv)


def named_list(text, what):
    if "=" not in text:
        fail(f"{what} {text!r} is not NAME=net,net")
    name, nets = text.split("=", 1)
    nets = [n.strip().lower() for n in nets.split(",") if n.strip()]
    if not name or not nets:
        fail(f"{what} {text!r} is not NAME=net,net")
    return name.strip(), nets


def ff(v):
    return f"{v * 1e15:.4g}"


def main(argv):
    a = parse_args(argv)
    cell = a.cell.lower()
    grounds = [g.lower() for g in (a.ground or ["vss", "vdd"])]
    gnd = grounds[0]

    # ---- the top level: its nets and instances ----
    top_name, top_ports, top_body = subckt(a.top, cell)
    instances = []                                   # (name, cell, nodes)
    for line in top_body:
        t = line.split()
        if t[0].startswith("x"):
            nodes, sub = instance_nodes(t)
            instances.append((t[0], sub, nodes))
        elif not t[0].startswith("."):
            fail(f"{a.top}: the top level holds an element other than an instance: {line}")
    if not instances:
        fail(f"{a.top}: no instance in .subckt {cell}")
    top_nets = list(dict.fromkeys(top_ports + [n for _, _, nodes in instances for n in nodes]))
    for g in grounds:
        if g not in top_nets:
            fail(f"the ground {g} is not a net of {cell} in {a.top}")
    signal = [n for n in top_nets if n not in grounds]
    is_ground = set(grounds) | GLOBAL_GROUND

    # ---- the leaves and the flat netlist ----
    leaves = {}
    for path in a.leaf:
        n = Netlist(path)
        if n.name in leaves:
            fail(f"two extractions of {n.name}: {leaves[n.name].path} and {path}")
        leaves[n.name] = n
    bare = {b.lower() for b in a.bare}
    flat = Netlist(a.flat, cell)
    if [p for p in flat.ports] != [p for p in top_ports]:
        fail(f"{a.flat}: ports {' '.join(flat.ports)} are not the top level's {' '.join(top_ports)}")
    missing = [n for n in top_nets if n not in flat.nodes]
    if missing:
        fail(f"{a.flat}: top-level nets not found: {' '.join(missing)}")
    used = set()
    for inst, sub, nodes in instances:
        if sub in leaves:
            if len(nodes) != len(leaves[sub].ports):
                fail(f"{inst}: {len(nodes)} pins on {sub}, whose extraction has {len(leaves[sub].ports)} ports")
            used.add(sub)
        elif sub not in bare:
            fail(f"{inst}: its cell {sub} is neither a leaf with an extraction nor a bare cell")
    unused = set(leaves) - used
    if unused:
        fail(f"leaf extractions of no instance in {cell}: {' '.join(sorted(unused))}")
    leaf_insts = sorted(((inst, sub, nodes) for inst, sub, nodes in instances if sub in leaves),
                        key=lambda x: -len(x[0]))

    def leaf_local(node):
        """(instance, its leaf's node) of a flat node inside a leaf instance, else None."""
        for inst, sub, _ in leaf_insts:
            if node.startswith(inst + "_"):
                return inst, node[len(inst) + 1:]
        return None

    # ---- the flat's capacitance of each top-level net, to ground and to the other nets ----
    sig = set(signal)
    flat_gnd = defaultdict(float)
    flat_cpl = defaultdict(float)                    # frozenset({t1, t2}) -> F
    for pair, v in flat.cap.items():
        x, y = tuple(pair)
        for s, o in ((x, y), (y, x)):
            if s in sig and o not in sig:
                flat_gnd[s] += v
        if x in sig and y in sig:
            flat_cpl[pair] += v

    # ---- the leaves' own, mapped to top-level nets ----
    leaf_gnd = defaultdict(float)
    leaf_cpl = defaultdict(float)
    leaf_part = defaultdict(list)                    # net -> [(instance.port, F)]
    shorted = []
    for inst, sub, nodes in instances:
        if sub not in leaves:
            continue
        lf = leaves[sub]
        where = dict(zip(lf.ports, nodes))
        for port in lf.ports:
            if where[port] in sig:
                leaf_part[where[port]].append((f"{inst}.{port}", lf.total(port)))
        for pair, v in lf.cap.items():
            p, q = tuple(pair)
            mp = where.get(p) if p in where else ("" if p in GLOBAL_GROUND else None)
            mq = where.get(q) if q in where else ("" if q in GLOBAL_GROUND else None)
            # None: an inner node of the leaf; "": the global ground
            if mp in sig and mq in sig:
                if mp == mq:
                    shorted.append((inst, p, q, mp, v))
                else:
                    leaf_cpl[frozenset((mp, mq))] += v
            elif mp in sig:
                leaf_gnd[mp] += v
            elif mq in sig:
                leaf_gnd[mq] += v

    # ---- the wiring, each value clipped at 0 ----
    clipped = []
    wire_gnd, wire_cpl = {}, {}
    for n in signal:
        raw = flat_gnd[n] - leaf_gnd[n]
        if raw < 0:
            clipped.append((f"{n} to ground", raw))
        wire_gnd[n] = max(raw, 0.0)
    for pair in set(flat_cpl) | set(leaf_cpl):
        raw = flat_cpl[pair] - leaf_cpl[pair]
        if raw < 0:
            clipped.append((f"{' to '.join(sorted(pair))}", raw))
        wire_cpl[pair] = max(raw, 0.0)
    wire_total = {n: wire_gnd[n] + sum(v for p, v in wire_cpl.items() if n in p) for n in signal}

    # ---- the figures ----
    figures = []
    for text in a.wire_group:
        name, nets = named_list(text, "--wire-group")
        for n in nets:
            if n not in sig:
                fail(f"--wire-group {name}: {n} is not a top-level signal net of {cell}")
            figures.append((f"{n}_wire_ff", wire_total[n] * 1e15))
        figures.append((f"{name}_wire_ff", max(wire_total[n] for n in nets) * 1e15))
    unbalanced = []
    if a.victims:
        name, victims = named_list(a.victims, "--victims")
        if len(victims) != 2 or any(v not in sig for v in victims):
            fail(f"--victims {a.victims}: two top-level signal nets of {cell} are needed")
        if not a.aggressor:
            fail("--victims needs at least one --aggressor")

        def leaf_coupling(victim, node):
            """What the leaves' own netlists hold between a victim and a flat node."""
            local = leaf_local(node)
            total = 0.0
            for inst, sub, nodes in instances:
                if sub not in leaves:
                    continue
                lf = leaves[sub]
                where = dict(zip(lf.ports, nodes))
                own = [p for p in lf.ports if where[p] == victim]
                if not own:
                    continue
                if node in sig:
                    targets = [p for p in lf.ports if where[p] == node]
                elif local and local[0] == inst:
                    targets = [local[1]]
                else:
                    targets = []
                total += sum(lf.by_node[p].get(q, 0.0) for p in own for q in targets)
            return total

        sum_w = sum_f = 0.0
        for spec in a.aggressor:
            spec = spec.lower()
            if any(ch in spec for ch in "*?["):
                found = sorted(n for n in flat.nodes if fnmatch.fnmatchcase(n, spec))
            else:
                found = [spec] if spec in flat.nodes else []
            if not found:
                fail(f"{a.flat}: the aggressor {spec} not found")
            if any(n in grounds or n in victims for n in found):
                fail(f"the aggressor {spec} takes in a ground or a victim")
            c_w, c_f = [], []
            for v in victims:
                fsum = sum(flat.by_node[v].get(n, 0.0) for n in found)
                lsum = sum(leaf_coupling(v, n) for n in found)
                c_f.append(fsum)
                c_w.append(max(fsum - lsum, 0.0))
            unbalanced.append((spec, len(found), c_w, c_f))
            sum_w += abs(c_w[0] - c_w[1])
            sum_f += abs(c_f[0] - c_f[1])
        figures.append((f"{name}_unbalanced_ff", sum_w * 1e15))
        figures.append((f"{name}_unbalanced_flat_ff", sum_f * 1e15))

    # ---- the wiring file ----
    parts = [named_list(t, "--part") for t in a.part]
    for pname, nets in parts:
        bad = [n for n in nets if n not in sig]
        if bad:
            fail(f"--part {pname}: not top-level signal nets of {cell}: {' '.join(bad)}")
    os.makedirs(os.path.dirname(os.path.abspath(a.wiring)), exist_ok=True)
    os.makedirs(os.path.dirname(os.path.abspath(a.wired)), exist_ok=True)
    leaf_list = " ".join(leaves[k].path for k in sorted(leaves))
    w = [f"* generated by scripts/wiring.py from {a.flat} less the leaves' own extractions ({leaf_list}), "
         f"on the nets of .subckt {cell} in {a.top}",
         f"* The top-level wiring of {cell}: each net's flat capacitance less the leaves' own on their ports,",
         f"* to {gnd} (the grounds {' '.join(grounds)} and every inner node lumped there), and the couplings",
         "* between top-level nets less those the leaves' own netlists hold; bare cells (no extraction of",
         f"* their own): {' '.join(sorted(bare)) or 'none'}. Values in F.",
         "* net: flat total, leaves' own total (by port), wiring total (fF)"]
    for n in signal:
        parts_txt = ", ".join(f"{p} {ff(v)}" for p, v in leaf_part[n]) or "no leaf port"
        w.append(f"*   {n}: flat {ff(flat.total(n))}, leaves {ff(sum(v for _, v in leaf_part[n]))} "
                 f"({parts_txt}), wiring {ff(wire_total[n])}")
    if clipped:
        w.append(f"* clipped to 0 ({len(clipped)}), by how much (fF):")
        for what, raw in sorted(clipped, key=lambda x: x[1]):
            w.append(f"*   {what}: {ff(raw)}")
    else:
        w.append("* clipped to 0: none")
    if shorted:
        w.append(f"* leaf capacitors between two ports on one net, left out ({len(shorted)}):")
        for inst, p, q, n, v in shorted:
            w.append(f"*   {inst}: {p} to {q} on {n}, {ff(v)} fF")

    def body(nets, title):
        keep = set(nets)
        out = [f"* {title}: {gnd} first, then the nets; values under {FLOOR:g} F (rounding) left out",
               f".subckt {title} {gnd} {' '.join(nets)}"]
        k = 0
        for n in nets:
            g = wire_gnd[n] + sum(v for p, v in wire_cpl.items() if n in p and not (p - {n}) <= keep)
            if g >= FLOOR:
                k += 1
                out.append(f"Cg{k} {n} {gnd} {g:.6e}")
        k = 0
        for pair in sorted(wire_cpl, key=lambda p: sorted(p)):
            if pair <= keep and wire_cpl[pair] >= FLOOR:
                k += 1
                x, y = sorted(pair, key=nets.index)
                out.append(f"Cc{k} {x} {y} {wire_cpl[pair]:.6e}")
        out.append(f".ends {title}")
        return out

    w += body(signal, f"{cell}_wiring")
    for pname, nets in parts:
        w.append(f"* the nets of a deck that builds part of {cell} ({pname}); couplings to the other nets to {gnd}")
        w += body(nets, f"{cell}_wiring_{pname}")
    with open(a.wiring, "w") as f:
        f.write("\n".join(w) + "\n")

    # ---- the top level's copy with the wiring ----
    text = open(a.top).read()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^(\.ends\b[^\n]*)", text, re.M | re.S | re.I)
    if not m:
        fail(f"{a.top}: no .subckt {cell} ... .ends")
    inst = f"xwiring {gnd} {' '.join(signal)} {cell}_wiring"
    wired = (f"* generated by scripts/wiring.py from {a.top}: the top level with its wiring ({a.wiring}), "
             f"one instance before .ends; LVS reads {a.top} itself\n"
             + text[:m.start(1)] + "* the top-level wiring: the flat extraction less the leaves' own\n"
             + inst + "\n" + text[m.start(1):])
    with open(a.wired, "w") as f:
        f.write(wired)

    # ---- what was found, then the figures ----
    print(f"wiring: {cell}: {len(signal)} nets, {sum(1 for v in wire_cpl.values() if v >= FLOOR)} couplings, "
          f"{len(clipped)} values clipped, wrote {a.wiring} and {a.wired}")
    for spec, count, c_w, c_f in unbalanced:
        print(f"wiring: aggressor {spec} ({count} node{'s' if count > 1 else ''}): wiring "
              f"{ff(c_w[0])} / {ff(c_w[1])} fF, flat {ff(c_f[0])} / {ff(c_f[1])} fF")
    for name, v in figures:
        print(f"{name} = {v:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])

"""datasheet: the datasheet's plots and its table of rows, from one sign-off run's folder.

    python3 scripts/datasheet.py RUN_DIR --run "NAME OF THE RUN" [--model MODEL_DIR] [--wake-slow DIR]

RUN_DIR is the folder `signoff run signoff/atrelo.toml` leaves (build/signoff/atrelo): its
spec/values.csv gives every row's figure at every corner, and the run folders under spec/ the
curves (conform_levels.csv, chain_ac.txt, wake.txt, ripple.txt). MODEL_DIR is a `make model`
folder (build/model, for the model's curve at each corner). The table is written into
doc/datasheet.md between its two row-table markers; the PNGs go to doc/, each carrying a tEXt
line that names this script and the run. A file or a column that is missing fails.
"""
import argparse
import csv
import os
import re
import sys
import tomllib

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(__file__))

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]
COLOURS = {"tt": "k", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_hot": "tab:orange"}
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc")
MARK_A = "<!-- row table: written by scripts/datasheet.py; edit the script, not the table -->"
MARK_B = "<!-- end of row table -->"

# the view each bench simulates (the block's configuration: every cell is its drawn, extracted
# layout; the model and the logic are their own views)
VIEW = {
    "chain_ac": "extracted core, os_loop and bias",
    "noise": "extracted core, os_loop and bias",
    "rssi_dc": "extracted rssi_iv, sfbuf and bias",
    "stab": "extracted cells; the floor loop opened in a copy of rssi_iv's extraction",
    "bias_settle": "extracted bias",
    "model": "model against transistors (extracted cells; one rectifier's DC law from lim_rect's schematic)",
    "model.range_1db_db": "model",
    "model.err_db_model": "model",
    "seq": "RTL in Icarus",
    "flow": "routed gates (OpenROAD)",
    "logic_power": "routed gates (OpenROAD power, typical Liberty)",
    "ipd": "extracted cells, gate-level sequencer",
    "seq_active": "routed gates at transistor level on extracted seq_pwr",
    "wiring": "the macro's flat extraction less the cells' own",
}
DEFAULT_VIEW = "extracted cells, RTL sequencer in d_cosim"


def need(path):
    if not os.path.isfile(path):
        raise SystemExit(f"datasheet: {path} is missing")
    return path


def tag(fig, name, run):
    path = os.path.join(DOC, name)
    fig.tight_layout()
    fig.savefig(path, dpi=90, metadata={"Software": f"scripts/datasheet.py from {run}"})
    plt.close(fig)
    print(f"wrote {os.path.relpath(path, ROOT)}")


def corner_vdd(name):
    with open(os.path.join(ROOT, "signoff/atrelo.limits.toml"), "rb") as f:
        for c in tomllib.load(f)["corner"]:
            if c["name"] == name:
                return float(c["vdd"])
    raise SystemExit(f"datasheet: no corner {name} in the limits")


def rows_of_config():
    """Every [[spec]] row of the locked limits and the project's configuration, in order."""
    rows = []
    for name in ("signoff/atrelo.limits.toml", "signoff/atrelo.toml"):
        with open(os.path.join(ROOT, name), "rb") as f:
            rows += tomllib.load(f).get("spec", [])
    return rows


def values(run_dir):
    """values.csv: (row, where) -> (value, unit, netlist)."""
    out = {}
    with open(need(os.path.join(run_dir, "spec", "values.csv"))) as f:
        for r in csv.DictReader(f):
            out[(r["row"], r["where"])] = r
    return out


def limit_text(r):
    lo, hi = r.get("min"), r.get("max")
    u = r.get("unit", "")
    if lo is not None and hi is not None:
        return f"{lo} to {hi} {u}"
    return f"≥ {lo} {u}" if lo is not None else f"≤ {hi} {u}"


def fmt(v):
    x = float(v)
    return f"{x:.3g}" if abs(x) < 100 else f"{x:.1f}"


def table(run_dir, run):
    vals = values(run_dir)
    locked = set()
    with open(os.path.join(ROOT, "signoff/atrelo.limits.toml"), "rb") as f:
        locked = {r["name"] for r in tomllib.load(f).get("spec", [])}
    lines = [MARK_A, "",
             f"Figures from {run}. A blank cell is a corner the row is not run at; 'miss' marks a "
             "figure outside its limit (stretch rows gate nothing).", "",
             "| row | kind | limit | tt | ss_hot | ss_cold | ff_hot | view | bench |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in rows_of_config():
        bench = r["figure"].split(".")[0]
        kind = ("stretch" if r.get("stretch") else "binding") if r["name"] in locked else "project"
        cells = []
        for c in CORNERS:
            hits = [v for (row, where), v in vals.items() if row == r["name"] and where.split()[0] == c]
            if not hits:
                cells.append("")
                continue
            xs = [float(v["value"]) for v in hits]
            bad = any((r.get("min") is not None and x < r["min"]) or
                      (r.get("max") is not None and x > r["max"]) for x in xs)
            if len(xs) > 2:
                text = f"{fmt(min(xs))} to {fmt(max(xs))} ({len(xs)} runs)"
            else:
                text = " / ".join(fmt(x) for x in xs)
            cells.append(text + (" miss" if bad else ""))
        view = VIEW.get(r["figure"], VIEW.get(bench, DEFAULT_VIEW))
        lines.append(f"| {r['name']} | {kind} | {limit_text(r)} | " + " | ".join(cells)
                     + f" | {view} | {bench} |")
    lines += ["", MARK_B]
    path = os.path.join(DOC, "datasheet.md")
    text = open(need(path)).read()
    if MARK_A not in text or MARK_B not in text:
        raise SystemExit("datasheet: doc/datasheet.md has no row-table markers")
    a, b = text.index(MARK_A), text.index(MARK_B) + len(MARK_B)
    open(path, "w").write(text[:a] + "\n".join(lines) + text[b:])
    print("wrote the row table into doc/datasheet.md")


def load_txt(path):
    with open(need(path)) as f:
        head = f.readline().split()
    d = np.loadtxt(path, skiprows=1, ndmin=2)
    return {h.lower(): d[:, i] for i, h in enumerate(head)}


def levels(run_dir, corner):
    p = need(os.path.join(run_dir, "spec", "conform", corner, "conform_levels.csv"))
    return np.genfromtxt(p, delimiter=",", names=True)


def model_levels(model_dir, corner):
    p = os.path.join(model_dir, "spec", "model", corner, "model_levels.csv")
    return np.genfromtxt(need(p), delimiter=",", names=True)


def plot_rssi(run_dir, run, model_dir):
    fig, ax = plt.subplots(figsize=(6, 4))
    for c in CORNERS:
        d = levels(run_dir, c)
        ax.semilogx(d["level_uv_rms"], d["rssi_v"], "o", ms=3, color=COLOURS[c], label=f"{c} transistors")
        ax.semilogx(d["level_uv_rms"], d["fit_v"], "-", lw=0.8, color=COLOURS[c])
        if model_dir:
            m = model_levels(model_dir, c)
            ax.semilogx(m["level_uv_rms"], m["rssi_v"], "--", lw=1, color=COLOURS[c], label=f"{c} model")
    ax.set_xlabel("input (uV rms, differential)")
    ax.set_ylabel("rssi (V)")
    ax.set_title("RSSI against input; lines fitted at each corner", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    tag(fig, "ds_rssi.png", run)


def plot_err(run_dir, run):
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for c in CORNERS:
        d = levels(run_dir, c)
        ax.semilogx(d["level_uv_rms"], d["err_db"], "o-", ms=3, lw=0.8, color=COLOURS[c], label=c)
    ax.axhline(2, color="grey", lw=0.6, ls=":")
    ax.axhline(-2, color="grey", lw=0.6, ls=":")
    ax.set_xlabel("input (uV rms)")
    ax.set_ylabel("conformance error (dB)")
    ax.set_ylim(-2.5, 2.5)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=4)
    tag(fig, "ds_conformance.png", run)


def plot_wake(run_dir, run):
    """The wake's timing: the RSSI above, the logic below as lanes (os_fast read from its
    switch's gate, which is its complement; en from the deck, which raises it at 1 us)."""
    w = load_txt(os.path.join(run_dir, "spec", "wake", "tt", "wake.txt"))
    t = w["time"] * 1e6
    vdd = corner_vdd("tt")
    lanes = [("en", (t >= 1.0).astype(float)),
             ("os_fast", 1 - w["v(xdut.xos.osb)"] / vdd),
             ("rf_short", w["v(xdut.xiv.rfb)"] / vdd),
             ("rssi_valid", w["v(rssi_valid)"] / vdd)]
    fig, (ax, bx) = plt.subplots(2, 1, figsize=(6, 4), sharex=True,
                                 gridspec_kw={"height_ratios": [3, 2]})
    ax.plot(t, w["v(rssi)"] * 1e3, lw=0.6)
    ax.set_ylabel("rssi (mV)")
    ax.set_title("wake, fast mode, 1 mV rms, tt", fontsize=9)
    ax.grid(True, lw=0.3)
    for k, (name, y) in enumerate(lanes):
        off = 1.5 * (len(lanes) - 1 - k)
        bx.plot(t, off + y, lw=0.8)
        bx.text(-0.5, off + 0.3, name, ha="right", fontsize=7)
    bx.set_yticks([])
    bx.set_xlim(0, 40)
    bx.set_xlabel("time (us)")
    bx.grid(True, axis="x", lw=0.3)
    fig.tight_layout()
    tag(fig, "ds_wake.png", run)


def plot_ripple(run_dir, run):
    w = load_txt(os.path.join(run_dir, "spec", "ripple", "tt", "ripple.txt"))
    t = w["time"] * 1e6
    m = (t >= 40) & (t <= 50)
    fig, ax = plt.subplots(figsize=(6, 2.8))
    ax.plot(t[m], w["v(rssi)"][m] * 1e3, lw=0.6)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("rssi (mV)")
    ax.set_title("slow-mode RSSI at 3 mV rms, tt (the ripple window)", fontsize=9)
    ax.grid(True, lw=0.3)
    tag(fig, "ds_ripple.png", run)


def plot_chain(run_dir, run):
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for c in CORNERS:
        d = load_txt(os.path.join(run_dir, "spec", "chain_ac", c, "chain_ac.txt"))
        ax.semilogx(d["frequency"], d["g"], lw=0.8, color=COLOURS[c], label=c)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("chain gain (dB)")
    ax.set_ylim(0, 90)
    ax.set_title("chain with its offset loop, extracted core, 1 kOhm source, 0.2 pF loads", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    tag(fig, "ds_chain.png", run)


def plot_reading(run_dir, run):
    """The reading against the nominal line: at tt over temperature (reading), and at ss_hot's and
    ff_hot's process and supply after the 27 C offset (reading_cal)."""
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for temp, col in ((-40, "tab:blue"), (27, "k"), (105, "tab:red")):
        p = need(os.path.join(run_dir, "spec", "reading", f"tt_temp_{temp}", "reading_levels.csv"))
        d = np.genfromtxt(p, delimiter=",", names=True)
        ax.semilogx(d["level_uv_rms"], d["err_db"], "o-", ms=3, lw=0.8, color=col, label=f"{temp} C")
    ax.set_title("tt, 1.2 V: off the nominal line, no trim", fontsize=9)
    for corner, ls in (("ss_hot", "-"), ("ff_hot", "--")):
        p = need(os.path.join(run_dir, "spec", "reading_cal", corner, "reading_cal_levels.csv"))
        d = np.genfromtxt(p, delimiter=",", names=True)
        for temp, col in ((-40, "tab:blue"), (27, "k"), (105, "tab:red")):
            m = d["temp_c"] == temp
            bx.semilogx(d["level_uv_rms"][m], d["err_cal_db"][m], "o" + ls, ms=3, lw=0.8, color=col,
                        label=f"{corner[:2]} {temp} C")
    bx.set_title("ss (1.08 V), ff (1.32 V): after the 27 C offset", fontsize=9)
    for a in (ax, bx):
        a.axhline(1.5, color="grey", lw=0.6, ls=":")
        a.axhline(-1.5, color="grey", lw=0.6, ls=":")
        a.set_xlabel("input (uV rms)")
        a.grid(True, which="both", lw=0.3)
        a.legend(fontsize=6, ncol=2)
    ax.set_ylabel("reading error (dB)")
    tag(fig, "ds_reading.png", run)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run_dir")
    ap.add_argument("--run", required=True, help="the run's name, as the datasheet cites it")
    ap.add_argument("--model", help="a `make model` folder")
    a = ap.parse_args()
    table(a.run_dir, a.run)
    plot_rssi(a.run_dir, a.run, a.model)
    plot_err(a.run_dir, a.run)
    plot_wake(a.run_dir, a.run)
    plot_ripple(a.run_dir, a.run)
    plot_chain(a.run_dir, a.run)
    plot_reading(a.run_dir, a.run)


if __name__ == "__main__":
    main()

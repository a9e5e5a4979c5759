"""What the project's command benches (offset_sweep, reading_cal) share.

signoff runs a command bench in $SIGNOFF_DIR at the corner of SIGNOFF_CORNER, _VDD and _TEMP,
with the corner's models in $SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST. The bench writes
its own decks there, each run by one ngspice (one thread), and fails on the first run whose
log shows an error.
"""
import os
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def environment(name):
    """(folder, header, netlist, vdd) from signoff's environment; stops where one is missing."""
    d = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (d and header and netlist and os.environ.get("SIGNOFF_VDD")):
        raise SystemExit(f"{name}: SIGNOFF_DIR, _HEADER, _NETLIST and _VDD must be set (run it under signoff)")
    return d, header, netlist, float(os.environ["SIGNOFF_VDD"])


def cosim_view(folder):
    """The sequencer's d_cosim view with its vvp named by ROOT (a deck of signoff's would fill
    in $ROOT); returns its path in folder."""
    path = os.path.join(folder, "wake_seq_cosim.spice")
    with open(os.path.join(ROOT, "spice/wake_seq_cosim.spice")) as f:
        text = f.read().replace("$ROOT", ROOT)
    with open(path, "w") as f:
        f.write(text)
    return path


def wired_top(name):
    """The top level with its wiring (make wiring: the macro's flat extraction less the leaves'
    own): the wiring file and the wired copy of spice/atrelo.spice; stops where one is missing."""
    files = [os.path.join(ROOT, "build/wiring", f) for f in ("atrelo_wiring.spice", "atrelo_wired.spice")]
    for f in files:
        if not os.path.isfile(f):
            raise SystemExit(f"{name}: {f} is missing (make wiring)")
    return files


def ngspice(name, deck, folder, log, must=None):
    """Runs ngspice on deck in folder, writes its output to log; stops on an exit code, an
    error, a fatal line, a too-small timestep, no simulation, or a missing file must."""
    r = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    out = r.stdout + r.stderr
    with open(log, "w") as f:
        f.write(out)
    bad = [l for l in out.splitlines() if l.lower().startswith(("error", "fatal"))
           or "timestep too small" in l.lower() or "no simulations run" in l.lower()]
    if r.returncode != 0 or bad or (must and not os.path.exists(os.path.join(folder, must))):
        raise SystemExit(f"{name} failed (exit {r.returncode}): {bad[:3]}; see {log}")

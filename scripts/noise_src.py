"""Seeded input noise for the transient benches, sized from a .noise run at the deck's corner."""
# Run by the deck in its run folder before its first analysis:
#     shell python3 $ROOT/scripts/noise_src.py [--length 300e-6] [--step 10e-9] [--seed 1]
# It writes nz_samples.txt (unit rms, first sample 0) and nz_level.raw (nz_sigma, vn_in_nv,
# vn_in_uv, enbw_mhz, vn_2m_nv, o4_noise_mv, nz_step), which the deck loads. As the post script
# of benches/noise_check.sp (--check FILE) it compares the played source with .noise; a post
# script calls played_misfit() to fail a run whose source did not play.
#
# The .noise run is a separate ngspice on the deck's own netlist: the sequencer's d_cosim
# model runs once per ngspice process, so an analysis before the deck's transient would leave
# it dead there. Its output is st4's, inside the offset loop, linear whatever the offset does
# to st5. vn_in is the flat input density that gives .noise's output noise through the same
# gain, sqrt(integral onoise^2 df / integral |H|^2 df); linear interpolation of samples of
# sigma every T plays 2 sigma^2 T sinc^4(f T), so sigma is set for the same output noise with
# that droop. vn_in_uv is vn_in over the noise bandwidth integral |H|^2 df / |H|max^2.
import argparse
import os
import re
import subprocess
import numpy as np
from wave import moving_mean

RAW = "nz_level.raw"
NOISE = "nz_noise.txt"


def run_dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def band(path):
    """Frequency, output density at st4 and its gain |H|^2, from the .noise run."""
    d = np.loadtxt(path, skiprows=1, ndmin=2)
    if d.shape[0] < 100 or d.shape[1] != 3:
        raise SystemExit(f"noise_src: {path} holds {d.shape}, not the sweep")
    if not (np.all(np.isfinite(d)) and np.all(d[:, 1:] > 0)):
        raise SystemExit(f"noise_src: {path} holds a zero, a negative or a nan")
    f, on, inn = d[:, 0], d[:, 1], d[:, 2]
    return f, on, (on / inn) ** 2, inn


def integral(f, y):
    """Integral of y df on the .noise run's log grid."""
    return float(np.trapezoid(y * f, np.log(f)))


def read_raw(path):
    with open(path) as r:
        lines = r.read().split("\n")
    i = lines.index("Variables:")
    names = []
    for ln in lines[i + 1:]:
        if ln.startswith("Values:"):
            break
        names.append(ln.split()[1])
    vals = " ".join(lines[lines.index("Values:") + 1:]).split()[1:]
    return {k: float(v) for k, v in zip(names, vals)}


def make(a):
    if os.path.exists(RAW):
        os.remove(RAW)
    # the samples
    n = int(round(a.length / a.step)) + 2
    x = np.random.default_rng(a.seed).standard_normal(n)
    x -= x.mean()
    x /= np.sqrt(np.mean(x * x))
    x[0] = 0.0
    np.savetxt("nz_samples.txt", np.column_stack([np.arange(n) * a.step, x]),
               fmt="%.9e %.7f")

    # .noise on the deck's own netlist (its .control block replaced), en held high
    with open(a.deck) as f:
        deck = f.read()
    m = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", deck, re.M)
    if not m:
        raise SystemExit(f"noise_src: no '.param vdd' in {a.deck}")
    body, k = re.subn(r"^\.control\b.*?^\.endc\b", "", deck, flags=re.M | re.S | re.I)
    # the transients' KLU solver left out: KLU breaks .noise (kit notes)
    body = re.sub(r"^(\.options?\b.*?)\s+klu\b", r"\1", body, flags=re.M | re.I)
    if k != 1:
        raise SystemExit(f"noise_src: {a.deck} has {k} .control blocks, not one")
    ctl = (".control\nset num_threads=1\n"
           f"alter Vnzen dc = {float(m.group(1))}\n"
           "noise v(xdut.o4p,xdut.o4n) Vnzac dec 20 1k 300meg\n"
           "setplot noise1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
           f"wrdata {NOISE} onoise_spectrum inoise_spectrum\n.endc\n")
    body, k = re.subn(r"^\.end\s*$", ctl + ".end", body, flags=re.M | re.I)
    if k != 1:
        raise SystemExit(f"noise_src: {a.deck} has no single .end line")
    with open("nz_noise.sp", "w") as f:
        f.write(body)
    if os.path.exists(NOISE):
        os.remove(NOISE)
    with open("nz_noise.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", "nz_noise.sp"], stdout=log,
                           stderr=subprocess.STDOUT)
    with open("nz_noise.log") as log:
        text = log.read()
    if r.returncode != 0 or re.search(r"^\s*error", text, re.M | re.I) \
            or not os.path.exists(NOISE):
        raise SystemExit(f"noise_src: the .noise run failed (exit {r.returncode}); "
                         "see nz_noise.log")

    # the equivalent density over the band, and the samples' scale
    f, on, h2, inn = band(NOISE)
    on2 = integral(f, on ** 2)
    h2i = integral(f, h2)
    vn_in = np.sqrt(on2 / h2i)
    enbw = h2i / h2.max()
    fpk = f[np.argmax(h2)]
    if not (1e5 < fpk < 2e7 and 1e6 < enbw < 1e8 and 1e-9 < vn_in < 1e-7):
        raise SystemExit(f"noise_src: implausible band (peak {fpk:g} Hz, noise bandwidth "
                         f"{enbw:g} Hz, density {vn_in:g} V/rtHz)")
    droop = integral(f, h2 * np.sinc(f * a.step) ** 4) / h2i
    vals = {
        "nz_sigma": np.sqrt(on2 / (2 * a.step * droop * h2i)),
        "vn_in_nv": vn_in * 1e9,
        "vn_in_uv": vn_in * np.sqrt(enbw) * 1e6,
        "enbw_mhz": enbw / 1e6,
        "vn_2m_nv": float(np.exp(np.interp(np.log(2e6), np.log(f), np.log(inn)))) * 1e9,
        "o4_noise_mv": np.sqrt(on2) * 1e3,
        "nz_step": a.step,
    }
    tmp = RAW + ".tmp"
    with open(tmp, "w") as raw:
        raw.write("Title: input noise level\nDate: -\nPlotname: nz_level\nFlags: real\n")
        raw.write(f"No. Variables: {len(vals)}\nNo. Points: 1\nVariables:\n")
        for i, k in enumerate(vals):
            raw.write(f"\t{i}\t{k}\tvoltage\n")
        raw.write("Values:\n 0")
        for v in vals.values():
            raw.write(f"\t{v:.9e}\n")
    os.replace(tmp, RAW)
    print(f"noise_src: {n} samples {a.step:g} s apart (seed {a.seed}); input density "
          f"{vn_in*1e9:.3f} nV/rtHz over a {enbw/1e6:.2f} MHz noise bandwidth; sigma "
          f"{vals['nz_sigma']*1e6:.2f} uV (sinc^4 droop {droop:.3f} over the band)")


def played_misfit(folder, t, v, width=None, tol=0.1):
    """For a post script: the rms misfit of v(nz) on the time grid t against nz_samples.txt
    scaled by the nz_sigma the deck loaded; fails a run whose source did not play (a filesource
    that found no file plays 0) or that misses by tol or more. With width, both go through a
    moving mean of that width first (ngspice's steps do not fall on the samples, and what they
    cut lies far above the chain's band); without it the samples themselves are judged."""
    sigma = read_raw(os.path.join(folder, RAW))["nz_sigma"]
    smp = np.loadtxt(os.path.join(folder, "nz_samples.txt"))
    want = sigma * np.interp(t, smp[:, 0], smp[:, 1])
    got = v
    if width:
        want, got = moving_mean(t, want, width), moving_mean(t, got, width)
    miss = float(np.sqrt(np.mean((got - want) ** 2) / np.mean(want ** 2)))
    if not (sigma > 0 and miss < tol):
        raise SystemExit(f"{folder}: the noise source did not play its samples (rms misfit "
                         f"{miss:.3f}, sigma {sigma:g})")
    return miss


def check(a):
    d = run_dir()
    lv = read_raw(os.path.join(d, RAW))
    f, on, h2, inn = band(os.path.join(d, NOISE))
    w = np.loadtxt(os.path.join(d, a.check), skiprows=1, ndmin=2)
    t, v = w[:, 0], w[:, 1]
    dt = t[1] - t[0]
    if len(t) < 1000 or np.ptp(np.diff(t)) > 1e-3 * dt:
        raise SystemExit(f"noise_src: {a.check} is not a uniform grid of 1000 points or more")
    # Welch: Hann segments of 4096 points, half overlapped, one-sided density
    nseg = 4096
    win = np.hanning(nseg)
    starts = range(0, len(v) - nseg + 1, nseg // 2)
    if len(starts) < 8:
        raise SystemExit("noise_src: too short a record for the check")
    p = np.zeros(nseg // 2 + 1)
    for s in starts:
        seg = v[s:s + nseg] - np.mean(v[s:s + nseg])
        p += np.abs(np.fft.rfft(seg * win)) ** 2
    p *= 2 * dt / (np.sum(win ** 2) * len(starts))
    fp = np.fft.rfftfreq(nseg, dt)
    g = np.interp(np.log(np.maximum(fp, f[0])), np.log(f), h2 / h2.max(), left=0, right=0)
    g[fp < f[0]] = 0
    played = np.sqrt(np.sum(p * g) * (fp[1] - fp[0])) * 1e6
    err = 100 * (played / lv["vn_in_uv"] - 1)
    print(f"vn_in_nv = {lv['vn_in_nv']:.6g}")
    print(f"vn_in_uv = {lv['vn_in_uv']:.6g}")
    print(f"nz_played_uv = {played:.6g}")
    print(f"nz_err_pct = {err:.6g}")
    print(f"nz_rms_uv = {np.sqrt(np.mean((v - v.mean()) ** 2)) * 1e6:.6g}")
    if abs(err) > 10:
        raise SystemExit(f"the source plays {played:.3f} uV over the band against "
                         f"{lv['vn_in_uv']:.3f} uV from .noise ({err:+.1f}%)")


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--deck", default="run.sp")
    ap.add_argument("--length", type=float, default=300e-6)
    ap.add_argument("--step", type=float, default=10e-9)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--check")
    args = ap.parse_args()
    check(args) if args.check else make(args)

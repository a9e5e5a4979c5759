"""model bench: the real-number model's parameters from block benches at the corner, the model
and a transistor run swept over the same levels, and the model's figures.

Run by signoff (a command bench) in $SIGNOFF_DIR, at the corner of SIGNOFF_CORNER, _VDD, _TEMP:
  1. block benches in ngspice, each on $SIGNOFF_HEADER and $SIGNOFF_NETLIST with the PTAT bias:
     model_stage.sp  the extracted core: st1's DC transfer (gain, limited swing, the law's
                     knee), the chain's gains and output poles (.ac), lim_det's window
     model_rect0.sp  one rectifier's DC transfer (lim_rect, the schematic of the core's taps
                     and of the replica), output on vdd - 0.45 V: sizes model_rssi's currents
     model_rssi.sp   rssi_iv and sfbuf from ideal isum and iped currents: R_iv and its bends,
                     the pedestal's gain, the floor, the follower (DC); the filters' time
                     constants in their four switch states (.ac); the isum and iped node levels
     model_rect.sp   the rectifier again, its output on the isum node's level; the replica's
                     zero-input current on the iped node's level
  2. fits the model's parameters and writes them to atrelo_rnm.par
  3. runs the model (model/atrelo_rnm.sv with rtl/wake_seq.sv in Icarus) over the transistor
     run's levels, and over 1 uV to 1 V rms in 1 dB steps for the range (model_range.csv)
  4. model_tran.sp: the extracted chain with the replica, the offset loop (speed-up off),
     rssi_iv and sfbuf, fast mode held by logic levels, a 2 MHz tone from 1 kOhm stepped over
     the conformance levels (no noise, no mismatch)
  5. prints the figures, and which view each comes from.
Any failed simulation, missing measure, unparsed output or failed model run exits non-zero.
"""
import os, sys, subprocess, time
from concurrent.futures import ThreadPoolExecutor
import numpy as np

ROOT = os.getcwd()
D = os.environ.get("SIGNOFF_DIR")
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
CORNER = os.environ.get("SIGNOFF_CORNER")
if not (D and HEADER and NETLIST and CORNER and os.environ.get("SIGNOFF_VDD")):
    raise SystemExit("model bench: SIGNOFF_DIR, _HEADER, _NETLIST, _CORNER and _VDD must be set (run it under signoff)")
VDD = float(os.environ["SIGNOFF_VDD"])
for f in (HEADER, NETLIST, f"{ROOT}/build/xschem/lim_rect.spice", f"{ROOT}/build/xschem/os_loop.spice"):
    if not os.path.isfile(f):
        raise SystemExit(f"model bench: missing {f}")

F_TONE = 2e6
# the conformance levels: 100 uV rms in 2.5 dB steps to 31.6 mV, then 32 mV itself; the
# transistor run and the model's slope run step through these, in this order
LEVELS = [100e-6 * 10 ** (k / 8) for k in range(21)] + [32e-3]
# the model's range sweep: 1 uV to 1 V rms in 1 dB steps
RANGE_LEVELS = [1e-6 * 10 ** (k / 20) for k in range(121)]
LEAD_US, DWELL_US, AVG_US = 12.0, 8.0, 4.0     # first level's lead, each level, its mean
MODEL_FIRST_END_US = 30.0                       # the model wakes first (about 15 us)
T0 = time.time()


def log(msg):
    print(msg, flush=True)


def run_ngspice(name, text):
    """Write and run one deck; fail on a non-zero exit or an error line; return its echoes."""
    path = os.path.join(D, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    t = time.time()
    r = subprocess.run(["ngspice", "-b", path], cwd=D, capture_output=True, text=True)
    out = r.stdout + r.stderr
    with open(os.path.join(D, name + ".log"), "w") as f:
        f.write(out)
    bad = [l for l in out.splitlines() if l.lower().startswith(("error", "fatal"))
           or "simulation interrupted" in l.lower() or "no simulations run" in l.lower()
           or "timestep too small" in l.lower()]
    if r.returncode != 0 or bad:
        raise SystemExit(f"model bench: {name} failed (exit {r.returncode}): {bad[:3]}; see {name}.log")
    vals = {}
    for l in out.splitlines():
        if l.startswith("mb_") and "=" in l:
            k, v = l.split("=", 1)
            try:
                vals[k.strip()[3:]] = float(v)
            except ValueError:
                raise SystemExit(f"model bench: {name}: unparsed measure line {l!r}")
    log(f"ran {name}.sp in {time.time() - t:.1f} s")
    return vals


def need(vals, names, deck):
    for n in names:
        if n not in vals or not np.isfinite(vals[n]):
            raise SystemExit(f"model bench: {deck}: measure {n} is missing")


def load(name, ncols):
    """A wrdata file (wr_singlescale, wr_vecnames): its columns, the scale first."""
    path = os.path.join(D, name)
    if not os.path.isfile(path):
        raise SystemExit(f"model bench: {name} was not written")
    d = np.loadtxt(path, skiprows=1, ndmin=2)
    if d.shape[0] < 5 or d.shape[1] != ncols:
        raise SystemExit(f"model bench: {name} has shape {d.shape}, {ncols} columns expected")
    return [d[:, i] for i in range(ncols)]


def f3db(f, mag):
    """First frequency where mag falls to 1/sqrt(2) of its low-frequency value (log interp)."""
    m = mag / mag[0]
    i = np.nonzero(m < 1 / np.sqrt(2))[0]
    if len(i) == 0 or i[0] == 0:
        raise SystemExit("model bench: no -3 dB point in an .ac sweep")
    i = i[0]
    x0, x1 = np.log(f[i - 1]), np.log(f[i])
    y0, y1 = np.log(m[i - 1]), np.log(m[i])
    return float(np.exp(x0 + (np.log(1 / np.sqrt(2)) - y0) * (x1 - x0) / (y1 - y0)))


def mag_at(f, mag, f0):
    return float(np.exp(np.interp(np.log(f0), np.log(f), np.log(mag))))


BIAS = f"""* the block's bias cell from the bench's PTAT/R current (R3)
.include {ROOT}/benches/common/ibias_ptat.inc
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Xib ibias en vdd ibias_ptat
Xbias vdd 0 ibias en vbn vbp vbr vcm pd bias
"""
WR = "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"

# ---- 1a. the stage, on the extracted core ----------------------------------------------------
stage = run_ngspice("model_stage", f"""* model_stage: st1's DC transfer and the chain's gains and poles, extracted core; lim_det's window
.include {HEADER}
.include {NETLIST}
{BIAS}
* the input about vcm, as the driver's common-mode feedback holds it
Vx x 0 dc 0 ac 1
Ep inp vcm x 0 0.5
En inn vcm x 0 -0.5
Xcore vdd 0 inp inn outp outn o1p o1n o4p o4n isum vbn vbr en lim_core
* isum at the isum mirror's diode level
Visum isum 0 {{vdd-0.45}}
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p
* the offset loop at its operating point, its sense inputs both on st4's common mode (loop
* open): its aux drains load st1 as in the block
Bo4c o4c 0 V = 0.5*(v(o4p)+v(o4n))
Vosf os_fast 0 0
Xos vdd 0 o4c o4c o1p o1n vbn vbp os_fast en os_loop
* lim_det on its own inputs about st4's common mode
Vw w 0 0
Edp dp o4c w 0 0.5
Edn dn o4c w 0 -0.5
Xdet vdd 0 dp dn lim far vbn en lim_det
.control
set num_threads=1
{WR}
op
let cm5 = 0.5*(v(outp)+v(outn))
let cm1 = 0.5*(v(o1p)+v(o1n))
echo "mb_vcm = $&cm5"
echo "mb_cm1 = $&cm1"
dc Vx -0.7 0.7 1m
let d1 = v(o1p)-v(o1n)
wrdata stage_dc.txt d1
ac dec 40 1k 1G
let h1 = mag(v(o1p)-v(o1n))
let h4 = mag(v(o4p)-v(o4n))
let h5 = mag(v(outp)-v(outn))
wrdata stage_ac.txt h1 h4 h5
dc Vw 0 0.4 0.5m
let fr = v(far)
wrdata det_dc.txt fr
.endc
.end
""")
need(stage, ["vcm", "cm1"], "model_stage")
x, y = load("stage_dc.txt", 2)
f, h1, h4, h5 = load("stage_ac.txt", 4)
w, far = load("det_dc.txt", 2)
# small-signal gains (1 kHz: the offset loop is open here) and output poles: stages 2 to 4 are
# taken as alike (only st1, st4 and st5 have pins); each pole from its stage's -3 dB point
a1 = h1[0]
a234 = (h4[0] / h1[0]) ** (1 / 3)
a5 = h5[0] / h4[0]
g234 = (h4 / h1) ** (1 / 3)
g5 = h5 / h4
fp1, fp234, fp5 = f3db(f, h1), f3db(f, g234), f3db(f, g5)
# st1's DC transfer: its slope at 0 against the .ac gain; its limited swing (the output at
# +-0.7 V in); the tanh-like law y = vlim z / (1 + |z|^p)^(1/p), z = a x / vlim (p near 2.5
# is tanh's knee), its vlim and p fitted over the inputs a stage sees: up to that swing
i0 = int(np.argmin(np.abs(x)))
a_dc = (y[i0 + 2] - y[i0 - 2]) / (x[i0 + 2] - x[i0 - 2])
swing = 0.5 * (y[-1] - y[0])
if not 0.1 < swing < VDD:
    raise SystemExit(f"model bench: st1's limited swing {swing:.3f} V is out of reason")


def stage_law(xx, a, vl, p):
    z = a * xx / vl
    return vl * z / (1 + np.abs(z) ** p) ** (1 / p)


sel_s = np.abs(x) <= swing
best = None
for p_ in np.linspace(1.0, 6.0, 101):
    for vl in np.linspace(0.5 * swing, 2.0 * swing, 301):
        e = float(np.sum((y[sel_s] - stage_law(x[sel_s], a1, vl, p_)) ** 2))
        if best is None or e < best[0]:
            best = (e, vl, p_)
_, vlim, st_p = best
res = y[sel_s] - stage_law(x[sel_s], a1, vlim, st_p)
fit_rms_mv = float(np.sqrt(np.mean(res ** 2))) * 1e3
fit_max_mv = float(np.max(np.abs(res))) * 1e3
# lim_det: far crosses vdd/2
hi = np.nonzero(far > VDD / 2)[0]
if len(hi) == 0 or hi[0] == 0:
    raise SystemExit("model bench: lim_det's far never crosses vdd/2 over 0 to 0.4 V")
det_win = float(np.interp(VDD / 2, far[hi[0] - 1:hi[0] + 1], w[hi[0] - 1:hi[0] + 1]))
log(f"stage (extracted core): gain st1 {a1:.3f} (DC slope {a_dc:.3f}), st2-4 {a234:.3f}, st5 {a5:.3f} V/V; "
    f"poles {fp1/1e6:.2f}, {fp234/1e6:.2f}, {fp5/1e6:.2f} MHz; limited swing {swing*1e3:.1f} mV; "
    f"law vlim {vlim*1e3:.1f} mV, p {st_p:.2f} (fit rms {fit_rms_mv:.2f} mV, max {fit_max_mv:.2f} mV over "
    f"+-{swing*1e3:.0f} mV in); output common mode {stage['vcm']:.4f} V")
log(f"lim_det window {det_win*1e3:.1f} mV")

# ---- 1b. the rectifier ---------------------------------------------------------------------------
# A tap's output current depends on its drain's level (about 0.36 uA/V at the small device), so
# the rectifier runs with its output on the level of the node it feeds: the taps on the isum
# mirror's diode, the replica on the pedestal mirror's (both from model_rssi's operating point;
# a first run on vdd - 0.45 V sizes that bench's currents).
def rect_deck(name, v_tap, v_ped):
    return run_ngspice(name, f"""* {name}: one rectifier's DC transfer (lim_rect's schematic: the core's taps and the replica)
.include {HEADER}
.include {NETLIST}
.include {ROOT}/build/xschem/lim_rect.spice
{BIAS}
Vx x 0 0
Ep inp vcm x 0 0.5
En inn vcm x 0 -0.5
Xr vdd 0 inp inn iout vbr en lim_rect
* the output on the isum node's level
Vio iout 0 {v_tap}
.control
set num_threads=1
{WR}
op
let ir0 = -i(Vio)
echo "mb_irep = $&ir0"
dc Vx -0.7 0.7 2m
let ir = -i(Vio)
wrdata {name}_dc.txt ir
* the replica: zero input, its output on the pedestal mirror's level
alter Vio dc = {v_ped}
op
let ip0 = -i(Vio)
echo "mb_iped0 = $&ip0"
.endc
.end
""")


rect0 = rect_deck("model_rect0", f"{VDD - 0.45:.6f}", f"{VDD - 0.45:.6f}")
need(rect0, ["irep", "iped0"], "model_rect0")
_, ir0 = load("model_rect0_dc.txt", 2)


def rect_law(v, i0, k, vs):
    """The model's law (reference, equations 2 and 3): both pairs' small devices."""
    def half(vv):
        u = vv / vs
        wv = (np.sqrt(np.maximum((k + 1) - k * u * u, 0)) - u) / (k + 1)
        s = i0 * (u + wv) ** 2
        s = np.where(u >= 1, i0, s)
        s = np.where((u < 0) & (k * u * u >= 1), 0.0, s)
        return s
    return half(v) + half(-v)


# ---- 1c. the RSSI stage and follower --------------------------------------------------------------
irep = rect0["irep"]
i_top0 = float(np.max(ir0))
is_lo, is_hi = 6 * irep * 0.98, 6 * i_top0 * 1.02
ip_lo, ip_hi = irep * 0.8, irep * 1.2
is_mid = 0.5 * (is_lo + is_hi)
rssi = run_ngspice("model_rssi", f"""* model_rssi: rssi_iv and sfbuf from ideal isum and iped currents: DC transfer, pedestal, filters
.include {HEADER}
.include {NETLIST}
{BIAS}
* logic levels: fast mode, R_f not shorted (altered below for the filters' other states)
Vrf rf_short 0 0
Vsq slow_q 0 0
* ideal currents drawn out of isum and iped (A, set by vsw and vpw); the .ac drive on isum
Vsw sw 0 {is_mid:.6e}
Vpw pw 0 {irep:.6e}
Bisum isum 0 I = v(sw)
Biped iped 0 I = v(pw)
Iac isum 0 dc 0 ac 1
Xiv vdd 0 isum iped vbn vbp rf_short slow_q vfil en pd rssi_iv
Xbuf vdd 0 vfil rssi vbn pd sfbuf
Rloadr rssi 0 100k
Cloadr rssi 0 2p
.control
set num_threads=1
{WR}
op
let vis = v(isum)
let vip = v(iped)
echo "mb_v_isum = $&vis"
echo "mb_v_iped = $&vip"
dc Vsw {is_lo:.6e} {is_hi:.6e} {(is_hi - is_lo) / 100:.6e}
let niv = v(xiv.niv)
let flr = v(xiv.flr)
let fil = v(vfil)
let pin = v(rssi)
wrdata rssi_dc.txt niv flr fil pin
dc Vpw {ip_lo:.6e} {ip_hi:.6e} {(ip_hi - ip_lo) / 40:.6e}
let nivp = v(xiv.niv)
wrdata ped_dc.txt nivp
ac dec 40 1k 1G
let hn = mag(v(xiv.niv))
let hf = mag(v(vfil))
wrdata ac_fast.txt hn hf
alter Vsq dc = {VDD}
ac dec 40 1k 1G
let hf = mag(v(vfil))
wrdata ac_slow.txt hf
alter Vrf dc = {VDD}
ac dec 40 1k 1G
let hf = mag(v(vfil))
wrdata ac_short_slow.txt hf
alter Vsq dc = 0
ac dec 40 1k 1G
let hf = mag(v(vfil))
wrdata ac_short_fast.txt hf
.endc
.end
""")
need(rssi, ["v_isum", "v_iped"], "model_rssi")
rect = rect_deck("model_rect", f"{rssi['v_isum']:.6f}", f"{rssi['v_iped']:.6f}")
need(rect, ["irep", "iped0"], "model_rect")
xv, ir = load("model_rect_dc.txt", 2)
iped0 = rect["iped0"]
# the law through both ends of a tap's step: the zero-input current (K = 2 I0 / i(0) - 1, the
# pedestal that the replica subtracts) and the current at the stages' limited swing (I0, what a
# limited tap gives for most of a cycle); the saturation input Vs by least squares between
irep0 = rect["irep"]
sel = np.abs(xv) <= swing
r_i0 = float(0.5 * (np.interp(swing, xv, ir) + np.interp(-swing, xv, ir)))
r_k = 2 * r_i0 / irep0 - 1
if not r_k > 1:
    raise SystemExit(f"model bench: the rectifier's K from its currents is {r_k:.3f}, not above 1")
vs_grid = np.linspace(0.05, 1.0, 1901)
sse = [float(np.sum((ir[sel] - rect_law(xv[sel], r_i0, r_k, vs)) ** 2)) for vs in vs_grid]
r_vs = float(vs_grid[int(np.argmin(sse))])
rfit = rect_law(xv, r_i0, r_k, r_vs)
rect_rms = float(np.sqrt(np.mean((ir[sel] - rfit[sel]) ** 2)))
rect_max = float(np.max(np.abs(ir[sel] - rfit[sel])))
i_top = float(np.max(ir))
log(f"rectifier (lim_rect schematic), output at {rssi['v_isum']:.4f} V: zero-input {rect['irep']*1e6:.4f} uA "
    f"(the replica at {rssi['v_iped']:.4f} V: {iped0*1e6:.4f} uA), largest {i_top*1e6:.4f} uA; "
    f"law I0 {r_i0*1e6:.4f} uA, K {r_k:.3f}, Vs {r_vs*1e3:.1f} mV (law at 0: {rect_law(0.0, r_i0, r_k, r_vs)*1e6:.4f} uA; "
    f"fit rms {rect_rms*1e9:.1f} nA, max {rect_max*1e9:.1f} nA over +-{swing*1e3:.0f} mV)")


isw, niv, flr, fil, pin = load("rssi_dc.txt", 5)
ipw, nivp = load("ped_dc.txt", 2)
# niv against the net current i = isum - gped * iped: floor + R_iv i + R2 i^2 + R3 i^3 (the
# floor loop's droop near zero net current and the isum mirror's output conductance at the
# top bend the ends); the pedestal's gain from the iped sweep
c_ped = -np.polyfit(ipw, nivp, 1)[0]
lin = np.polyfit(isw, niv, 1)
bow_mv = float(np.max(np.abs(niv - np.polyval(lin, isw)))) * 1e3
iv_gped = c_ped / lin[0]
inet = isw - iv_gped * irep
iv_r3, iv_r2, iv_r, iv_floor = np.polyfit(inet, niv, 3)
iv_err_mv = float(np.max(np.abs(niv - np.polyval([iv_r3, iv_r2, iv_r, iv_floor], inet)))) * 1e3
f_ref = float(np.mean(fil))
f_g3, f_g2, f_g1, f_v0 = np.polyfit(fil - f_ref, pin, 3)
fol_err_mv = float(np.max(np.abs(pin - np.polyval([f_g3, f_g2, f_g1, f_v0], fil - f_ref)))) * 1e3
fa, hn, hf = load("ac_fast.txt", 3)
tau_niv = 1 / (2 * np.pi * f3db(fa, hn))


def tau_to_fil(name, h=None):
    """The filter's time constant in one switch state: vfil's -3 dB point from isum, less niv's."""
    if h is None:
        ff, h = load(name, 2)
    else:
        ff = fa
    return max(1 / (2 * np.pi * f3db(ff, h)) - tau_niv, 2e-9)


tau_fast = tau_to_fil("ac_fast.txt", hf)
tau_slow = tau_to_fil("ac_slow.txt")
tau_sh_slow = tau_to_fil("ac_short_slow.txt")
tau_sh_fast = tau_to_fil("ac_short_fast.txt")
log(f"RSSI stage (rssi_iv, sfbuf schematics): R_iv {iv_r/1e3:.3f} kOhm from isum (linear bow {bow_mv:.2f} mV, "
    f"with its bends {iv_err_mv:.2f} mV), "
    f"pedestal gain {iv_gped:.4f}, floor {iv_floor:.4f} V (flr node {np.mean(flr):.4f} V, moves "
    f"{(flr.max()-flr.min())*1e3:.2f} mV); follower {f_g1:.4f} V/V at {f_ref:.4f} V (fit max {fol_err_mv:.2f} mV); "
    f"tau niv {tau_niv*1e9:.1f} ns, fast {tau_fast*1e9:.0f} ns, slow {tau_slow*1e9:.0f} ns, "
    f"short {tau_sh_fast*1e9:.1f} / {tau_sh_slow*1e9:.1f} ns")

# ---- 2. the parameter file ----------------------------------------------------------------------
par = {
    "a1": a1, "a2": a234, "a3": a234, "a4": a234, "a5": a5,
    "tau1_ns": 1e9 / (2 * np.pi * fp1), "tau2_ns": 1e9 / (2 * np.pi * fp234),
    "tau3_ns": 1e9 / (2 * np.pi * fp234), "tau4_ns": 1e9 / (2 * np.pi * fp234),
    "tau5_ns": 1e9 / (2 * np.pi * fp5),
    "vlim": vlim, "st_p": st_p, "vcm": stage["vcm"],
    "rect_i0": r_i0, "rect_k": r_k, "rect_vs": r_vs,
    "iv_r": iv_r, "iv_r2": iv_r2, "iv_r3": iv_r3, "iv_gped": iv_gped, "iv_floor": iv_floor,
    "iped0": iped0,
    "tau_niv_ns": tau_niv * 1e9, "tau_fast_ns": tau_fast * 1e9, "tau_slow_ns": tau_slow * 1e9,
    "tau_short_fast_ns": tau_sh_fast * 1e9, "tau_short_slow_ns": tau_sh_slow * 1e9,
    "fol_v0": f_v0, "fol_g1": f_g1, "fol_g2": f_g2, "fol_g3": f_g3, "fol_ref": f_ref, "det_win": det_win,
}
for k, v in par.items():
    if not np.isfinite(v):
        raise SystemExit(f"model bench: parameter {k} is not finite")
PAR = os.path.join(D, "atrelo_rnm.par")
with open(PAR, "w") as fpar:
    fpar.write(f"# written by scripts/model_bench.py at corner {CORNER} from model_stage, model_rect, model_rssi\n")
    for k, v in par.items():
        fpar.write(f"{k} {v:.9e}\n")
log("parameter file atrelo_rnm.par:")
for k, v in par.items():
    log(f"  {k:20s} {v:.6g}")

# ---- 3. the model ---------------------------------------------------------------------------------
VVP = os.path.join(D, "atrelo_rnm.vvp")
r = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", VVP, f"{ROOT}/model/atrelo_rnm.sv",
                    f"{ROOT}/model/atrelo_rnm_tb.sv", f"{ROOT}/rtl/wake_seq.sv"],
                   capture_output=True, text=True)
if r.returncode != 0:
    raise SystemExit(f"model bench: iverilog failed: {r.stdout}{r.stderr}")


def run_model(name, levels, slow=0, first_end_us=None):
    lev = os.path.join(D, name + "_levels.txt")
    out = os.path.join(D, name + ".txt")
    with open(lev, "w") as fl:
        fl.write("".join(f"{a:.9e}\n" for a in levels))
    if os.path.exists(out):
        os.remove(out)
    t = time.time()
    r = subprocess.run(["vvp", "-n", VVP, f"+atrelo_par={PAR}", f"+levels={lev}", f"+out={out}",
                        f"+first_end_ns={(first_end_us or MODEL_FIRST_END_US)*1e3:.0f}",
                        f"+dwell_ns={DWELL_US*1e3:.0f}", f"+avg_ns={AVG_US*1e3:.0f}", f"+slow={slow}"],
                       cwd=D, capture_output=True, text=True)
    with open(os.path.join(D, name + ".log"), "w") as fl:
        fl.write(r.stdout + r.stderr)
    if r.returncode != 0 or "FATAL" in r.stdout + r.stderr:
        raise SystemExit(f"model bench: the model's run {name} failed; see {name}.log")
    d = np.loadtxt(out, ndmin=2)
    if d.shape != (len(levels), 3):
        raise SystemExit(f"model bench: {name}.txt has shape {d.shape}, {len(levels)} levels expected")
    if not np.all(d[:, 2] == 1):
        raise SystemExit(f"model bench: rssi_valid was low in a measuring window of {name}")
    if not np.all(np.isfinite(d[:, 1])):
        raise SystemExit(f"model bench: {name}: a level's rssi is not finite")
    tv = [ln for ln in r.stdout.splitlines() if ln.startswith("t_valid_ns = ")]
    if len(tv) != 1 or float(tv[0].split("=")[1]) <= 0:
        raise SystemExit(f"model bench: {name}: no rise of rssi_valid after en")
    log(f"ran the model ({name}, {len(levels)} levels, slow={slow}) in {time.time() - t:.1f} s")
    return d[:, 1], (float(tv[0].split("=")[1]) - 1000.0) * 1e-3


def line_fit(levels, v):
    db = 20 * np.log10(np.asarray(levels) / 1e-6)
    slope, icpt = np.polyfit(db, v, 1)
    if slope <= 0:
        raise SystemExit(f"model bench: the RSSI does not rise with input ({slope*1e3:.3f} mV/dB)")
    return slope, (v - (icpt + slope * db)) / slope


# ---- 4. the transistor run ------------------------------------------------------------------------
ends = [LEAD_US + k * DWELL_US for k in range(len(LEVELS))]
pwl = [f"0 {LEVELS[0]*np.sqrt(2):.6e}"]
for k in range(1, len(LEVELS)):
    t_step = ends[k - 1] * 1e-6
    pwl.append(f"{t_step:.6e} {LEVELS[k-1]*np.sqrt(2):.6e} {t_step + 1e-9:.6e} {LEVELS[k]*np.sqrt(2):.6e}")
t_stop = ends[-1]
TRAN_DECK = f"""* model_tran: the extracted chain, replica, offset loop, rssi_iv and sfbuf at the conformance levels
* fast mode held by its logic levels (the model runs the same levels after its own wake)
.include {HEADER}
.include {NETLIST}
.include {ROOT}/build/xschem/lim_rect.spice
.include {ROOT}/benches/common/if_source.inc
{BIAS}
* the 2 MHz tone from 1 kOhm, its peak stepped at the level ends (zero crossings of the tone)
Vamp amp 0 PWL({' '.join(pwl)})
Vofs ofs 0 0
Xsrc inp inn vcm amp ofs if_source
Xcore vdd 0 inp inn outp outn o1p o1n o4p o4n isum vbn vbr en lim_core
Xrep vdd 0 vcm iped vbr en lim_rep
Vosf os_fast 0 0
Xos vdd 0 o4p o4n o1p o1n vbn vbp os_fast en os_loop
Vrf rf_short 0 0
Vsq slow_q 0 0
Xiv vdd 0 isum iped vbn vbp rf_short slow_q vfil en pd rssi_iv
Xbuf vdd 0 vfil rssi vbn pd sfbuf
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p
Cloadr rssi 0 2p
Rloadr rssi 0 100k
.option method=gear maxord=2 klu
.control
set num_threads=1
{WR}
save v(rssi) v(amp)
tran 5n {t_stop}u 0 10n
linearize
wrdata tran.txt v(rssi) v(amp)
.endc
.end
"""


def transistor_run():
    """The transistor run: the RSSI over the last AVG_US of each level."""
    run_ngspice("model_tran", TRAN_DECK)
    tt_, vr, va = load("tran.txt", 3)
    v_tr = []
    for k, te in enumerate(ends):
        m = (tt_ >= (te - AVG_US) * 1e-6) & (tt_ < te * 1e-6)
        if m.sum() < 100:
            raise SystemExit(f"model bench: too few samples in level {k}'s window")
        a_seen = np.max(np.abs(va[m])) / np.sqrt(2)
        if abs(a_seen / LEVELS[k] - 1) > 1e-3:
            raise SystemExit(f"model bench: level {k} plays {a_seen:.4e} V rms, not {LEVELS[k]:.4e}")
        v_tr.append(float(np.mean(vr[m])))
    v_tr = np.array(v_tr)
    return v_tr


# the transistor run (about six minutes) goes on beside the model's runs (about two minutes)
tran_pool = ThreadPoolExecutor(1)
tran_future = tran_pool.submit(transistor_run)
v_model, wake_fast_us = run_model("model_levels", LEVELS)
v_range, _ = run_model("model_range", RANGE_LEVELS)
# slow mode: the wake at 1 mV rms (its count of 192 cycles and the settle count), and the
# slow-filtered RSSI against the fast one at the same level, read 60 us after enable
v_slow, wake_slow_us = run_model("model_slow", [1e-3], slow=1, first_end_us=60.0)
v_fast1, _ = run_model("model_fast1", [1e-3], slow=0, first_end_us=60.0)
slope_m, err_m = line_fit(LEVELS, v_model)

# the widest contiguous span of the 1 dB sweep within +-1 dB of a line fitted over it
db_r = 20 * np.log10(np.asarray(RANGE_LEVELS) / 1e-6)
best_span, best_ij = 0.0, (0, 0)
n = len(db_r)
for i in range(n):
    for j in range(n - 1, i, -1):
        if db_r[j] - db_r[i] <= best_span:
            break
        s, c = np.polyfit(db_r[i:j + 1], v_range[i:j + 1], 1)
        if s > 0 and np.max(np.abs((v_range[i:j + 1] - (c + s * db_r[i:j + 1])) / s)) <= 1.0:
            best_span, best_ij = float(db_r[j] - db_r[i]), (i, j)
            break
i, j = best_ij
s_r, c_r = np.polyfit(db_r[i:j + 1], v_range[i:j + 1], 1)
with open(os.path.join(D, "model_range.csv"), "w") as fc:
    fc.write(f"# written by scripts/model_bench.py at corner {CORNER}: the model's transfer curve, 1 dB steps; "
             f"line fitted over {RANGE_LEVELS[i]*1e6:.3g} to {RANGE_LEVELS[j]*1e6:.4g} uV rms\n")
    fc.write("level_vrms,level_dbuv,rssi_v,line_v,err_db,in_range\n")
    for k in range(n):
        fc.write(f"{RANGE_LEVELS[k]:.6e},{db_r[k]:.1f},{v_range[k]:.6f},{c_r + s_r*db_r[k]:.6f},"
                 f"{(v_range[k] - (c_r + s_r*db_r[k]))/s_r:+.3f},{int(i <= k <= j)}\n")
log(f"model range: {best_span:.0f} dB within +-1 dB, {RANGE_LEVELS[i]*1e6:.3g} to {RANGE_LEVELS[j]*1e6:.4g} uV rms "
    f"({s_r*1e3:.3f} mV/dB over it)")

v_tr = tran_future.result()
tran_pool.shutdown()
slope_t, err_t = line_fit(LEVELS, v_tr)

# ---- 5. figures ---------------------------------------------------------------------------------
log("levels (uV rms), rssi on the transistors and on the model (mV), each one's error from its own line (dB):")
for a, vt, vm, et, em in zip(LEVELS, v_tr, v_model, err_t, err_m):
    log(f"  {a*1e6:9.1f}  transistors {vt*1e3:8.2f}  model {vm*1e3:8.2f}  err {et:+6.2f} / {em:+6.2f}")
log("views: slope_model_mv_db, range_1db_db, err_db_model from the model (model/atrelo_rnm.sv in Icarus,")
log("  parameters from the block benches above at this corner); slope_transistors_mv_db and err_db_transistors")
log("  from transistors: the extracted core (lim_core) with the schematic cells (bias, os_loop, rssi_iv,")
log("  sfbuf, the lim_rep replica), fast mode held by logic levels, no noise, no mismatch")
print(f"slope_model_mv_db = {slope_m*1e3:.4f}")
print(f"slope_transistors_mv_db = {slope_t*1e3:.4f}")
print(f"slope_err_pct = {abs(slope_m - slope_t) / slope_t * 100:.3f}")
print(f"range_1db_db = {best_span:.1f}")
print(f"err_db_model = {float(np.max(np.abs(err_m))):.3f}")
print(f"err_db_transistors = {float(np.max(np.abs(err_t))):.3f}")
print(f"offset_model_mv = {float(np.mean(v_model - v_tr))*1e3:.2f}")
# the model's wake, enable edge to rssi_valid (its sequencer is the RTL), in each mode, and its
# slow-filtered RSSI against the fast one at 1 mV rms
log("views: model_wake_us, model_wake_slow_us and model_slow_vs_fast_db from the model")
print(f"model_wake_us = {wake_fast_us:.3f}")
print(f"model_wake_slow_us = {wake_slow_us:.3f}")
print(f"model_slow_vs_fast_db = {float(v_slow[0] - v_fast1[0]) / slope_m:.3f}")
# both curves for the datasheet's plot (scripts/datasheet.py)
with open(os.path.join(D, "model_levels.csv"), "w") as fc:
    fc.write("level_uv_rms,rssi_v,rssi_transistors_v\n")
    for a, vm, vt in zip(LEVELS, v_model, v_tr):
        fc.write(f"{a*1e6:.6g},{vm:.6f},{vt:.6f}\n")
log(f"model bench at {CORNER}: {time.time() - T0:.0f} s")

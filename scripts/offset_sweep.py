"""offset_sweep: the RSSI at 100 uV rms against the driver's DC offset, each offset a wake of its own.

A command bench (signoff runs it in $SIGNOFF_DIR at the corner of SIGNOFF_CORNER, _VDD, _TEMP).
Each offset is its own ngspice run of the whole block on $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
from the operating point with en low: a settled power-down, where the offset loop's 34 pF holds
no charge (design review R17: a sweep in one run started each point from the last point's
cancelling voltage). The RSSI is read as the wake row reads it: over 2 us from rssi_valid's
rise. A zero-offset run at +1 dB gives the 1 dB band. Figures: max_ofs_mv (the largest offset
whose reading is within 1 dB of the zero-offset one), err_db_5mv, err_db_7p4mv, band_mv,
gate_rail_mv.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(__file__))
import numpy as np
from wave import load, col, mean_over, gate_rail_mv, GATES, say
from command_bench import ROOT, environment, cosim_view, wired_top, ngspice

D, HEADER, NETLIST, VDD = environment("offset_sweep")

ARMS = 100e-6                                    # the input, V rms
OFFSETS_MV = [0, 2, 4, 5, 6, 7.4, 8, 10, 12]     # the driver's DC offset in series with inp
T_EN, T_STOP = 1e-6, 22e-6                       # enable edge; end of each run
READ = 2e-6                                      # the reading: mean over 2 us from rssi_valid's rise
JOBS = 3                                         # runs at once, one ngspice thread each

cosim = cosim_view(D)
WIRING, WIRED = wired_top("offset_sweep")


def deck(name, ofs, arms):
    saves = " ".join(["v(rssi)", "v(rssi_valid)"] + GATES)
    return f"""* {name}: a wake from a settled power-down, {arms*1e6:.1f} uV rms, {ofs*1e3:.2f} mV of driver offset
.include {HEADER}
.include {NETLIST}
.include {cosim}
.include {WIRING}
.include {WIRED}
.include {ROOT}/benches/common/if_source.inc
.include {ROOT}/benches/common/ibias_ptat.inc
.include {ROOT}/benches/common/loads.inc
Vdd vdd 0 {VDD}
Vss vss 0 0
Vclk clk 0 PULSE(0 {VDD} 0 1n 1n 61.5n 125n)
Xsrc inp inn vcm amp ofs if_source
Xib ibin en vdd ibias_ptat
Vib ibin ibias 0
Xdut vdd vss inp inn vcm outp outn rssi ibias en slow clk rssi_valid atrelo
.option method=gear maxord=2 klu
Ven en 0 PWL(0 0 {T_EN} 0 {T_EN + 1e-9} {VDD})
Vslow slow 0 0
Vamp amp 0 {arms * 2 ** 0.5}
Vofs ofs 0 {ofs}
.control
set num_threads=1
save {saves}
tran 5n {T_STOP} 0 10n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {name}.txt {saves}
.endc
.end
"""


def run(job):
    name, ofs, arms = job
    path = os.path.join(D, name + ".sp")
    open(path, "w").write(deck(name, ofs, arms))
    ngspice(f"offset_sweep: {name}", path, D, os.path.join(D, name + ".log"))
    return name


jobs = [(f"ofs_{k}", o * 1e-3, ARMS) for k, o in enumerate(OFFSETS_MV)]
jobs.append(("band", 0.0, ARMS * 10 ** (1 / 20)))
with ThreadPoolExecutor(JOBS) as pool:
    list(pool.map(run, jobs))


def reading(name):
    """The RSSI over READ from rssi_valid's last rise; None where rssi_valid never rose."""
    w = load(name + ".txt")
    t = col(w, "time")
    valid = col(w, "v(rssi_valid)") > 0.5 * VDD
    rise = np.where(valid[1:] & ~valid[:-1] & (t[1:] > T_EN))[0]
    rail = gate_rail_mv(w, GATES)
    if len(rise) == 0 or t[rise[-1] + 1] + READ > T_STOP or not valid[-1]:
        return None, rail
    t0 = t[rise[-1] + 1]
    return mean_over(t, col(w, "v(rssi)"), t0, t0 + READ), rail


ref, rail = reading("ofs_0")
top, rail_b = reading("band")
if ref is None or top is None:
    raise SystemExit("offset_sweep: rssi_valid did not rise in the zero-offset runs")
band = top - ref
if band < 1e-4:
    raise SystemExit(f"offset_sweep: the +1 dB run reads {band*1e3:.3f} mV above the zero-offset run: no band")
rails = [rail, rail_b]
err = []
for k, o in enumerate(OFFSETS_MV):
    r, g = reading(f"ofs_{k}")
    rails.append(g)
    e = float("inf") if r is None else (r - ref) / band
    err.append(e)
    print(f"  offset {o:5.2f} mV  " + ("rssi_valid never rose" if r is None else f"rssi {r*1e3:7.2f} mV  error {e:+6.2f} dB"))
err = np.array(err)
ofs = np.array(OFFSETS_MV, float)
# the largest offset within 1 dB: the first point past 1 dB, interpolated back to the crossing
# (a wake whose rssi_valid never rose has no reading, and counts as past 1 dB)
bad = np.nonzero(~(np.abs(err) <= 1.0))[0]
if len(bad) == 0:
    max_ofs = ofs[-1]
elif bad[0] == 0:
    max_ofs = 0.0
else:
    k = bad[0]
    e0 = abs(err[k - 1])
    if np.isfinite(err[k]):
        max_ofs = ofs[k - 1] + (ofs[k] - ofs[k - 1]) * (1.0 - e0) / (abs(err[k]) - e0)
    else:
        max_ofs = ofs[k - 1]     # no reading there (rssi_valid stayed low): the last one within 1 dB
say("max_ofs_mv", float(max_ofs))
say("err_db_5mv", float(err[OFFSETS_MV.index(5)]))
say("err_db_7p4mv", float(err[OFFSETS_MV.index(7.4)]))
say("band_mv", band * 1e3)
say("gate_rail_mv", max(rails))

"""The block's nominal RSSI line, which the reading rows judge against (the datasheet's section on
the reading): the line fitted to the conformance run at tt, 1.2 V, 27 C, and the reading's levels."""
import numpy as np

# the fit of scripts/conform_post.py over the conformance run's 22 levels at tt, 1.2 V, 27 C, on
# the drawn cells (signoff sim of conform at tt, 2026-12-24 01:32 to 01:59 UTC; the same netlist
# and seed give the same fit in CI's conform run at tt)
SLOPE_MV_DB = 3.9809
PIN_1MV_V = 0.26464
# the reading's six levels end at 30 us + k 10 us after the enable edge's bench start
# (benches/common/reading_body.inc): 100 uV, 316 uV, 1 mV, 3.16 mV, 10 mV and 32 mV rms
LEVEL_ENDS_US = [30.0 + 10.0 * k for k in range(6)]


def reading_error(levels_v_rms, rssi_v):
    """Distance of each reading from the nominal line, in dB of input."""
    if SLOPE_MV_DB <= 0:
        raise SystemExit("nominal_line: the nominal slope is not set")
    db = 20 * np.log10(np.asarray(levels_v_rms) / 1e-6)
    line = PIN_1MV_V + SLOPE_MV_DB * 1e-3 * (db - 60.0)
    return (np.asarray(rssi_v) - line) / (SLOPE_MV_DB * 1e-3)

"""Q3 peak collector-emitter voltage under a -25 dBm tone, against its base-current reversal voltage."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.device import reversal_voltage, window_peak  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from measure.transient import tone_phasor  # noqa: E402

EMF = 35.57e-3
STOP = 4e-9
SETTLED = 2e-9
QUIET = (0.5e-9, 0.95e-9)

run = Path(os.environ.get("SIGNOFF_DIR", "."))

# PEAK UNDER THE TONE
worst = -np.inf
for ghz in (57.0, 60.5, 64.0):
    tag = f"{ghz:g}".replace(".", "p")
    data = read_wrdata(run / f"breakdown_tone_{ghz:g}e9.txt")
    if ghz == 60.5:
        quiet = (data["time"] > QUIET[0]) & (data["time"] < QUIET[1])
        vce_quiet = float(np.mean(data["vce3"][quiet]))
        ie_quiet = float(np.mean(data["ie3"][quiet]))
    emf = abs(tone_phasor(data["time"], data["v(source)"], ghz * 1e9, STOP, 60))
    if not np.isclose(emf, EMF, rtol=0.01):
        raise SystemExit(f"the source tone at {ghz:g} GHz is {emf * 1e3:.4g} mV, not {EMF * 1e3:.4g} mV")
    peak = window_peak(data["time"], data["vce3"], SETTLED, STOP)
    print(f"q3_vce_peak_v_{tag} = {peak:.6g}")
    worst = max(worst, peak)
print(f"q3_vce_peak_v = {worst:.6g}")

# BASE-CURRENT REVERSAL
sweep = read_wrdata(run / "breakdown_dc.txt")
print(f"q3_vce_quiet_v = {vce_quiet:.6g}")
print(f"q3_emitter_ma = {ie_quiet * 1e3:.6g}")
reversal = reversal_voltage(sweep["v-sweep"], sweep["ib"], vce_quiet)
print(f"reversal_v = {reversal:.6g}")
print(f"reversal_margin_v = {reversal - worst:.6g}")

"""Voltage gain and load resonance of one stage from its stage-alone deck."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.spicedata import read_wrdata  # noqa: E402

if len(sys.argv) != 2 or sys.argv[1] not in ("1", "2"):
    sys.exit("usage: stages.py 1|2")
stage = sys.argv[1]
run = Path(os.environ.get("SIGNOFF_DIR", "."))


def peak(frequency, magnitude, what):
    index = int(np.argmax(magnitude))
    if index in (0, frequency.size - 1):
        raise ValueError(f"stage {stage} {what} has no peak inside "
                         f"{frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    return frequency[index]


# GAIN
# Stage one: c2 over the source EMF. Stage two: the differential output over c2.
data = read_wrdata(run / f"stage{stage}.txt")
frequency = data["frequency"]
gain_db = 20.0 * np.log10(np.abs(data["response"]))
for ghz in (57.0, 60.5, 64.0):
    tag = f"{ghz:g}".replace(".", "p")
    print(f"gain_db_{tag} = {np.interp(ghz * 1e9, frequency, gain_db):.6g}")

# LOAD RESONANCE
data = read_wrdata(run / f"stage{stage}_load.txt")
impedance = np.abs(data["response"])
resonance = peak(data["frequency"], impedance, "load impedance")
print(f"load_resonance_ghz = {resonance / 1e9:.6g}")
print(f"load_peak_ohm = {impedance.max():.6g}")

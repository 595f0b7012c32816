"""Voltage gain and load resonance of one stage from its stage-alone deck."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.response import db_at, peak_frequency  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

if len(sys.argv) != 2 or sys.argv[1] not in ("1", "2"):
    sys.exit("usage: stages.py 1|2")
stage = sys.argv[1]
run = Path(os.environ.get("SIGNOFF_DIR", "."))

# GAIN
# Stage one: c2 over the source EMF. Stage two: the differential output over c2.
data = read_wrdata(run / f"stage{stage}.txt")
for ghz in (57.0, 60.5, 64.0):
    tag = f"{ghz:g}".replace(".", "p")
    print(f"gain_db_{tag} = {db_at(data['frequency'], data['response'], ghz * 1e9):.6g}")

# LOAD RESONANCE
data = read_wrdata(run / f"stage{stage}_load.txt")
impedance = np.abs(data["response"])
print(f"load_resonance_ghz = {peak_frequency(data['frequency'], impedance) / 1e9:.6g}")
print(f"load_peak_ohm = {impedance.max():.6g}")

"""Resonance and band-edge response of one stage from its stage-alone deck."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.spicedata import read_wrdata  # noqa: E402

if len(sys.argv) != 2 or sys.argv[1] not in ("1", "2"):
    sys.exit("usage: stages.py 1|2")
stage = sys.argv[1]
data = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / f"stage{stage}.txt")
frequency = data["frequency"]
response_db = 20.0 * np.log10(np.abs(data["response"]))

# Stage two is a transducer gain from 50 ohm into 100 ohm: |v|^2/200 over 1/400 W.
if stage == "2":
    response_db = response_db + 10.0 * np.log10(2.0)

peak = int(np.argmax(response_db))
if peak in (0, frequency.size - 1):
    raise ValueError(f"stage {stage} has no peak inside {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
print(f"peak_ghz = {frequency[peak] / 1e9:.6g}")
print(f"peak_db = {response_db[peak]:.6g}")
for ghz in (57.0, 60.5, 64.0):
    tag = f"{ghz:g}".replace(".", "p")
    print(f"response_db_{tag} = {np.interp(ghz * 1e9, frequency, response_db):.6g}")

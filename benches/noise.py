"""Highest noise figure from 57 to 64 GHz from the noise deck."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.noise import noise_figure_db, worst_in_band  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

data = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise.txt")
nf_db = noise_figure_db(data["inoise_spectrum"])
nf_max, at = worst_in_band(data["frequency"], nf_db, (57e9, 64e9))
print(f"nf_max_db = {nf_max:.6g}")
print(f"nf_max_ghz = {at / 1e9:.6g}")
print(f"nf_min_db = {nf_db.min():.6g}")

"""Gain against input level at 60.5 GHz, and the input 1 dB compression point."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.model import TONE_HZ, compression_point  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from measure.transient import tone_phasor, transducer_gain_db  # noqa: E402

LEVELS_DBM = (-35, -23, -19, -17, -15, -13, -11)
STOP = 1.5e-9
PERIODS = 30

run = Path(os.environ.get("SIGNOFF_DIR", "."))
gains = []
for level in LEVELS_DBM:
    data = read_wrdata(run / f"compression_{level}.txt")
    output = tone_phasor(data["time"], data["v(outp)"] - data["v(outn)"], TONE_HZ, STOP, PERIODS)
    emf = tone_phasor(data["time"], data["v(source)"], TONE_HZ, STOP, PERIODS)
    gains.append(transducer_gain_db(output, emf))
    print(f"gain_db_{abs(level)} = {gains[-1]:.6g}")
print(f"ip1db_dbm = {compression_point(LEVELS_DBM, gains):.6g}")

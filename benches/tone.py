"""Tone gain by Fourier over whole periods, and ringing in the quiet interval."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.spicedata import read_wrdata  # noqa: E402
from measure.transient import ringing, tone_phasor, transducer_gain_db  # noqa: E402

FTONE = 60.5e9
EMF = 11.247e-3
QUIET = (5e-9, 8e-9)
STOP = 11e-9
PERIODS = 60

run = Path(os.environ.get("SIGNOFF_DIR", "."))

# GAIN
data = read_wrdata(run / "tone_mode0.txt")
time = data["time"]
vout = data["v(outp)"] - data["v(outn)"]
amplitude = abs(tone_phasor(time, vout, FTONE, STOP, PERIODS))
source = abs(tone_phasor(time, data["v(source)"], FTONE, STOP, PERIODS))
print(f"gain_db = {transducer_gain_db(amplitude, EMF):.6g}")
print(f"source_emf_mv = {source * 1e3:.6g}")

# RINGING
# Any sustained oscillation shows as peak-to-peak left after a straight-line fit
# in the quiet interval, before the tone starts.
worst = 0.0
for mode in (0, 1):
    data = read_wrdata(run / f"tone_mode{mode}.txt")
    for name, signal in (("c1", data["v(xdut.c1)"]), ("e2", data["v(xdut.e2)"]),
                         ("out", data["v(outp)"] - data["v(outn)"])):
        swing = ringing(data["time"], signal, *QUIET)
        print(f"ringing_mode{mode}_{name}_mv = {swing * 1e3:.6g}")
        worst = max(worst, swing)
print(f"ringing_mv = {worst * 1e3:.6g}")

"""Gain, S11 and noise figure against frequency from the typical-corner runs."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.noise import noise_figure_db  # noqa: E402
from measure.sparams import mixed_mode_two_port, three_port_from_voltages  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

BAND_GHZ = (57.0, 64.0)
METADATA = {"Software": "tools/plots.py (make plots), from the schematic runs at tt"}

if len(sys.argv) != 3:
    sys.exit("usage: plots.py SPEC_FOLDER PLOTS_FOLDER")
runs, plots = Path(sys.argv[1]), Path(sys.argv[2])
plots.mkdir(parents=True, exist_ok=True)

# S-PARAMETERS
folder = runs / "sparams" / "tt"
volts = []
for port in (1, 2, 3):
    data = read_wrdata(folder / f"sparams_mode0_port{port}.txt")
    frequency = data["frequency"]
    volts.append([data["v(rfin)"], data["v(outp)"], data["v(outn)"]])
network = mixed_mode_two_port(three_port_from_voltages(frequency, volts))
ghz = network.f / 1e9
gain_db = 20 * np.log10(np.abs(network.s[:, 1, 0]))
s11_db = 20 * np.log10(np.abs(network.s[:, 0, 0]))

# NOISE
data = read_wrdata(runs / "noise" / "tt" / "noise.txt")
noise_ghz = data["frequency"] / 1e9
nf_db = noise_figure_db(data["inoise_spectrum"])


def plot(name, x, y, ylabel, limit, xlim):
    figure, axes = plt.subplots(figsize=(4.5, 3.0), dpi=110)
    shown = (x >= xlim[0]) & (x <= xlim[1])
    axes.plot(x[shown], y[shown], color="tab:blue")
    axes.axvspan(*BAND_GHZ, color="0.9")
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xlim(*xlim)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(plots / f"{name}.png", metadata=METADATA)
    plt.close(figure)


plot("gain", ghz, gain_db, "Transducer gain (dB)", 10, (40, 80))
plot("s11", ghz, s11_db, "S11 (dB)", -7, (40, 80))
plot("nf", noise_ghz, nf_db, "Noise figure (dB)", 6.5, BAND_GHZ)
print(f"plots written to {plots}")

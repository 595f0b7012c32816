"""Gain, ripple, S11, K and |Delta| from the sparams deck's port voltages."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.spicedata import read_wrdata  # noqa: E402
from measure.sparams import figures, mixed_mode_two_port, three_port_from_voltages, worst  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))


def mode_figures(mode):
    volts, freq = [], None
    for port in (1, 2, 3):
        data = read_wrdata(run / f"sparams_mode{mode}_port{port}.txt")
        freq = data["frequency"]
        volts.append([data["v(rfin)"], data["v(outp)"], data["v(outn)"]])
    return figures(mixed_mode_two_port(three_port_from_voltages(freq, volts)))


normal, test = mode_figures(0), mode_figures(1)
for name, value in test.items():
    print(f"test_{name} = {value:.6g}")
for name, value in worst(normal, test).items():
    print(f"{name} = {value:.6g}")

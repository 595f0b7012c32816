"""Detector constant k and reading error from the detector deck's known tones."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.post import dispatch  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from measure.testmode import FREQUENCIES_GHZ, detector_k, read_table, write_table  # noqa: E402
from measure.transient import period_mean, tone_phasor  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ("20e-3", "40e-3", "60e-3")
NOMINAL = "40e-3"
TONE_START = 0.3e-9
STOP = 2.3e-9
PERIODS = 50


def frequency_name(ghz):
    return f"{ghz:g}e9"


def measure_point(run, ghz, level, temp_c):
    data = read_wrdata(run / f"detector_{frequency_name(ghz)}_{level}.txt")
    time, current = data["time"], data["detector"]
    frequency = ghz * 1e9
    before = int((TONE_START - 0.05e-9) * frequency)
    off = period_mean(time, current, frequency, before / frequency, before)
    on = period_mean(time, current, frequency, STOP, PERIODS)
    amplitude = 0.5 * (abs(tone_phasor(time, data["v(outp)"], frequency, STOP, PERIODS))
                       + abs(tone_phasor(time, data["v(outn)"], frequency, STOP, PERIODS)))
    return off, on, amplitude, detector_k(on / off, temp_c, amplitude)


def write_typical(run, path):
    rows = {}
    for ghz in FREQUENCIES_GHZ:
        rows[ghz] = {"k": measure_point(run, ghz, NOMINAL, 27.0)[3]}
    write_table(path, rows, f"benches/detector.py --table from the detector bench at tt, {NOMINAL} V a side")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    typical = read_table(ROOT / "data" / "detector_k.csv")

    worst = 0.0
    for ghz in FREQUENCIES_GHZ:
        tag = f"{ghz:g}".replace(".", "p")
        for level in LEVELS:
            off, on, amplitude, k = measure_point(run, ghz, level, temp_c)
            error_db = 20.0 * math.log10(k / typical[ghz]["k"])
            label = f"{tag}_{float(level) * 1e3:g}mv"
            print(f"off_ua_{label} = {off * 1e6:.6g}")
            print(f"ratio_{label} = {on / off:.6g}")
            print(f"amplitude_mv_{label} = {amplitude * 1e3:.6g}")
            print(f"k_{label} = {k:.6g}")
            print(f"reading_error_db_{label} = {error_db:.6g}")
            if level == NOMINAL:
                worst = max(worst, abs(error_db))
    print(f"reading_error_db = {worst:.6g}")


if __name__ == "__main__":
    dispatch(sys.argv, main, write_typical)

"""Detector constant k and reading error from the detector deck's known tones."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.post import dispatch  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from measure.testmode import (  # noqa: E402
    FREQUENCIES_GHZ, READING_WINDOW, current_ratio, detector_k, largest_magnitude, load_ratio,
    operating_reading, read_table, tone_on_reading, write_table)
from measure.transient import tone_phasor  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ("20e-3", "40e-3", "60e-3")
NOMINAL = "40e-3"
STOP = 10e-9


def frequency_name(ghz):
    return f"{ghz:g}e9"


def measure_point(run, ghz, level, temp_c):
    data = read_wrdata(run / f"detector_{frequency_name(ghz)}_{level}.txt")
    frequency = ghz * 1e9
    off = operating_reading(data)
    on, change = tone_on_reading(data, frequency, STOP, off)
    ratio = current_ratio(off, on)
    periods = round(READING_WINDOW * frequency)
    amplitude = 0.5 * sum(abs(tone_phasor(data["time"], data[side], frequency, STOP, periods))
                          for side in ("v(outp)", "v(outn)"))
    return off, ratio, change, amplitude, detector_k(ratio, temp_c, amplitude)


def write_typical(run, path):
    rows = {}
    for ghz in FREQUENCIES_GHZ:
        rows[ghz] = {"k": measure_point(run, ghz, NOMINAL, 27.0)[-1]}
    write_table(path, rows, f"benches/detector.py --table from the detector bench at tt, {NOMINAL} V a side")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    typical = read_table(ROOT / "data" / "detector_k.csv")

    errors = []
    for ghz in FREQUENCIES_GHZ:
        tag = f"{ghz:g}".replace(".", "p")
        for level in LEVELS:
            off, ratio, change, amplitude, k = measure_point(run, ghz, level, temp_c)
            error_db = 20.0 * math.log10(k / typical[ghz]["k"])
            label = f"{tag}_{float(level) * 1e3:g}mv"
            print(f"detector_drop_off_mv_{label} = {(off.te - off.det) * 1e3:.6g}")
            print(f"mismatch_off_{label} = {load_ratio(off):.6g}")
            print(f"ratio_{label} = {ratio:.6g}")
            print(f"settling_db_{label} = {change:.3g}")
            print(f"amplitude_mv_{label} = {amplitude * 1e3:.6g}")
            print(f"k_{label} = {k:.6g}")
            print(f"reading_error_db_{label} = {error_db:.6g}")
            if level == NOMINAL:
                errors.append(error_db)
    print(f"reading_error_db = {largest_magnitude(errors):.6g}")


if __name__ == "__main__":
    dispatch(sys.argv, main, write_typical)

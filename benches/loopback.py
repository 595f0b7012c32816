"""Test-mode gain estimate against the AC gain, at 57, 60.5 and 64 GHz."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.post import dispatch  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from measure.testmode import (  # noqa: E402
    FREQUENCIES_GHZ, coupler_ratio_db, current_ratio, estimate_gain_db, largest_magnitude,
    operating_reading, read_table, tone_on_reading, write_table)
from measure.transient import transducer_gain_db  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TONE_DBM = -10.0
STOP = 10e-9


def at_frequency(data, ghz):
    index = np.flatnonzero(np.isclose(data["frequency"], ghz * 1e9, rtol=0, atol=1e3))
    if index.size != 1:
        raise ValueError(f"the AC run has no single point at {ghz:g} GHz")
    return complex(data["v(outp)"][index[0]] - data["v(outn)"][index[0]])


def coupler_ratios(run):
    normal = read_wrdata(run / "loopback_ac_normal.txt")
    test = read_wrdata(run / "loopback_ac_test.txt")
    return {ghz: coupler_ratio_db(at_frequency(test, ghz), at_frequency(normal, ghz))
            for ghz in FREQUENCIES_GHZ}


def write_typical(run, path):
    rows = {ghz: {"coupler_db": ratio} for ghz, ratio in coupler_ratios(run).items()}
    write_table(path, rows, "benches/loopback.py --table from the loopback bench at tt, rfin open")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    coupler = read_table(ROOT / "data" / "coupler_table.csv")
    detector = read_table(ROOT / "data" / "detector_k.csv")
    normal = read_wrdata(run / "loopback_ac_normal.txt")
    here = coupler_ratios(run)

    errors = []
    for ghz in FREQUENCIES_GHZ:
        tag = f"{ghz:g}".replace(".", "p")
        data = read_wrdata(run / f"loopback_tone_{ghz:g}e9.txt")
        off = operating_reading(data)
        on, change = tone_on_reading(data, ghz * 1e9, STOP, off)
        ratio = current_ratio(off, on)
        estimate = estimate_gain_db(ratio, temp_c, detector[ghz]["k"], TONE_DBM,
                                    coupler[ghz]["coupler_db"])
        actual = transducer_gain_db(abs(at_frequency(normal, ghz)), 1.0)
        print(f"te_off_v_{tag} = {off.te:.6g}")
        print(f"detector_drop_off_mv_{tag} = {(off.te - off.det) * 1e3:.6g}")
        print(f"replica_drop_off_mv_{tag} = {(off.te - off.detref) * 1e3:.6g}")
        print(f"detector_drop_on_mv_{tag} = {(on.te - on.det) * 1e3:.6g}")
        print(f"replica_drop_on_mv_{tag} = {(on.te - on.detref) * 1e3:.6g}")
        print(f"ratio_{tag} = {ratio:.6g}")
        print(f"settling_db_{tag} = {change:.3g}")
        print(f"coupler_drift_db_{tag} = {here[ghz] - coupler[ghz]['coupler_db']:.6g}")
        print(f"ac_gain_db_{tag} = {actual:.6g}")
        print(f"estimate_db_{tag} = {estimate:.6g}")
        print(f"error_db_{tag} = {estimate - actual:.6g}")
        errors.append(estimate - actual)
    print(f"gain_error_db = {largest_magnitude(errors):.6g}")


if __name__ == "__main__":
    dispatch(sys.argv, main, write_typical)

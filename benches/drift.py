"""Test-mode gain error with one condition moved between the tester's readings."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.spicedata import read_wrdata  # noqa: E402
from measure.testmode import (  # noqa: E402
    FREQUENCIES_GHZ, Reading, current_ratio, estimate_gain_db, largest_magnitude, load_ratio,
    operating_reading, read_table, tone_on_reading)
from measure.transient import transducer_gain_db  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TONE_DBM = -10.0
STOP = 10e-9
HOT_K = 10.0
TE_STEP_V = 10e-3
# 0.1 K on the pair raises its current by about 0.4 percent at 85 C
WARM_PAIR_LEAST = 1e-3
LOAD_RUNS = ("load_high", "load_low")


def differential(data, ghz):
    index = np.flatnonzero(np.isclose(data["frequency"], ghz * 1e9, rtol=0, atol=1e3))
    if index.size != 1:
        raise ValueError(f"{data.source} has no single point at {ghz:g} GHz")
    return complex(data["v(outp)"][index[0]] - data["v(outn)"][index[0]])


def ac_gain_db(data, ghz):
    return transducer_gain_db(abs(differential(data, ghz)), 1.0)


def die_temperature(data):
    """The one temperature that a run saw, from its dietemp vector."""
    values = np.real(np.asarray(data["v(dietemp)"]))
    if np.ptp(values) > 1e-6:
        raise ValueError(f"{data.source}: the die temperature moved within the run")
    return float(values[0])


def expect_temperature(data, temp_c):
    seen = die_temperature(data)
    if abs(seen - temp_c) > 1e-6:
        raise ValueError(f"{data.source} ran at {seen:g} C, not at {temp_c:g} C")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    hot_c = temp_c + HOT_K
    coupler = read_table(ROOT / "data" / "coupler_table.csv")
    detector = read_table(ROOT / "data" / "detector_k.csv")

    # REFERENCE GAINS
    ac = {name: read_wrdata(run / f"drift_ac_{name}.txt") for name in ("nominal", "hot", *LOAD_RUNS)}
    for name, data in ac.items():
        expect_temperature(data, hot_c if name == "hot" else temp_c)
    for ghz in FREQUENCIES_GHZ:
        high, nominal, low = (ac_gain_db(ac[name], ghz) for name in ("load_high", "nominal", "load_low"))
        if not high > nominal > low:
            raise ValueError(f"at {ghz:g} GHz the load runs do not order their gains: "
                             f"{high:.4g}, {nominal:.4g} and {low:.4g} dB for 120, 100 and 80 ohm")

    errors = {}
    for ghz in FREQUENCIES_GHZ:
        tag = f"{ghz:g}".replace(".", "p")
        frequency = ghz * 1e9
        runs = {name: read_wrdata(run / f"drift_{name}_{ghz:g}e9.txt")
                for name in ("nominal", "hot", "te_high", "warm_pair", *LOAD_RUNS)}
        for name, data in runs.items():
            expect_temperature(data, hot_c if name == "hot" else temp_c)

        # READINGS OF EACH RUN
        off = {name: operating_reading(data) for name, data in runs.items()}
        on = {}
        for name, data in runs.items():
            on[name], change = tone_on_reading(data, frequency, STOP, off[name])
            print(f"settling_db_{name}_{tag} = {change:.3g}")

        # CHECKS THAT EACH RUN SAW ITS CHANGE
        te_step = off["te_high"].te - off["nominal"].te
        if abs(te_step - TE_STEP_V) > 0.05 * TE_STEP_V:
            raise ValueError(f"at {ghz:g} GHz the te run moved te by {te_step * 1e3:.4g} mV, "
                             f"not {TE_STEP_V * 1e3:g} mV")
        warming = load_ratio(off["warm_pair"]) / load_ratio(off["nominal"]) - 1.0
        if warming < WARM_PAIR_LEAST:
            raise ValueError(f"at {ghz:g} GHz the warm pair changed the detector current by "
                             f"{warming * 100:.3g} percent, so its dtemp did not take")
        print(f"te_step_mv_{tag} = {te_step * 1e3:.6g}")
        print(f"warm_pair_current_pct_{tag} = {warming * 100:.4g}")

        # CASES
        # The die temperature case reads VT and the AC gain at the tone-on temperature.
        # The te step within a state takes te from its own reading before the step.
        # The load cases are held to the gain in the specified 100 ohm load.
        cases = {
            "baseline": (off["nominal"], on["nominal"], temp_c, ac["nominal"]),
            "temperature": (off["nominal"], on["hot"], hot_c, ac["hot"]),
            "te_between_states": (off["nominal"], on["te_high"], temp_c, ac["nominal"]),
            "warm_pair": (off["warm_pair"], on["warm_pair"], temp_c, ac["nominal"]),
            "te_within_state": (off["nominal"],
                                Reading(on["nominal"].te, on["te_high"].det, on["te_high"].detref),
                                temp_c, ac["nominal"]),
            "load_high": (off["load_high"], on["load_high"], temp_c, ac["nominal"]),
            "load_low": (off["load_low"], on["load_low"], temp_c, ac["nominal"]),
        }
        here = {}
        for case, (before, after, vt_temp_c, reference) in cases.items():
            ratio = current_ratio(before, after)
            estimate = estimate_gain_db(ratio, vt_temp_c, detector[ghz]["k"], TONE_DBM,
                                        coupler[ghz]["coupler_db"])
            here[case] = estimate - ac_gain_db(reference, ghz)
            print(f"ratio_{case}_{tag} = {ratio:.6g}")
            print(f"error_db_{case}_{tag} = {here[case]:.6g}")
            print(f"shift_db_{case}_{tag} = {here[case] - here['baseline']:.4g}")
            errors.setdefault(case, []).append(here[case])
        for name in ("hot", *LOAD_RUNS):
            print(f"ac_gain_db_{name}_{tag} = {ac_gain_db(ac[name], ghz):.6g}")
        print(f"ac_gain_db_nominal_{tag} = {ac_gain_db(ac['nominal'], ghz):.6g}")

    for case, values in errors.items():
        print(f"error_db_{case} = {largest_magnitude(values):.6g}")


if __name__ == "__main__":
    main()

import csv
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import constants, optimize, special

from . import _checks
from .transient import period_mean

FREQUENCIES_GHZ = (57.0, 60.5, 64.0)
FREQUENCY_COLUMN = "freq_ghz"
DIFFERENTIAL_LOAD_OHMS = 100.0
PIN_VECTORS = ("v(te)", "v(det)", "v(detref)")
READING_WINDOW = 1e-9
# det settles with about 0.9 ns and the detector pair's self-heating follows over
# a few ns, so each tone-on reading is held against one taken 2 ns earlier.
SETTLING_LOOKBACK = 2e-9
SETTLED_DB = 0.05


def i0_inverse(ratio):
    """x >= 0 with I0(x) = ratio."""
    ratio = _checks.finite_scalar(ratio, "ratio")
    if ratio < 1.0:
        raise ValueError(f"I0 is never below 1, so the ratio {ratio!r} has no inverse")
    if ratio == 1.0:
        return 0.0

    # Solved on log I0 = log(i0e) + x, which neither overflows nor flattens.
    target = math.log(ratio)

    def mismatch(x):
        return math.log(special.i0e(x)) + x - target

    upper = 2.0 * math.sqrt(ratio - 1.0)  # I0(x) > 1 + x^2/4
    return float(optimize.brentq(mismatch, 0.0, upper, xtol=1e-300, rtol=4 * np.finfo(float).eps))


def thermal_voltage(temp_c):
    temp_c = _checks.finite_scalar(temp_c, "temp_c")
    kelvin = temp_c + constants.zero_Celsius
    if kelvin <= 0.0:
        raise ValueError(f"temperature {temp_c!r} C is at or below absolute zero")
    return constants.k * kelvin / constants.e


def output_amplitude(ratio, temp_c, k):
    """Tone amplitude on each output side from the detector current ratio."""
    k = _checks.positive_scalar(k, "k")
    return thermal_voltage(temp_c) * i0_inverse(ratio) / k


def detector_k(ratio, temp_c, amplitude):
    """The constant k that maps a known amplitude a side to its detector ratio."""
    amplitude = _checks.positive_scalar(amplitude, "amplitude")
    return thermal_voltage(temp_c) * i0_inverse(ratio) / amplitude


def coupler_ratio_db(vout_test, vout_normal):
    """Tone from tx against a 50 ohm source of the same EMF at rfin, in dB."""
    test = abs(complex(vout_test))
    normal = abs(complex(vout_normal))
    for name, value in (("vout_test", test), ("vout_normal", normal)):
        if not math.isfinite(value) or value == 0.0:
            raise ValueError(f"{name} must be finite and non-zero, got {value!r}")
    return 20.0 * math.log10(test / normal)


def estimate_gain_db(ratio, temp_c, k, tone_dbm, coupler_db):
    """Test-mode gain: differential output power over the coupled input power."""
    tone_dbm = _checks.finite_scalar(tone_dbm, "tone_dbm")
    coupler_db = _checks.finite_scalar(coupler_db, "coupler_db")
    amplitude = output_amplitude(ratio, temp_c, k)
    if amplitude == 0.0:
        raise ValueError("the detector ratio is exactly 1, so no output tone was seen")
    output_watts = (2.0 * amplitude) ** 2 / (2.0 * DIFFERENTIAL_LOAD_OHMS)
    output_dbm = 10.0 * math.log10(output_watts / 1e-3)
    return output_dbm - (tone_dbm + coupler_db)


# TESTER READINGS

class Reading(NamedTuple):
    """Pin voltages of one tester state, as a voltmeter reads them."""
    te: float
    det: float
    detref: float


def load_ratio(reading):
    """Detector over replica current, from the drops across their equal loads."""
    te = _checks.finite_scalar(reading.te, "te")
    detector_drop = te - _checks.finite_scalar(reading.det, "det")
    replica_drop = te - _checks.finite_scalar(reading.detref, "detref")
    for name, drop in (("te - det", detector_drop), ("te - detref", replica_drop)):
        if drop <= 0.0:
            raise ValueError(f"{name} is {drop:.6g} V, but the drop across a detector load must be positive")
    return detector_drop / replica_drop


def current_ratio(off, on):
    """Tone-on over tone-off detector current, each against its own replica."""
    return load_ratio(on) / load_ratio(off)


def _vector(data, name):
    try:
        return data[name]
    except KeyError:
        raise ValueError(f"the transient has no vector {name!r}") from None


def operating_reading(data):
    """The reading at t = 0 of a transient, which starts from the operating point."""
    time, *pins = (_vector(data, name) for name in ("time", *PIN_VECTORS))
    time = _checks.increasing_axis(time, "time")
    if time[0] != 0.0:
        raise ValueError(f"the transient starts at {time[0]:.6g} s, not at its operating point")
    values = [_checks.matching_pair(time, "time", pin, name)[1][0] for pin, name in zip(pins, PIN_VECTORS)]
    return Reading(*(float(value) for value in values))


def settled_reading(data, freq, t_stop, periods):
    """Each pin averaged over whole tone periods ending at t_stop, as a DC voltmeter reads it."""
    time = _vector(data, "time")
    return Reading(*(period_mean(time, _vector(data, name), freq, t_stop, periods) for name in PIN_VECTORS))


def settling_db(off, earlier, later):
    """Change of the estimated tone amplitude from one tone-on reading to a later one, in dB."""
    before = i0_inverse(current_ratio(off, earlier))
    after = i0_inverse(current_ratio(off, later))
    if before == 0.0 or after == 0.0:
        raise ValueError("a tone-on reading shows no tone, so its settling cannot be judged")
    return 20.0 * math.log10(after / before)


def tone_on_reading(data, freq, t_stop, off):
    """The reading over the last ns before t_stop, and its settling in dB, or an error if unsettled."""
    freq = _checks.positive_scalar(freq, "freq")
    periods = max(1, round(READING_WINDOW * freq))
    later = settled_reading(data, freq, t_stop, periods)
    earlier = settled_reading(data, freq, t_stop - SETTLING_LOOKBACK, periods)
    change = settling_db(off, earlier, later)
    if abs(change) > SETTLED_DB:
        raise ValueError(
            f"at {freq / 1e9:g} GHz the tone estimate moved {change:.3g} dB in the last "
            f"{SETTLING_LOOKBACK * 1e9:g} ns before {t_stop * 1e9:g} ns, more than {SETTLED_DB} dB"
        )
    return later, change


def largest_magnitude(values):
    """Largest absolute value of a set of errors."""
    values = _checks.finite_array(None if values is None else list(values), "values")
    return float(np.max(np.abs(values)))


# FREQUENCY TABLES

def _frequency_key(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{where}: frequency {text!r} is not a number") from None
    for known in FREQUENCIES_GHZ:
        if math.isclose(value, known, rel_tol=0.0, abs_tol=1e-6):
            return known
    raise ValueError(
        f"{where}: frequency {text!r} GHz is not one of {', '.join(f'{f:g}' for f in FREQUENCIES_GHZ)}"
    )


def _column_names(names, where):
    names = [str(name).strip() for name in names]
    if not names:
        raise ValueError(f"{where}: no value columns")
    for name in names:
        if not name or name == FREQUENCY_COLUMN or any(c in name for c in ",#\n\r"):
            raise ValueError(f"{where}: bad column name {name!r}")
    if len(set(names)) != len(names):
        raise ValueError(f"{where}: duplicate column names {names}")
    return names


def write_table(path, rows, generator):
    """Write {freq_ghz: {column: value}} for the three table frequencies."""
    generator = str(generator).strip()
    if not generator or "\n" in generator or "\r" in generator:
        raise ValueError(f"generator must be one non-empty line, got {generator!r}")
    if not isinstance(rows, dict):
        raise ValueError("rows must map frequency in GHz to a dict of column values")

    table = {}
    for frequency, values in rows.items():
        key = _frequency_key(frequency, "rows")
        if key in table:
            raise ValueError(f"rows: frequency {key:g} GHz given twice")
        if not isinstance(values, dict):
            raise ValueError(f"rows: the entry for {key:g} GHz must be a dict")
        table[key] = values
    missing = [f for f in FREQUENCIES_GHZ if f not in table]
    if missing:
        raise ValueError(f"rows: no entry for {', '.join(f'{f:g}' for f in missing)} GHz")

    columns = _column_names(list(table[FREQUENCIES_GHZ[0]].keys()), "rows")
    lines = [[FREQUENCY_COLUMN, *columns]]
    for frequency in FREQUENCIES_GHZ:
        values = table[frequency]
        if sorted(values.keys()) != sorted(columns):
            raise ValueError(f"rows: {frequency:g} GHz has columns {list(values)}, expected {columns}")
        numbers = [_checks.finite_scalar(values[c], f"{c} at {frequency:g} GHz") for c in columns]
        lines.append([f"{frequency:g}", *(repr(n) for n in numbers)])

    path = Path(path)
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by {generator}; do not edit\n")
        csv.writer(stream, lineterminator="\n").writerows(lines)


def read_table(path):
    """Read a table written by write_table into {freq_ghz: {column: value}}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"table {path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by ") or not lines[0].endswith("; do not edit"):
        raise ValueError(f"{path}: the first line must be '# generated by <generator>; do not edit'")

    records = [(number, row) for number, row in enumerate(csv.reader(lines[1:]), 2) if row]
    if not records:
        raise ValueError(f"{path}: no column header")
    header_line, header = records[0]
    if not header or header[0].strip() != FREQUENCY_COLUMN:
        raise ValueError(f"{path}: line {header_line} must start with {FREQUENCY_COLUMN}")
    columns = _column_names(header[1:], f"{path}: line {header_line}")

    table = {}
    for number, row in records[1:]:
        where = f"{path}: line {number}"
        if len(row) != len(header):
            raise ValueError(f"{where} has {len(row)} fields, the header has {len(header)}")
        key = _frequency_key(row[0].strip(), where)
        if key in table:
            raise ValueError(f"{where}: frequency {key:g} GHz appears twice")
        table[key] = {column: _checks.parse_finite(text, f"{where}: {column}")
                      for column, text in zip(columns, row[1:])}

    missing = [f for f in FREQUENCIES_GHZ if f not in table]
    if missing:
        raise ValueError(f"{path}: no row for {', '.join(f'{f:g}' for f in missing)} GHz")
    return {frequency: table[frequency] for frequency in FREQUENCIES_GHZ}

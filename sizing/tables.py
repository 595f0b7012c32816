import csv
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing"
BUILD = ROOT / "build" / "sizing"

K_BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0

DECKS = {
    "npn_sweep.sp": ("typ", (27.0, 85.0)),
    "npn_sweep_wcs.sp": ("wcs", (85.0,)),
}
NX_VALUES = (2, 4, 6, 8, 10)
AC_FREQUENCIES = (1e9, 20e9, 57e9, 60.5e9, 64e9)
NOISE_FREQUENCIES = (57e9, 60.5e9, 64e9)
NOISE_SOURCES = 7
FT_FREQUENCY = 20e9

# psp103_nqs carries the RF MOS model types, which the netlist library also declares
OSDI_LIBRARIES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


def frequency_tag(frequency):
    return f"{frequency / 1e9:g}".replace(".", "p")


COLUMNS = ["nx", "density_ma", "ic_ma", "vbe_v", "gm_ms", "gm_over_ic", "ft_ghz",
           "cpi_ff", "cmu_ff"]
for _f in (20e9, 57e9, 60.5e9, 64e9):
    COLUMNS += [f"{name}_{frequency_tag(_f)}" for name in
                ("y11_re", "y11_im", "y12_re", "y12_im", "y21_re", "y21_im", "y22_re", "y22_im")]
for _f in NOISE_FREQUENCIES:
    COLUMNS += [f"{name}_{frequency_tag(_f)}" for name in
                ("nfmin_db", "rn_ohm", "zopt_re", "zopt_im")]


class SweepError(RuntimeError):
    pass


def spiceinit(pdk_root=None):
    """The run folder's .spiceinit, with the kit found through PDK_ROOT."""
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    ngspice = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = ngspice / "models"
    libraries = [ngspice / "osdi" / name for name in OSDI_LIBRARIES]
    for needed in [models / "cornerHBT.lib"] + libraries:
        if not needed.is_file():
            raise SweepError(f"{needed} is missing, check PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck",
             f"setcs sourcepath = ( $sourcepath {models} )"]
    lines += [f"osdi '{library}'" for library in libraries]
    return "\n".join(lines) + "\n"


# NOISE PARAMETERS

def noise_figure_factor(inoise, resistance):
    """Noise factor from the input-referred noise of a noiseless source resistance."""
    return 1.0 + inoise ** 2 / (4.0 * K_BOLTZMANN * T_REFERENCE * resistance)


def noise_parameters(source_impedances, factors, tolerance=1e-4):
    """Least-squares fit of F = Fmin + Rn/Gs |Ys - Yopt|^2, returns (Fmin, Rn, Zopt)."""
    zs = np.asarray(source_impedances, dtype=complex)
    factors = np.asarray(factors, dtype=float)
    if zs.shape != factors.shape or zs.size < 4:
        raise ValueError("noise fit needs at least four source impedances")
    ys = 1.0 / zs
    gs, bs = ys.real, ys.imag
    if np.any(gs <= 0):
        raise ValueError("noise fit needs passive source impedances")

    # F = A + B (Gs^2 + Bs^2)/Gs + C/Gs + D Bs/Gs, linear in A to D
    basis = np.column_stack([np.ones_like(gs), (gs ** 2 + bs ** 2) / gs, 1.0 / gs, bs / gs])
    coefficients, *_ = np.linalg.lstsq(basis, factors, rcond=None)
    a, b, c, d = coefficients
    residual = np.max(np.abs(basis @ coefficients - factors) / factors)
    if residual > tolerance:
        raise ValueError(f"noise fit residual {residual:.2e} above {tolerance:.0e}")
    if b <= 0:
        raise ValueError(f"noise fit gives Rn = {b:.3g} ohm")

    rn = b
    b_opt = -d / (2.0 * rn)
    g_opt_squared = c / rn - b_opt ** 2
    if g_opt_squared <= 0:
        raise ValueError("noise fit gives no passive optimum source")
    g_opt = math.sqrt(g_opt_squared)
    f_min = a + 2.0 * rn * g_opt
    return f_min, rn, 1.0 / complex(g_opt, b_opt)


# LOG PARSING

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_CHATTER_OUT = [re.compile(p) for p in (
    r"^$",
    r"^Note: No compatibility mode selected!$",
    r"^Circuit: .*$",
    r"^Reset re-loads circuit .*$",
    r"^Using SPARSE 1\.3 as Direct Linear Solver$",
    r"^No\. of Data Rows : \d+$",
    rf"^vbt\s+=\s+{_NUMBER}$",
    rf"^ Reference value :\s+{_NUMBER}$",
    r"^Note: Simulation executed from \.control section $",
)]
# Nearly every operating point of the self-heating model, at both temperatures,
# fails its plain Newton start and is recovered by gmin stepping, so these lines
# are accepted. A stepping that does not complete is not.
_CHATTER_ERR = [re.compile(p) for p in (
    r"^$",
    r"^The temperature limiting function received NaN\.$",
    r"^Please check your power dissipation and improve your heat sink Rth!$",
    r"^\s+This message will be shown only once\.$",
    r"^Note: Starting dynamic gmin stepping$",
    r"^Note: Dynamic gmin stepping completed$",
    r"^Warning: singular matrix:\s+check nodes? \S+( and \S+)?$",
)]
_ANALYSIS = re.compile(rf"^Doing analysis at TEMP = ({_NUMBER}) and TNOM = 27\.000000$")
_ROW = re.compile(r"^(point|yparam|noise|done) (.*)$")
_ROW_KEYS = {
    "point": {"corner", "temp", "nx", "density", "ic", "vbe"},
    "yparam": {"corner", "temp", "nx", "density", "freq", "y11r", "y11i", "y12r", "y12i",
               "y21r", "y21i", "y22r", "y22i"},
    "noise": {"corner", "temp", "nx", "density", "freq", "rs", "ls", "cs", "inoise"},
    "done": {"corner"},
}


def _fields(kind, text, line_number):
    fields = {}
    for item in text.split():
        key, separator, value = item.partition("=")
        if not separator or key in fields:
            raise SweepError(f"line {line_number}: garbled field {item!r}")
        fields[key] = value
    if set(fields) != _ROW_KEYS[kind]:
        raise SweepError(f"line {line_number}: {kind} row has fields {sorted(fields)}")
    for key, value in fields.items():
        if key == "corner":
            continue
        if not re.fullmatch(_NUMBER, value):
            raise SweepError(f"line {line_number}: {key}={value!r} is not a number")
        fields[key] = float(value)
        if not math.isfinite(fields[key]):
            raise SweepError(f"line {line_number}: {key} is not finite")
    return fields


def parse_log(stdout, stderr, corner, temperatures):
    """Strict reading of one sweep log into points keyed by (temp, nx, density)."""
    for line_number, line in enumerate(stderr.splitlines(), 1):
        if not any(p.match(line) for p in _CHATTER_ERR):
            raise SweepError(f"stderr line {line_number}: unexpected {line!r}")
    if stderr.count("Starting dynamic gmin stepping") != stderr.count("gmin stepping completed"):
        raise SweepError("a gmin stepping did not complete")

    points = {}
    analysis_temp = None
    done = False
    for line_number, line in enumerate(stdout.splitlines(), 1):
        match = _ANALYSIS.match(line)
        if match:
            analysis_temp = float(match.group(1))
            continue
        match = _ROW.match(line)
        if not match:
            if any(p.match(line) for p in _CHATTER_OUT):
                continue
            raise SweepError(f"stdout line {line_number}: unexpected {line!r}")
        if done:
            raise SweepError(f"line {line_number}: data after the end marker")
        kind = match.group(1)
        fields = _fields(kind, match.group(2), line_number)
        if fields["corner"] != corner:
            raise SweepError(f"line {line_number}: corner {fields['corner']}, expected {corner}")
        if kind == "done":
            done = True
            continue
        if analysis_temp is None or abs(analysis_temp - fields["temp"]) > 1e-9:
            raise SweepError(f"line {line_number}: row at {fields['temp']} C follows an "
                             f"analysis at {analysis_temp} C")
        key = (fields["temp"], int(fields["nx"]), fields["density"])
        if kind == "point":
            if key in points:
                raise SweepError(f"line {line_number}: repeated point {key}")
            points[key] = {"point": fields, "yparam": {}, "noise": {}}
            continue
        if key not in points:
            raise SweepError(f"line {line_number}: {kind} row before its point {key}")
        if kind == "yparam":
            if fields["freq"] in points[key]["yparam"]:
                raise SweepError(f"line {line_number}: repeated yparam row at {fields['freq']:g} Hz")
            points[key]["yparam"][fields["freq"]] = fields
        else:
            points[key]["noise"].setdefault(fields["freq"], []).append(fields)
    if not done:
        raise SweepError(f"sweep {corner} has no end marker")

    _check_complete(points, temperatures)
    return points


def _check_complete(points, temperatures):
    densities = sorted({key[2] for key in points})
    if len(densities) < 8:
        raise SweepError(f"only {len(densities)} densities in the sweep")
    expected = {(t, nx, d) for t in temperatures for nx in NX_VALUES for d in densities}
    if set(points) != expected:
        missing = sorted(expected - set(points))
        raise SweepError(f"sweep points missing or unexpected: {missing[:4]}")
    for key, point in points.items():
        target = key[1] * key[2] * 1e-3
        if abs(point["point"]["ic"] / target - 1.0) > 0.01:
            raise SweepError(f"point {key}: IC {point['point']['ic']:.4g} A against {target:.4g} A")
        if set(point["yparam"]) != set(AC_FREQUENCIES):
            raise SweepError(f"point {key}: AC frequencies {sorted(point['yparam'])}")
        if set(point["noise"]) != set(NOISE_FREQUENCIES):
            raise SweepError(f"point {key}: noise frequencies {sorted(point['noise'])}")
        for rows in point["noise"].values():
            if len(rows) != NOISE_SOURCES:
                raise SweepError(f"point {key}: {len(rows)} noise sources")


# DERIVED QUANTITIES

def _admittances(row):
    return (complex(row["y11r"], row["y11i"]), complex(row["y12r"], row["y12i"]),
            complex(row["y21r"], row["y21i"]), complex(row["y22r"], row["y22i"]))


def source_impedance(row):
    omega = 2.0 * math.pi * row["freq"]
    return complex(row["rs"], omega * row["ls"] - 1.0 / (omega * row["cs"]))


def derive(point):
    ic = point["point"]["ic"]
    y11_low, _, y21_low, _ = _admittances(point["yparam"][1e9])
    y11_ft, y12_ft, y21_ft, _ = _admittances(point["yparam"][FT_FREQUENCY])
    omega_ft = 2.0 * math.pi * FT_FREQUENCY

    gm = y21_low.real
    record = {
        "nx": point["point"]["nx"],
        "density_ma": point["point"]["density"],
        "ic_ma": ic * 1e3,
        "vbe_v": point["point"]["vbe"],
        "gm_ms": gm * 1e3,
        "gm_over_ic": gm / ic,
        # |h21| falls at 20 dB per decade here, so fT = |h21| f
        "ft_ghz": abs(y21_ft / y11_ft) * FT_FREQUENCY / 1e9,
        "cpi_ff": (y11_ft + y12_ft).imag / omega_ft * 1e15,
        "cmu_ff": -y12_ft.imag / omega_ft * 1e15,
    }
    for frequency in (20e9, 57e9, 60.5e9, 64e9):
        tag = frequency_tag(frequency)
        for name, value in zip(("y11", "y12", "y21", "y22"), _admittances(point["yparam"][frequency])):
            record[f"{name}_re_{tag}"] = value.real
            record[f"{name}_im_{tag}"] = value.imag
    for frequency in NOISE_FREQUENCIES:
        rows = point["noise"][frequency]
        impedances = [source_impedance(row) for row in rows]
        factors = [noise_figure_factor(row["inoise"], row["rs"]) for row in rows]
        f_min, rn, z_opt = noise_parameters(impedances, factors)
        tag = frequency_tag(frequency)
        record[f"nfmin_db_{tag}"] = 10.0 * math.log10(f_min)
        record[f"rn_ohm_{tag}"] = rn
        record[f"zopt_re_{tag}"] = z_opt.real
        record[f"zopt_im_{tag}"] = z_opt.imag
    return record


# CSV TABLES

def table_path(corner, temperature, folder=BUILD):
    return Path(folder) / f"npn_{corner}_{temperature:g}.csv"


def write_table(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for record in records:
            writer.writerow([f"{record[name]:.9g}" for name in COLUMNS])


def read_table(path):
    """Rows of a sweep table as dicts of floats. Any garbled row raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, run sizing/tables.py first")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise SweepError(f"{path}: header does not match the sweep columns")
    records = []
    for line_number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise SweepError(f"{path}:{line_number}: {len(row)} fields, expected {len(COLUMNS)}")
        record = {}
        for name, text in zip(COLUMNS, row):
            if not re.fullmatch(_NUMBER, text.strip()):
                raise SweepError(f"{path}:{line_number}: {name}={text!r} is not a number")
            record[name] = float(text)
            if not math.isfinite(record[name]):
                raise SweepError(f"{path}:{line_number}: {name} is not finite")
        records.append(record)
    if not records:
        raise SweepError(f"{path}: no rows")
    return records


# RUN

def run_sweeps(run_folder):
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / ".spiceinit").write_text(spiceinit())
    environment = dict(os.environ, PDK="ihp-sg13g2")

    # one deck at a time, each single-threaded
    logs = {}
    for deck in DECKS:
        stdout_path = run_folder / f"{Path(deck).stem}.log"
        stderr_path = run_folder / f"{Path(deck).stem}.err"
        with open(stdout_path, "w") as stdout, open(stderr_path, "w") as stderr:
            code = subprocess.run(["ngspice", "-b", str(SIZING / deck)], cwd=run_folder,
                                  env=environment, stdout=stdout, stderr=stderr,
                                  timeout=1800).returncode
        if code != 0:
            raise SweepError(f"ngspice exited with {code} on {deck}, see {run_folder}")
        logs[deck] = (stdout_path.read_text(), stderr_path.read_text())
    return logs


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    logs = run_sweeps(BUILD / "run")

    for deck, (corner, temperatures) in DECKS.items():
        points = parse_log(*logs[deck], corner, temperatures)
        for temperature in temperatures:
            keys = sorted(k for k in points if k[0] == temperature)
            records = [derive(points[k]) for k in keys]
            path = table_path(corner, temperature)
            write_table(path, records)
            print(f"{path.relative_to(ROOT)}: {len(records)} points")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

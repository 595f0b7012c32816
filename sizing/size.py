import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402
from tables import NX_VALUES, SweepError, frequency_tag, read_table, table_path  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
BENCHES = ROOT / "benches"
BUILD = ROOT / "build" / "sizing"
LAYOUT = ROOT / "build" / "layout"     # written by make layout

# BAND AND TARGETS
SOURCE_RESISTANCE = 50.0
BAND_LOW = 57e9
BAND_CENTRE = 60.5e9
BAND_HIGH = 64e9
STABILITY_TOP = 100e9           # Rollett K is judged up to here
DESIGN_TABLE = ("wcs", 85.0)

# SIZING RULES
CASCODE_DENSITY = 0.25          # mA per Nx, 1 mA for each Nx = 4
CASCODE_DEVICES = 2
OUTPUT_DEVICES = 2
OUTPUT_NX = 4
FT_FRACTION = 0.8
COUPLING_RATIO = 4.0            # Cc against the Q3 input
CASCODE_BASE_CEILING = 100e-12
BALUN_RATIO = 4.0               # whole secondary over primary inductance
NX_MAX = 10


class SizingError(RuntimeError):
    pass


# SPICE TEXT

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
_SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


def spice_number(text):
    """Value of a SPICE number such as 225p, 11.7u or 1.5e-15. Units after the scale are refused."""
    match = _SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise SizingError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= _SCALE[match.group(2).lower()]
    return value


def _statements(text):
    statements = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            statements.append(line)
    return statements


def _tokens(statement):
    return re.findall(r"(?:[^\s{]|\{[^}]*\})+", statement)


def _global_statements(text):
    depth = 0
    for statement in _statements(text):
        keyword = statement.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0:
            yield statement


def _statement(text, name, source):
    found = [s for s in _statements(text) if s.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise SizingError(f"{source}: {len(found)} statements named {name}, expected one")
    return found[0]


_NAME = re.compile(r"[a-z_]\w*", re.I)


def parameter_value(text, parameters):
    """Value of a SPICE number, or of a braced product of numbers and parameter names."""
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    value = 1.0
    for factor in text[1:-1].split("*"):
        factor = factor.strip()
        if not _NAME.fullmatch(factor):
            value *= spice_number(factor)
        elif factor.lower() in parameters:
            value *= parameters[factor.lower()]
        else:
            raise SizingError(f"no .param gives {factor}")
    return value


def global_parameters(text, source, parameters=None):
    """Values of the .param lines outside any subcircuit, added to parameters."""
    parameters = {} if parameters is None else parameters
    for statement in _global_statements(text):
        if statement.split()[0].lower() != ".param":
            continue
        for token in _tokens(re.sub(r"\s*=\s*", "=", statement))[1:]:
            key, separator, value = token.partition("=")
            if not separator or not _NAME.fullmatch(key):
                raise SizingError(f"{source}: .param has {token!r}")
            if key.lower() in parameters:
                raise SizingError(f"{source}: .param sets {key} a second time")
            try:
                parameters[key.lower()] = parameter_value(value, parameters)
            except SizingError as error:
                raise SizingError(f"{source}: .param has {token!r} ({error})") from None
    return parameters


def instance_parameters(text, name, source="netlist", scope=None):
    """Parameters of one subcircuit instance, with lower-case names and values in SI.
    Braced values are resolved from scope, a dict of lower-case parameter names."""
    parameters = {}
    for token in _tokens(_statement(text, name, source))[1:]:
        key, separator, value = token.partition("=")
        if not separator:
            continue
        if key.lower() in parameters:
            raise SizingError(f"{source}: {name} sets {key} twice")
        try:
            parameters[key.lower()] = parameter_value(value, scope or {})
        except SizingError as error:
            raise SizingError(f"{source}: {name} has {token!r} ({error})") from None
    return parameters


def instance_parameter(text, name, key, source="netlist", scope=None):
    parameters = instance_parameters(text, name, source, scope)
    if key.lower() not in parameters:
        raise SizingError(f"{source}: {name} has no {key}")
    return parameters[key.lower()]


def element_value(text, name, source="netlist"):
    """Value of a two-terminal element such as 'lfeeda a na 6p'."""
    tokens = _statement(text, name, source).split()
    if len(tokens) != 4:
        raise SizingError(f"{source}: {name} is not a plain two-terminal element")
    try:
        return spice_number(tokens[3])
    except SizingError:
        raise SizingError(f"{source}: {name} has value {tokens[3]!r}") from None


# KIT

def cmim_constants(pdk_root=None):
    """Area and edge capacitance of cap_cmim at the typical corner, in F/um^2 and F/um."""
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    corner = (models / "cornerCAP.lib").read_text()
    section = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL", corner, re.M | re.S | re.I)
    area = section and re.search(r"^\.param cap_carea\s*=\s*(\S+)\s*$", section.group(1), re.M)
    model = re.search(r"^\.model cmim_core C \(.*\bCJSW=(\S+?)\)", (models / "capacitors_mod.lib")
                      .read_text(), re.M)
    if not area or not model:
        raise SizingError(f"cap_cmim constants not found under {models}")
    return spice_number(area.group(1)), spice_number(model.group(1))


def cmim_capacitance(width, length, constants):
    area, edge = constants
    w, l = width * 1e6, length * 1e6
    return area * w * l + edge * 2.0 * (w + l)


def cmim_side(capacitance, constants):
    """Side of a square cap_cmim of the given capacitance, in metres."""
    area, edge = constants
    side = (-4.0 * edge + math.sqrt(16.0 * edge ** 2 + 4.0 * area * capacitance)) / (2.0 * area)
    return side * 1e-6


# HAND FORMULAS

def omega(frequency):
    return 2.0 * math.pi * frequency


def resonant_inductance(frequency, capacitance):
    return 1.0 / (omega(frequency) ** 2 * capacitance)


def degeneration_for_resistance(resistance, ft):
    """Re Zin = gm Le / Cpi = wT Le."""
    return resistance / omega(ft)


def series_capacitance(first, second):
    return first * second / (first + second)


def pad_reactance(frequency, pad, resistance=SOURCE_RESISTANCE):
    """Reactance of the source behind its shunt pad capacitance, negative (capacitive)."""
    return (resistance / complex(1.0, omega(frequency) * pad * resistance)).imag


def input_loop_inductance(frequency, cin, cpi, pad):
    """Lg + Le that resonates the series loop source, pad, Cin, Lg, Cpi, Le."""
    w = omega(frequency)
    reactance = 1.0 / (w * cin) + 1.0 / (w * cpi) - pad_reactance(frequency, pad)
    return reactance / w


def interstage_inductance(capacitance, gm):
    """Middle node as a line section with sqrt(Lint / C) = 1/gm2."""
    return capacitance / gm ** 2


def cascode_base_limit(ft, gm, frequency, ceiling=CASCODE_BASE_CEILING):
    """Lb2 that keeps Re Ze2 = 1/gm2 - w^2 Lb2 / wT positive up to frequency."""
    return min(ceiling, omega(ft) / (gm * omega(frequency) ** 2))


def degeneration_for_transconductance(frequency, gm):
    """w Le3 = 1/gm3, so |Gm3| = gm3 / sqrt(2) and the gain follows gm3 only weakly."""
    return 1.0 / (omega(frequency) * gm)


def reflected_capacitance(per_side, ratio=BALUN_RATIO):
    """Two single-ended loads in series across the secondary, seen at the primary."""
    return ratio * per_side / 2.0


def capacitance_from_susceptance(susceptance, frequency):
    return susceptance / omega(frequency)


# TABLES

def _rows(records, nx):
    rows = sorted((r for r in records if round(r["nx"]) == nx), key=lambda r: r["density_ma"])
    if len(rows) < 3:
        raise SizingError(f"table has {len(rows)} rows at Nx = {nx}")
    densities = [r["density_ma"] for r in rows]
    if any(b <= a for a, b in zip(densities, densities[1:])):
        raise SizingError(f"table densities at Nx = {nx} repeat")
    return rows


def _along_density(rows, density, column):
    densities = [r["density_ma"] for r in rows]
    if not densities[0] <= density <= densities[-1]:
        raise SizingError(f"{density:.4g} mA per Nx is outside the table "
                          f"({densities[0]:.4g} to {densities[-1]:.4g})")
    for low, high in zip(rows, rows[1:]):
        if low["density_ma"] <= density <= high["density_ma"]:
            span = math.log(high["density_ma"] / low["density_ma"])
            weight = math.log(density / low["density_ma"]) / span
            return low[column] + weight * (high[column] - low[column])
    raise SizingError(f"no table interval holds {density:.4g} mA per Nx")


def at_density(records, nx, density, column):
    """Table value at a current density (log scale) and Nx (linear between table sizes)."""
    sizes = sorted({round(r["nx"]) for r in records})
    if nx in sizes:
        return _along_density(_rows(records, nx), density, column)
    below = [n for n in sizes if n < nx]
    above = [n for n in sizes if n > nx]
    if not below or not above:
        raise SizingError(f"Nx = {nx} is outside the table ({sizes[0]} to {sizes[-1]})")
    low, high = below[-1], above[0]
    low_value = _along_density(_rows(records, low), density, column)
    high_value = _along_density(_rows(records, high), density, column)
    return low_value + (nx - low) / (high - low) * (high_value - low_value)


def noise_optimum(records, nx, column):
    """Density of the lowest NFmin, from a parabola in log density through the best three."""
    rows = _rows(records, nx)
    values = [r[column] for r in rows]
    best = min(range(len(values)), key=values.__getitem__)
    if best == 0 or best == len(rows) - 1:
        raise SizingError(f"NFmin at Nx = {nx} is lowest at the edge of the sweep")
    x0, x1, x2 = (math.log(rows[i]["density_ma"]) for i in (best - 1, best, best + 1))
    y0, y1, y2 = values[best - 1:best + 2]
    numerator = (x1 - x0) ** 2 * (y1 - y2) - (x1 - x2) ** 2 * (y1 - y0)
    denominator = (x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0)
    if denominator == 0:
        raise SizingError(f"NFmin at Nx = {nx} is flat about its minimum")
    return math.exp(x1 - 0.5 * numerator / denominator)


def input_device(records, frequency, resistance=SOURCE_RESISTANCE):
    """Nx whose Re Zopt at its own noise optimum lies nearest the source resistance."""
    tag = frequency_tag(frequency)
    candidates = []
    for nx in sorted({round(r["nx"]) for r in records}):
        density = noise_optimum(records, nx, f"nfmin_db_{tag}")
        real = at_density(records, nx, density, f"zopt_re_{tag}")
        candidates.append((abs(real - resistance), nx, density))
    _, nx, density = min(candidates)
    return nx, density


def ft_knee(records, nx, fraction=FT_FRACTION):
    """Lowest density at which fT reaches the fraction of its peak."""
    rows = _rows(records, nx)
    target = fraction * max(r["ft_ghz"] for r in rows)
    for index, row in enumerate(rows):
        if row["ft_ghz"] >= target:
            break
    if index == 0:
        raise SizingError(f"fT at Nx = {nx} is above {fraction:g} of its peak at the lowest density")
    low, high = rows[index - 1], rows[index]
    weight = (target - low["ft_ghz"]) / (high["ft_ghz"] - low["ft_ghz"])
    return math.exp(math.log(low["density_ma"])
                    + weight * math.log(high["density_ma"] / low["density_ma"]))


def cascode_nx(current_ma, density=CASCODE_DENSITY, devices=CASCODE_DEVICES, nx_max=NX_MAX):
    nx = round(current_ma / density / devices)
    if not 1 <= nx <= nx_max:
        raise SizingError(f"cascode needs Nx = {nx} a device for {current_ma:.3g} mA")
    return nx


def load_tables(folder=BUILD):
    wanted = [("typ", 27.0), ("typ", 85.0), ("wcs", 85.0)]
    if any(not table_path(c, t, folder).is_file() for c, t in wanted):
        print("device tables missing, running sizing/tables.py", flush=True)
        if tables.main() != 0:
            raise SizingError("sizing/tables.py failed")
    loaded = {}
    for corner, temperature in wanted:
        records = read_table(table_path(corner, temperature, folder))
        for nx in NX_VALUES:
            if len(_rows(records, nx)) < 8:
                path = table_path(corner, temperature, folder)
                raise SizingError(f"{path}: too few rows at Nx = {nx}")
        loaded[(corner, temperature)] = records
    return loaded


# NETLIST

def _read(path):
    if not path.is_file():
        raise SizingError(f"{path} is missing")
    return path.read_text()


WINDINGS = (("lg", "xlg", "l"), ("le1", "xle1", "l"), ("lint", "xlint", "l"), ("lb2", "xlb2", "l"),
            ("ld1", "xld1", "l"), ("le3", "xle3", "l"))
SOLVED = "balun_em.sp"  # the balun's windings and couplings, from the EM solve of its drawing


def _included(statement, path):
    """File named by an include line, found from the including file's folder as ngspice does."""
    tokens = statement.split()
    if len(tokens) != 2:
        raise SizingError(f"{path.name}: {statement!r} is not a single include")
    included = (path.parent / tokens[1].strip("'\"")).resolve()
    if not included.is_file():
        hint = ", run make layout" if LAYOUT in included.parents else ""
        raise SizingError(f"{path.name} includes {included}, which is missing{hint}")
    return included


def netlist_parameters(path, text=None):
    """Parameters seen inside the subcircuit of a netlist file. They come from its .param
    lines, from those of the files it includes and from the defaults on its .subckt line."""
    text = _read(path) if text is None else text
    parameters, depth = {}, 0
    for statement in _statements(text):
        keyword = statement.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1:
                parameters.update(instance_parameters(statement, ".subckt", path.name, parameters))
        elif keyword == ".ends":
            depth -= 1
        elif depth > 1:
            continue
        elif keyword in (".include", ".inc"):
            included = _included(statement, path)
            global_parameters(included.read_text(), included.name, parameters)
        elif keyword == ".param":
            global_parameters(statement, path.name, parameters)
    return parameters


def coil_values(path):
    """Inductance and feed of every coil and of the balun primary, and the balun k."""
    text = _read(path)
    parameters = netlist_parameters(path, text)
    values, feeds = {}, {}
    for key, name, inductance in WINDINGS:
        values[key] = instance_parameter(text, name, inductance, path.name, parameters)
        feeds[key] = instance_parameter(text, name, "feed", path.name, parameters)
    solved = global_parameters(_read(path.parent / SOLVED), SOLVED)
    for key, name in (("lp", "balun_lp"), ("k", "balun_k")):
        if name not in solved:
            raise SizingError(f"{SOLVED} gives no {name}")
        values[key] = solved[name]
    feeds["lp"] = instance_parameter(text, "xbalun", "feed", path.name, parameters)
    values["feeds"] = feeds
    return values


def netlist_values(netlist=NETLIST, benches=BENCHES, constants=None):
    if constants is None:
        constants = cmim_constants()
    core = _read(netlist / "lna_core.sp")
    stage1, stage2 = _read(netlist / "stage1.sp"), _read(netlist / "stage2.sp")
    detector, bench = _read(netlist / "detector.sp"), _read(benches / "sparams.sp")

    # Each coil has a feed at both ends, and so has the balun primary. The feeds are
    # the drawn ones, from the .param lines that make layout writes for coils.sp.
    values = coil_values(netlist / "coils.sp")

    def cmim(text, name, source):
        return cmim_capacitance(instance_parameter(text, name, "w", source),
                                instance_parameter(text, name, "l", source), constants)

    values["cin"] = cmim(core, "xcin", "lna_core.sp")
    values["cc"] = cmim(stage2, "xcc", "stage2.sp")
    values["detector_coupling"] = cmim(detector, "xcdp", "detector.sp")
    if abs(cmim(detector, "xcdn", "detector.sp") / values["detector_coupling"] - 1.0) > 1e-9:
        raise SizingError("detector.sp: xcdp and xcdn differ")

    values["q1_nx"] = round(instance_parameter(stage1, "xq1", "nx", "stage1.sp"))
    values["q2_nx"] = [round(instance_parameter(stage1, n, "nx", "stage1.sp")) for n in ("xq2a", "xq2b")]
    values["q3_nx"] = [round(instance_parameter(stage2, n, "nx", "stage2.sp")) for n in ("xq3a", "xq3b")]
    values["detector_nx"] = round(instance_parameter(detector, "xqdp", "nx", "detector.sp"))

    values["ct"] = cmim(stage2, "xct", "stage2.sp")
    values["pad"] = element_value(bench, "cpad", "sparams.sp")
    values["load"] = element_value(bench, "cloadp", "sparams.sp")
    if element_value(bench, "cloadn", "sparams.sp") != values["load"]:
        raise SizingError("sparams.sp: cloadp and cloadn differ")
    return values


_BIAS_LINE = re.compile(r"^bias i1=(\S+) i3=(\S+)$")


def parse_bias_log(stdout, stderr):
    """Stage currents in mA from the bias_op deck. Anything on stderr is a fault."""
    if stderr.strip():
        raise SizingError(f"bias_op.sp wrote to stderr: {stderr.strip().splitlines()[0]!r}")
    found = [_BIAS_LINE.match(line) for line in stdout.splitlines()]
    found = [m for m in found if m]
    if len(found) != 1:
        raise SizingError(f"bias_op.sp printed {len(found)} bias lines, expected one")
    currents = []
    for text in found[0].groups():
        try:
            value = float(text)
        except ValueError:
            raise SizingError(f"bias_op.sp current {text!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"bias_op.sp current {text!r} is not a positive number")
        currents.append(value * 1e3)
    return tuple(currents)


def netlist_currents(run_folder=BUILD / "run"):
    run_folder.mkdir(parents=True, exist_ok=True)
    # The coils carry only the route couplings that the layout keeps, and ngspice notes each
    # incomplete set of couplings on stderr. Level 1 still reports one that is not positive definite.
    (run_folder / ".spiceinit").write_text(tables.spiceinit() + "option indverbosity=1\n")
    result = subprocess.run(["ngspice", "-b", str(ROOT / "sizing" / "bias_op.sp")], cwd=run_folder,
                            env=dict(os.environ, PDK="ihp-sg13g2"), capture_output=True, text=True,
                            timeout=300)
    (run_folder / "bias_op.log").write_text(result.stdout)
    (run_folder / "bias_op.err").write_text(result.stderr)
    if result.returncode != 0:
        raise SizingError(f"ngspice exited with {result.returncode} on bias_op.sp, see {run_folder}")
    return parse_bias_log(result.stdout, result.stderr)


# FIRST CUT

def first_cut(records, netlist):
    """Hand sizing from one device table. Inductances are totals, feeds included."""
    centre, low, high = frequency_tag(BAND_CENTRE), frequency_tag(BAND_LOW), frequency_tag(BAND_HIGH)
    cut = {}

    # stage one
    q1_nx, q1_density = input_device(records, BAND_CENTRE)
    i1 = q1_nx * q1_density
    cut.update(q1_nx=q1_nx, q1_density=q1_density, i1=i1,
                q1_nfmin=at_density(records, q1_nx, q1_density, f"nfmin_db_{centre}"))
    q2_nx = cascode_nx(i1)
    q2_density = i1 / (CASCODE_DEVICES * q2_nx)
    cut.update(q2_nx=q2_nx, q2_density=q2_density)

    # stage two
    q3_density = ft_knee(records, OUTPUT_NX)
    i3 = OUTPUT_DEVICES * OUTPUT_NX * q3_density
    cut.update(q3_nx=OUTPUT_NX, q3_density=q3_density, i3=i3)

    def q1(column):
        return at_density(records, q1_nx, q1_density, column)

    def q2(column):
        return CASCODE_DEVICES * at_density(records, q2_nx, q2_density, column)

    def q3(column):
        return OUTPUT_DEVICES * at_density(records, OUTPUT_NX, q3_density, column)

    # input match
    cut["le1"] = degeneration_for_resistance(SOURCE_RESISTANCE, q1("ft_ghz") * 1e9)
    cpi1 = q1("cpi_ff") * 1e-15
    cut["lg"] = input_loop_inductance(BAND_CENTRE, netlist["cin"], cpi1, netlist["pad"]) - cut["le1"]

    # cascode
    gm2 = q2("gm_ms") * 1e-3
    ft2 = at_density(records, q2_nx, q2_density, "ft_ghz") * 1e9
    middle = (capacitance_from_susceptance(q1(f"y22_im_{centre}"), BAND_CENTRE)
              + q2("cpi_ff") * 1e-15)
    cut["lint"] = interstage_inductance(middle, gm2)
    cut["lb2"] = cascode_base_limit(ft2, gm2, STABILITY_TOP)

    # stage-one load and coupling
    q3_input = capacitance_from_susceptance(q3(f"y11_im_{low}"), BAND_LOW)
    cut["cc"] = COUPLING_RATIO * capacitance_from_susceptance(q3(f"y11_im_{centre}"), BAND_CENTRE)
    c2 = (capacitance_from_susceptance(q2(f"y22_im_{low}"), BAND_LOW)
          + series_capacitance(cut["cc"], q3_input))
    cut["ld1"] = resonant_inductance(BAND_LOW, c2)

    # stage two and balun
    cut["le3"] = degeneration_for_transconductance(BAND_CENTRE, q3("gm_ms") * 1e-3)

    # The detector pair idles near 10 uA, below the sweep, so its base is taken from
    # the smallest table device at the lowest density.
    lowest = min(r["density_ma"] for r in records)
    detector_base = netlist["detector_nx"] / 2.0 * (at_density(records, 2, lowest, "cpi_ff")
                                                    + at_density(records, 2, lowest, "cmu_ff")) * 1e-15
    cut["detector"] = series_capacitance(netlist["detector_coupling"], detector_base)
    c3 = (capacitance_from_susceptance(q3(f"y22_im_{high}"), BAND_HIGH)
          + reflected_capacitance(netlist["load"] + cut["detector"]) + netlist["ct"])
    cut["lp"] = resonant_inductance(BAND_HIGH, c3)
    return cut


def netlist_figures(records, netlist, i1, i3):
    centre = frequency_tag(BAND_CENTRE)
    q1_density = i1 / netlist["q1_nx"]
    return {
        "q1_density": q1_density,
        "q1_nfmin": at_density(records, netlist["q1_nx"], q1_density, f"nfmin_db_{centre}"),
        "q2_density": i1 / sum(netlist["q2_nx"]),
        "q3_density": i3 / sum(netlist["q3_nx"]),
    }


# REPORT

def report_rows(cut, netlist, figures, i1, i3, constants):
    def ph(value):
        return f"{value * 1e12:.1f}"

    def coil(key):
        return ph(cut[key] - 2.0 * netlist["feeds"][key])

    def ff(value):
        return f"{value * 1e15:.0f}"

    def pair(count, nx):
        return f"{count} x {nx}"

    def devices(nx_list):
        if len(set(nx_list)) != 1:
            return " + ".join(str(n) for n in nx_list)
        return pair(len(nx_list), nx_list[0])

    cc_side = cmim_side(cut["cc"], constants) * 1e6
    return [
        ("Q1", "Nx", str(cut["q1_nx"]), str(netlist["q1_nx"]),
         "Re Zopt nearest 50 ohm at the noise optimum"),
        ("Q1 density", "mA/Nx", f"{cut['q1_density']:.3f}", f"{figures['q1_density']:.3f}",
         "lowest NFmin at 60.5 GHz"),
        ("I1", "mA", f"{cut['i1']:.2f}", f"{i1:.2f}", "Nx x density"),
        ("Q1 NFmin", "dB", f"{cut['q1_nfmin']:.2f}", f"{figures['q1_nfmin']:.2f}", "60.5 GHz"),
        ("Q2", "Nx", pair(CASCODE_DEVICES, cut["q2_nx"]), devices(netlist["q2_nx"]),
         "1 mA for each Nx = 4"),
        ("Q2 density", "mA/Nx", f"{cut['q2_density']:.3f}", f"{figures['q2_density']:.3f}",
         "I1 over both"),
        ("Q3", "Nx", pair(OUTPUT_DEVICES, cut["q3_nx"]), devices(netlist["q3_nx"]), "fixed"),
        ("Q3 density", "mA/Nx", f"{cut['q3_density']:.3f}", f"{figures['q3_density']:.3f}",
         f"fT at {FT_FRACTION:.0%} of its peak"),
        ("I3", "mA", f"{cut['i3']:.2f}", f"{i3:.2f}", "both devices"),
        ("Le1", "pH", coil("le1"), ph(netlist["le1"]), "wT Le1 = 50 ohm"),
        ("Lg", "pH", coil("lg"), ph(netlist["lg"]),
         "loop with pad, Cin and Cpi resonant at 60.5 GHz"),
        ("Lint", "pH", coil("lint"), ph(netlist["lint"]), "sqrt(Lint/C) = 1/gm2"),
        ("Lb2", "pH", "<= " + coil("lb2"), ph(netlist["lb2"]),
         "Re Ze2 > 0 up to 100 GHz, at most 100 pH"),
        ("Ld1", "pH", coil("ld1"), ph(netlist["ld1"]), "c2 node resonant at 57 GHz"),
        ("Cc", "fF", ff(cut["cc"]), ff(netlist["cc"]), f"4 x Q3 input, {cc_side:.1f} um square cmim"),
        ("Le3", "pH", coil("le3"), ph(netlist["le3"]), "w Le3 = 1/gm3 at 60.5 GHz"),
        ("balun lp", "pH", coil("lp"), ph(netlist["lp"]), "c3 node resonant at 64 GHz"),
    ]


def format_report(rows, cut, netlist):
    header = ("quantity", "unit", "derived", "netlist", "basis")
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(4)]
    feeds = ", ".join(f"{label} {2.0 * netlist['feeds'][key] * 1e12:.1f}" for label, key in (
        ("Lg", "lg"), ("Le1", "le1"), ("Lint", "lint"), ("Lb2", "lb2"), ("Ld1", "ld1"),
        ("Le3", "le3"), ("balun lp", "lp")))
    lines = [
        f"First-cut sizes from the npn13G2 table at {DESIGN_TABLE[1]:g} C, hbt_{DESIGN_TABLE[0]}, "
        "against the netlist.",
        "Coil values are the l parameter, so the derived totals are shown less the drawn feeds "
        f"at both ends ({feeds} pH).",
        "Netlist currents are from an operating point of lna.sp at tt, 27 C and 1.5 V.",
        f"Inputs: pad {netlist['pad'] * 1e15:.0f} fF, Cin {netlist['cin'] * 1e15:.0f} fF, "
        f"load {netlist['load'] * 1e15:.0f} fF and detector {cut['detector'] * 1e15:.1f} fF a side, "
        f"balun k = {netlist['k']:g} to each secondary half, from its EM solve (sized as 1:2 ideal).",
        "",
    ]
    for row in [header] + rows:
        cells = [str(row[0]).ljust(widths[0]), str(row[1]).ljust(widths[1]),
                 str(row[2]).rjust(widths[2]), str(row[3]).rjust(widths[3]), row[4]]
        lines.append("  ".join(cells).rstrip())
    return "\n".join(lines)


def main():
    try:
        loaded = load_tables()
        constants = cmim_constants()
        netlist = netlist_values(constants=constants)
        i1, i3 = netlist_currents()
        records = loaded[DESIGN_TABLE]
        cut = first_cut(records, netlist)
        figures = netlist_figures(records, netlist, i1, i3)
        rows = report_rows(cut, netlist, figures, i1, i3, constants)
    except (SizingError, SweepError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"size.py: {error}", file=sys.stderr)
        return 1
    print(format_report(rows, cut, netlist))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"\nngspice CPU time {usage.ru_utime + usage.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import size  # noqa: E402
import tables  # noqa: E402
from size import SizingError  # noqa: E402
from tables import SweepError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "sizing"
ROUTES = ROOT / "build" / "layout" / "routes.sp"
KT0 = tables.K_BOLTZMANN * tables.T_REFERENCE
CMIM = (1.5e-15, 4e-17)

# source impedances of the sweep deck
DECK_RS = (50, 150, 40, 18, 18, 40, 10)
DECK_LS = (138e-12, 138e-12, 271e-12, 176e-12, 101e-12, 5e-12, 138e-12)
DECK_CS = 50e-15


def approx(expected, rel=1e-6):
    # pytest's default absolute tolerance of 1e-12 would swallow every pH and fF value
    return pytest.approx(expected, rel=rel, abs=0)


def noise_factor(zs, f_min, rn, z_opt):
    ys, y_opt = 1 / zs, 1 / z_opt
    return f_min + rn / ys.real * abs(ys - y_opt) ** 2


def deck_impedances(frequency=60.5e9):
    w = 2 * math.pi * frequency
    return [complex(r, w * l - 1 / (w * DECK_CS)) for r, l in zip(DECK_RS, DECK_LS)]


# NOISE FIT

def test_noise_factor_of_equal_noise_is_two():
    inoise = math.sqrt(4 * KT0 * 50)
    assert tables.noise_figure_factor(inoise, 50) == approx(2.0, rel=1e-12)


@pytest.mark.parametrize("z_opt", [40 + 35j, 40 - 35j, 90 + 5j])
def test_noise_fit_recovers_synthetic_parameters(z_opt):
    impedances = deck_impedances()
    factors = [noise_factor(z, 1.4, 25.0, z_opt) for z in impedances]
    f_min, rn, fitted = tables.noise_parameters(impedances, factors)
    assert f_min == approx(1.4, rel=1e-9)
    assert rn == approx(25.0, rel=1e-9)
    assert fitted.real == approx(z_opt.real, rel=1e-9)
    assert fitted.imag == approx(z_opt.imag, rel=1e-9)


def test_noise_fit_refuses_inconsistent_data():
    impedances = deck_impedances()
    factors = [noise_factor(z, 1.4, 25.0, 40 + 35j) for z in impedances]
    factors[3] *= 1.01
    with pytest.raises(ValueError, match="residual"):
        tables.noise_parameters(impedances, factors)


def test_noise_fit_refuses_too_few_sources():
    impedances = deck_impedances()[:3]
    with pytest.raises(ValueError):
        tables.noise_parameters(impedances, [1.5, 1.6, 1.7])


def test_source_impedance_of_series_rlc():
    resonance = 1 / (2 * math.pi * math.sqrt(1e-9 * 1e-12))
    row = {"freq": resonance, "rs": 10.0, "ls": 1e-9, "cs": 1e-12}
    assert tables.source_impedance(row) == pytest.approx(10 + 0j, abs=1e-9)
    row["freq"] = 2 * resonance
    assert tables.source_impedance(row).imag == approx(1.5 * math.sqrt(1e-9 / 1e-12), rel=1e-9)


# DERIVED QUANTITIES

def synthetic_point(gm=0.1, cpi=60e-15, cmu=20e-15, noise=(1.4, 25.0, 40 + 35j)):
    yparam = {}
    for frequency in tables.AC_FREQUENCIES:
        w = 2 * math.pi * frequency
        y11, y12 = complex(1e-4, w * (cpi + cmu)), complex(0, -w * cmu)
        y21, y22 = complex(gm, -w * cmu), complex(1e-4, w * (cmu + 5e-15))
        yparam[frequency] = {"freq": frequency, "y11r": y11.real, "y11i": y11.imag,
                             "y12r": y12.real, "y12i": y12.imag, "y21r": y21.real,
                             "y21i": y21.imag, "y22r": y22.real, "y22i": y22.imag}
    rows = {}
    for frequency in tables.NOISE_FREQUENCIES:
        rows[frequency] = []
        for zs, rs, ls in zip(deck_impedances(frequency), DECK_RS, DECK_LS):
            factor = noise_factor(zs, *noise)
            rows[frequency].append({"freq": frequency, "rs": rs, "ls": ls, "cs": DECK_CS,
                                    "inoise": math.sqrt((factor - 1) * 4 * KT0 * rs)})
    point = {"nx": 8.0, "density": 0.5, "ic": 4e-3, "vbe": 0.8}
    return {"point": point, "yparam": yparam, "noise": rows}


def test_derive_known_device():
    record = tables.derive(synthetic_point())
    assert record["cpi_ff"] == approx(60.0, rel=1e-9)
    assert record["cmu_ff"] == approx(20.0, rel=1e-9)
    assert record["gm_ms"] == approx(100.0, rel=1e-9)
    assert record["gm_over_ic"] == approx(25.0, rel=1e-9)
    # gm / 2 pi (Cpi + Cmu) = 198.9 GHz
    assert record["ft_ghz"] == approx(198.9, rel=2e-3)
    assert record["nfmin_db_60p5"] == approx(10 * math.log10(1.4), rel=1e-7)
    assert record["rn_ohm_57"] == approx(25.0, rel=1e-7)
    assert record["zopt_re_64"] == approx(40.0, rel=1e-7)
    assert record["zopt_im_64"] == approx(35.0, rel=1e-7)


# SWEEP LOG

DENSITIES = ("0.1", "0.2", "0.3", "0.4", "0.5", "0.6", "0.8", "1.0")
TAGS = {1e9: "1e9", 20e9: "20e9", 57e9: "57e9", 60.5e9: "60.5e9", 64e9: "64e9"}


def sweep_log(corner="wcs", temperature=85, densities=DENSITIES):
    lines = ["Note: No compatibility mode selected!", ""]
    for nx in tables.NX_VALUES:
        lines.append(f"Doing analysis at TEMP = {temperature:.6f} and TNOM = 27.000000")
        for density in densities:
            head = f"corner={corner} temp={temperature} nx={nx} density={density}"
            lines.append(f"point {head} ic={nx * float(density) * 1e-3:.6e} vbe=8.1e-01")
            for frequency in tables.AC_FREQUENCIES:
                lines.append(f"yparam {head} freq={TAGS[frequency]} y11r=1e-3 y11i=2e-2 "
                             f"y12r=0 y12i=-5e-3 y21r=0.1 y21i=-5e-3 y22r=1e-4 y22i=6e-3")
            for rs in DECK_RS:
                for frequency in tables.NOISE_FREQUENCIES:
                    lines.append(f"noise {head} freq={TAGS[frequency]} rs={rs} ls=1.38e-10 "
                                 f"cs=5e-14 inoise=1.2e-9")
    lines.append(f"done corner={corner}")
    return "\n".join(lines) + "\n"


def test_parse_log_reads_complete_sweep():
    points = tables.parse_log(sweep_log(), "Note: Starting dynamic gmin stepping\n"
                              "Note: Dynamic gmin stepping completed\n", "wcs", (85.0,))
    assert len(points) == len(tables.NX_VALUES) * len(DENSITIES)
    point = points[(85.0, 4, 0.3)]
    assert point["point"]["ic"] == approx(1.2e-3)
    assert set(point["yparam"]) == set(tables.AC_FREQUENCIES)
    assert len(point["noise"][60.5e9]) == tables.NOISE_SOURCES


@pytest.mark.parametrize("change", [
    lambda out, err: (out.replace("done corner=wcs\n", ""), err),
    lambda out, err: (out, "Error: no convergence in gmin stepping\n"),
    lambda out, err: (out, "Note: Starting dynamic gmin stepping\n"),
    lambda out, err: (out.replace("vbe=8.1e-01", "vbe=nan", 1), err),
    lambda out, err: (out.replace("corner=wcs", "corner=typ", 1), err),
    lambda out, err: (out.replace("y22i=6e-3\n", "y22i=6e-3\nsomething else\n", 1), err),
    lambda out, err: (out.replace("density=0.3 ic=1.200000e-03", "density=0.3 ic=1.3e-03", 1), err),
    lambda out, err: (out.replace("freq=64e9 y11r", "freq=60.5e9 y11r", 1), err),
    lambda out, err: (out.replace("TEMP = 85.000000", "TEMP = 27.000000", 1), err),
])
def test_parse_log_refuses_faults(change):
    stdout, stderr = change(sweep_log(), "")
    with pytest.raises(SweepError):
        tables.parse_log(stdout, stderr, "wcs", (85.0,))


def test_parse_log_refuses_a_short_sweep():
    with pytest.raises(SweepError, match="densities"):
        tables.parse_log(sweep_log(densities=DENSITIES[:7]), "", "wcs", (85.0,))


def test_parse_log_refuses_missing_point():
    stdout = "\n".join(line for line in sweep_log().splitlines()
                       if "nx=6 density=0.5 " not in line)
    with pytest.raises(SweepError, match="missing"):
        tables.parse_log(stdout, "", "wcs", (85.0,))


# TABLES

def table_records():
    records = []
    for nx in tables.NX_VALUES:
        for density in DENSITIES:
            record = {name: 1.0 for name in tables.COLUMNS}
            record.update(nx=nx, density_ma=float(density), ic_ma=nx * float(density))
            records.append(record)
    return records


def test_table_round_trip(tmp_path):
    path = tmp_path / "npn_wcs_85.csv"
    tables.write_table(path, table_records())
    records = tables.read_table(path)
    assert len(records) == len(tables.NX_VALUES) * len(DENSITIES)
    assert records[3]["density_ma"] == approx(0.4)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.read_table(tmp_path / "npn_wcs_85.csv")


def replace_cell(text, value, row=3, column=7):
    lines = text.splitlines()
    cells = lines[row].split(",")
    cells[column] = value
    lines[row] = ",".join(cells)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change", [
    lambda text: replace_cell(text, "one"),
    lambda text: replace_cell(text, "nan"),
    lambda text: replace_cell(text, "inf"),
    lambda text: replace_cell(text, ""),
    lambda text: replace_cell(text, "1.0.0"),
    lambda text: replace_cell(text, "cpi", row=0),
    lambda text: text.splitlines()[0] + "\n",
    lambda text: "",
    lambda text: text.rsplit(",", 1)[0] + "\n",
])
def test_garbled_table_raises(tmp_path, change):
    path = tmp_path / "npn_wcs_85.csv"
    tables.write_table(path, table_records())
    path.write_text(change(path.read_text()))
    with pytest.raises(SweepError):
        tables.read_table(path)


def test_spiceinit_follows_pdk_root(tmp_path):
    ngspice = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (ngspice / "models").mkdir(parents=True)
    (ngspice / "osdi").mkdir()
    (ngspice / "models" / "cornerHBT.lib").write_text("")
    for name in tables.OSDI_LIBRARIES:
        (ngspice / "osdi" / name).write_text("")
    text = tables.spiceinit(tmp_path)
    assert f"osdi '{ngspice / 'osdi' / 'psp103.osdi'}'" in text
    assert str(ngspice / "models") in text
    assert "/opt/pdk" not in text
    (ngspice / "osdi" / "r3_cmc.osdi").unlink()
    with pytest.raises(SweepError, match="r3_cmc"):
        tables.spiceinit(tmp_path)


def test_load_tables_refuses_a_missing_table(tmp_path, monkeypatch):
    for corner, temperature in (("typ", 27.0), ("typ", 85.0)):
        tables.write_table(tables.table_path(corner, temperature, tmp_path), table_records())
    monkeypatch.setattr(tables, "main", lambda: 0)
    with pytest.raises(FileNotFoundError):
        size.load_tables(tmp_path)
    monkeypatch.setattr(tables, "main", lambda: 1)
    with pytest.raises(SizingError):
        size.load_tables(tmp_path)


def test_load_tables_refuses_a_short_table(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "main", lambda: pytest.fail("sweep started"))
    for corner, temperature in (("typ", 27.0), ("typ", 85.0), ("wcs", 85.0)):
        records = table_records()
        if corner == "wcs":
            records = [r for r in records if not (r["nx"] == 6 and r["density_ma"] > 0.5)]
        tables.write_table(tables.table_path(corner, temperature, tmp_path), records)
    with pytest.raises(SizingError, match="Nx = 6"):
        size.load_tables(tmp_path)


# SPICE TEXT

@pytest.mark.parametrize("text, value", [
    ("225p", 225e-12), ("11.7u", 11.7e-6), ("0.75", 0.75), ("1.5E-15", 1.5e-15),
    ("2Meg", 2e6), ("3m", 3e-3), ("30f", 30e-15), (".5k", 500.0), ("-4n", -4e-9),
])
def test_spice_number(text, value):
    assert size.spice_number(text) == approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "{lp}", "225pH", "", "1.2.3p", "p"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(SizingError):
        size.spice_number(text)


def test_instance_parameters_follow_continuations_and_skip_comments():
    lna = (CASES / "netlist" / "coils.sp").read_text()
    assert size.instance_parameter(lna, "xle1", "l") == approx(40e-12)
    assert size.instance_parameters(lna, "xbalun") == approx({"dk": 0.0, "feed": 2e-12})
    stage1 = (CASES / "netlist" / "stage1.sp").read_text()
    assert size.instance_parameter(stage1, "xq1", "Nx") == 6


@pytest.mark.parametrize("text, name", [
    ("xlg g1 b1 vss coil l=225p\n", "xle1"),
    ("xlg g1 b1 vss coil l=225p\nxlg g1 b1 vss coil l=200p\n", "xlg"),
    ("xlg g1 b1 vss coil l=2x5p\n", "xlg"),
    ("xlg g1 b1 vss coil w=2u\n", "xlg"),
    ("xlg g1 b1 vss coil l=225p l=200p\n", "xlg"),
])
def test_instance_parameter_refuses_missing_or_garbled(text, name):
    with pytest.raises(SizingError):
        size.instance_parameter(text, name, "l")


def test_element_value():
    assert size.element_value("lfeeda a na 6p\n", "lfeeda") == approx(6e-12)
    with pytest.raises(SizingError):
        size.element_value("lfeeda a na\n", "lfeeda")
    with pytest.raises(SizingError):
        size.element_value("lfeeda a na 6q\n", "lfeeda")


@pytest.mark.parametrize("text, value", [
    ("3.92p", 3.92e-12),
    ("{feed_lg}", 4e-12),
    ("{routes*route_x}", 6e-12),
    ("{ Routes * ROUTE_X }", 6e-12),
    ("{2*3.14159265*60.5e9}", 2 * 3.14159265 * 60.5e9),
])
def test_parameter_value(text, value):
    parameters = {"routes": 2.0, "route_x": 3e-12, "feed_lg": 4e-12}
    assert size.parameter_value(text, parameters) == approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{route_y}", "{routes+route_x}", "{routes**route_x}", "{}",
                                  "{route_x", "route_x"])
def test_parameter_value_refuses_unknown_or_garbled(text):
    with pytest.raises(SizingError):
        size.parameter_value(text, {"routes": 2.0, "route_x": 3e-12})


@pytest.mark.parametrize("text", [
    ".param feed_lg=3.9x2p\n",
    ".param feed_lg=\n",
    ".param feed_lg=nan\n",
    ".param feed_lg\n",
    ".param feed_lg=3.92p\n.param feed_lg=3.92p\n",
])
def test_global_parameters_refuse_garbled(text):
    with pytest.raises(SizingError):
        size.global_parameters(text, "routes.sp")


# DRAWN COILS

FEEDS = {"lg": "feed_lg", "le1": "feed_le1", "lint": "feed_lint", "lb2": "feed_lb2",
         "ld1": "feed_ld1", "le3": "feed_le3", "lp": "feed_balun_primary"}


def drawn_case(folder):
    """Copy of the sizing case with its coils in the drawn form."""
    shutil.copytree(CASES, folder)
    shutil.copy(CASES / "drawn" / "coils.sp", folder / "netlist" / "coils.sp")
    return folder


def test_coil_values_of_the_netlist_are_the_drawn_ones():
    if not ROUTES.is_file():
        pytest.fail(f"{ROUTES} is missing, run make layout")
    drawn = {name: size.spice_number(value) for name, value in
             re.findall(r"^\.param (\w+)=(\S+)$", ROUTES.read_text(), re.M)}
    values = size.coil_values(ROOT / "netlist" / "coils.sp")
    assert values["feeds"] == approx({key: drawn[name] for key, name in FEEDS.items()})
    assert all(values[key] > 0 for key in FEEDS)
    assert 0 < values["k"] < 1


def test_coil_values_known_answer():
    path = CASES / "drawn" / "coils.sp"
    values = size.coil_values(path)
    assert values == {
        "lg": approx(200e-12), "le1": approx(40e-12), "lint": approx(10e-12),
        "lb2": approx(20e-12), "ld1": approx(50e-12), "le3": approx(8e-12), "lp": approx(70e-12),
        "k": approx(0.8),
        "feeds": approx({"lg": 4e-12, "le1": 2e-12, "lint": 3e-12, "lb2": 0.0, "ld1": 2.5e-12,
                         "le3": 1.5e-12, "lp": 3.5e-12}),
    }
    parameters = size.netlist_parameters(path)
    assert parameters["routes"] == 1.0
    assert size.instance_parameter(path.read_text(), "xre1", "l", "coils.sp", parameters) == approx(
        3.5e-12)
    assert size.instance_parameters(path.read_text(), "xbalun", "coils.sp", parameters) == approx(
        {"dk": 0.0, "feed": 3.5e-12, "feedsec": 9e-12, "feedct": 14e-12})


@pytest.mark.parametrize("path, old, new, message", [
    ("netlist/coils.sp", "feed={feed_lint}", "feed={feed_lnt}", "no .param gives feed_lnt"),
    ("netlist/coils.sp", "feed={feed_lint}", "", "xlint has no feed"),
    ("layout/routes.sp", ".param feed_lg=4p", ".param feed_lg=4x", "feed_lg"),
    ("layout/routes.sp", ".param route_b1=7p", ".param route_b1=7pp", "route_b1"),
    ("layout/routes.sp", ".param feed_balun_primary=3.5p", "", "feed_balun_primary"),
])
def test_coil_values_refuse_missing_or_garbled_parameters(tmp_path, path, old, new, message):
    case = drawn_case(tmp_path / "cases")
    target = case / path
    text = target.read_text()
    assert old in text
    target.write_text(text.replace(old, new))
    with pytest.raises(SizingError, match=re.escape(message)):
        size.coil_values(case / "netlist" / "coils.sp")


def test_coil_values_refuse_a_missing_routes_file(tmp_path):
    case = drawn_case(tmp_path / "cases")
    (case / "layout" / "routes.sp").unlink()
    with pytest.raises(SizingError, match="routes.sp, which is missing"):
        size.coil_values(case / "netlist" / "coils.sp")


def test_coil_values_refuse_coils_without_drawn_feeds():
    with pytest.raises(SizingError, match="xlg has no feed"):
        size.coil_values(CASES / "netlist" / "coils.sp")


# KIT

def test_cmim_capacitance_and_side():
    # 1.5 fF/um^2 area and 40 aF/um edge
    assert size.cmim_capacitance(14e-6, 14e-6, CMIM) == approx(296.24e-15, rel=1e-9)
    assert size.cmim_capacitance(11.7e-6, 11.7e-6, CMIM) == approx(207.207e-15, rel=1e-6)
    assert size.cmim_side(296.24e-15, CMIM) == approx(14e-6, rel=1e-9)


def fake_kit(root, area="1.5E-15", edge="40E-18"):
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerCAP.lib").write_text(
        ".LIB cap_bcs\n.param cap_carea = 0.9*1.5E-15\n.ENDL cap_bcs\n"
        f".LIB cap_typ\n.param cap_carea = {area}\n.param cap_cpara  = 1.0\n.ENDL cap_typ\n")
    (models / "capacitors_mod.lib").write_text(
        f".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW={edge})\n")


def test_cmim_constants_from_typical_corner(tmp_path):
    fake_kit(tmp_path)
    assert size.cmim_constants(tmp_path) == approx(CMIM)


def test_cmim_constants_refuse_garbage(tmp_path):
    fake_kit(tmp_path, area="0.9*1.5E-15")
    with pytest.raises(SizingError):
        size.cmim_constants(tmp_path)


# HAND FORMULAS

def test_resonant_inductance():
    # 1 / ((2 pi 60.5 GHz)^2 100 fF) = 69.20 pH
    assert size.resonant_inductance(60.5e9, 100e-15) == approx(69.20e-12, rel=1e-3)


def test_real_part_of_degenerated_input():
    # 50 ohm = wT Le at 200 GHz gives 39.79 pH
    assert size.degeneration_for_resistance(50.0, 200e9) == approx(39.79e-12, rel=1e-3)


def test_pad_reactance_is_capacitive():
    # 50 ohm behind 30 fF at 60.5 GHz is 37.7 - j21.5 ohm
    assert size.pad_reactance(60.5e9, 30e-15) == approx(-21.52, rel=1e-3)
    assert size.pad_reactance(60.5e9, 0.0) == 0.0


def test_input_loop_inductance():
    assert size.input_loop_inductance(60.5e9, 200e-15, 200e-15, 0.0) == approx(69.20e-12, rel=1e-3)
    # the pad's 21.5 ohm adds 56.6 pH
    assert size.input_loop_inductance(60.5e9, 200e-15, 200e-15, 30e-15) == approx(
        125.8e-12, rel=1e-3)


def test_series_capacitance():
    assert size.series_capacitance(300e-15, 60e-15) == approx(50e-15)


def test_interstage_inductance():
    assert size.interstage_inductance(100e-15, 0.1) == approx(10e-12)


def test_cascode_base_limit():
    # wT / (gm w^2) = 2 pi 200 GHz / (0.1 S (2 pi 100 GHz)^2) = 31.83 pH
    assert size.cascode_base_limit(200e9, 0.1, 100e9) == approx(31.83e-12, rel=1e-3)
    assert size.cascode_base_limit(200e9, 0.01, 100e9) == approx(100e-12)


def test_degeneration_for_transconductance():
    # 1 / (2 pi 60.5 GHz 0.1 S) = 26.31 pH
    assert size.degeneration_for_transconductance(60.5e9, 0.1) == approx(26.31e-12, rel=1e-3)


def test_reflected_capacitance():
    assert size.reflected_capacitance(25e-15) == approx(50e-15)


def test_capacitance_from_susceptance():
    assert size.capacitance_from_susceptance(2 * math.pi * 1e9 * 1e-12, 1e9) == approx(1e-12)


# TABLE LOOKUP

GRID = (0.1, 0.1585, 0.2512, 0.3981, 0.631, 1.0, 1.585, 2.512)


def lookup_records(nx_values=(4, 6, 8, 10), optimum=0.3, reverse=False):
    """NFmin a parabola in log density, Re Zopt = 400 / Nx, fT peaking at 2.512 mA per Nx."""
    records = []
    for nx in nx_values:
        for density in GRID:
            x = math.log(density / optimum)
            records.append({"nx": float(nx), "density_ma": density, "nfmin_db_60p5": 2.0 + x * x,
                            "zopt_re_60p5": 400.0 / nx, "cpi_ff": 5.0 * nx * (1 + density),
                            "ft_ghz": 300.0 - 20.0 * math.log(density / 2.512) ** 2})
    return records[::-1] if reverse else records


@pytest.mark.parametrize("reverse", [False, True])
def test_at_density_interpolates_in_log_density_and_nx(reverse):
    records = lookup_records(reverse=reverse)
    # cpi = 5 Nx (1 + density), exact at grid points, log interpolation between
    assert size.at_density(records, 8, 0.3981, "cpi_ff") == approx(40 * 1.3981)
    middle = math.sqrt(0.3981 * 0.631)
    assert size.at_density(records, 8, middle, "cpi_ff") == approx(40 * (1 + (0.3981 + 0.631) / 2))
    assert size.at_density(records, 9, 0.3981, "cpi_ff") == approx(45 * 1.3981)


@pytest.mark.parametrize("nx, density", [(8, 0.05), (8, 3.0), (2, 0.5), (12, 0.5)])
def test_at_density_refuses_outside_table(nx, density):
    with pytest.raises(SizingError):
        size.at_density(lookup_records(), nx, density, "cpi_ff")


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("optimum", [0.22, 0.3, 0.9])
def test_noise_optimum_finds_parabola_vertex(reverse, optimum):
    records = lookup_records(optimum=optimum, reverse=reverse)
    assert size.noise_optimum(records, 8, "nfmin_db_60p5") == approx(optimum, rel=1e-9)


@pytest.mark.parametrize("optimum", [0.05, 5.0])
def test_noise_optimum_at_sweep_edge_raises(optimum):
    with pytest.raises(SizingError, match="edge"):
        size.noise_optimum(lookup_records(optimum=optimum), 8, "nfmin_db_60p5")


@pytest.mark.parametrize("nx_values, expected", [
    ((4, 6, 8, 10), 8),     # Re Zopt 100, 67, 50, 40
    ((10, 8, 6, 4), 8),
    ((6, 9), 9),            # 66.7 against 44.4
    ((9, 6), 9),
    ((7, 10), 7),           # 57.1 against 40
    ((10, 7), 7),
])
def test_input_device_picks_re_zopt_nearest_50_ohm(nx_values, expected):
    nx, density = size.input_device(lookup_records(nx_values=nx_values), 60.5e9)
    assert nx == expected
    assert density == approx(0.3)


@pytest.mark.parametrize("reverse", [False, True])
def test_ft_knee(reverse):
    # fT = 300 - 20 ln(d / 2.512)^2 reaches 240 GHz where ln(d / 2.512) = -sqrt(3)
    records = lookup_records(reverse=reverse)
    knee = size.ft_knee(records, 4, 0.8)
    exact = 2.512 * math.exp(-math.sqrt(3.0))
    assert knee == approx(exact, rel=0.05)
    assert size.ft_knee(records, 4, 0.9) > knee


def test_ft_knee_below_sweep_raises():
    with pytest.raises(SizingError):
        size.ft_knee(lookup_records(), 4, 0.3)


@pytest.mark.parametrize("current, nx", [(4.5, 9), (4.23, 8), (2.3, 5), (1.0, 2)])
def test_cascode_nx(current, nx):
    assert size.cascode_nx(current) == nx


@pytest.mark.parametrize("current", [6.0, 0.1])
def test_cascode_nx_out_of_range_raises(current):
    with pytest.raises(SizingError):
        size.cascode_nx(current)


# NETLIST

def test_netlist_values_from_case(tmp_path):
    case = drawn_case(tmp_path / "cases")
    values = size.netlist_values(case / "netlist", case / "benches", CMIM)
    assert values["lg"] == approx(200e-12)
    assert values["le1"] == approx(40e-12)
    assert values["le3"] == approx(8e-12)
    assert values["lp"] == approx(70e-12)
    assert values["k"] == approx(0.8)
    assert values["cin"] == approx(151.6e-15)
    assert values["cc"] == approx(217.92e-15)
    assert values["detector_coupling"] == approx(13.98e-15)
    assert (values["q1_nx"], values["q2_nx"], values["q3_nx"]) == (6, [7, 7], [3, 3])
    assert values["feeds"]["lg"] == approx(4e-12)
    assert values["feeds"]["lp"] == approx(3.5e-12)
    assert values["ct"] == approx(size.cmim_capacitance(6e-6, 6e-6, CMIM))
    assert (values["pad"], values["load"]) == approx((25e-15, 15e-15))


@pytest.mark.parametrize("path, old, new", [
    ("netlist/coils.sp", "xlint c1 e2 vss coil l=10p", "xlint c1 e2 vss coil"),
    ("netlist/coils.sp", "l=50p", "l=5O"),
    ("netlist/stage1.sp", "xq2b c2 b2 e2 vss npn13G2 Nx=7", ""),
    ("netlist/stage2.sp", "w=12u", "w={wcc}"),
    ("layout/routes.sp", "feed_le3=1.5p", "feed_le3=1.5q"),
    ("netlist/stage2.sp", "xct c3 vdd3 cap_cmim w=6u l=6u", ""),
    ("netlist/detector.sp", "xcdn outn bn cap_cmim w=3u", "xcdn outn bn cap_cmim w=4u"),
    ("benches/sparams.sp", "cloadn outn 0 15f", "cloadn outn 0 20f"),
])
def test_netlist_values_refuse_missing_or_garbled(tmp_path, path, old, new):
    drawn_case(tmp_path / "cases")
    target = tmp_path / "cases" / path
    text = target.read_text()
    assert old in text
    target.write_text(text.replace(old, new))
    with pytest.raises(SizingError):
        size.netlist_values(tmp_path / "cases" / "netlist", tmp_path / "cases" / "benches", CMIM)


def test_netlist_values_refuse_missing_file(tmp_path):
    drawn_case(tmp_path / "cases")
    (tmp_path / "cases" / "netlist" / "detector.sp").unlink()
    with pytest.raises(SizingError, match="missing"):
        size.netlist_values(tmp_path / "cases" / "netlist", tmp_path / "cases" / "benches", CMIM)


# BIAS OPERATING POINT

def test_parse_bias_log():
    stdout = "Circuit: stage currents\n\nbias i1=0.00423146 i3=0.00633369\nNote: done\n"
    assert size.parse_bias_log(stdout, "\n") == approx((4.23146, 6.33369))


@pytest.mark.parametrize("stdout, stderr", [
    ("bias i1=0.004 i3=0.006\n", "Warning: Model issue on line 233\n"),
    ("", ""),
    ("bias i1=0.004 i3=0.006\nbias i1=0.004 i3=0.006\n", ""),
    ("bias i1=nan i3=0.006\n", ""),
    ("bias i1=0.004 i3=-0.006\n", ""),
    ("bias i1=0.004 i3=6m\n", ""),
])
def test_parse_bias_log_refuses_faults(stdout, stderr):
    with pytest.raises(SizingError):
        size.parse_bias_log(stdout, stderr)


# FIRST CUT

FT_CURVE = {0.1: 50.0, 0.1585: 150.0, 0.2512: 150.0, 0.3981: 150.0, 0.631: 240.0, 1.0: 300.0,
            1.585: 300.0, 2.512: 290.0}


def design_records():
    """Columns linear in log density and in Nx, so interpolation is exact."""
    records = []
    for nx in tables.NX_VALUES:
        for density in GRID:
            x = math.log(density / 0.3)
            record = {"nx": float(nx), "density_ma": density, "nfmin_db_60p5": 2.0 + x * x,
                      "zopt_re_60p5": 400.0 / nx, "ft_ghz": FT_CURVE[density],
                      "cpi_ff": 5.0 * nx, "cmu_ff": 2.0 * nx,
                      "gm_ms": nx * (10.0 + 10.0 * math.log(density / 0.1))}
            for frequency in (57e9, 60.5e9, 64e9):
                w = 2 * math.pi * frequency
                record[f"y22_im_{tables.frequency_tag(frequency)}"] = w * 3e-15 * nx
                record[f"y11_im_{tables.frequency_tag(frequency)}"] = w * 7e-15 * nx
            records.append(record)
    return records


def test_first_cut_composes_the_hand_formulas():
    netlist = {"cin": 200e-15, "pad": 30e-15, "load": 20e-15, "detector_nx": 1,
               "detector_coupling": 14e-15, "ct": 50e-15}
    cut = size.first_cut(design_records(), netlist)
    w0, w57, w64 = (2 * math.pi * f for f in (60.5e9, 57e9, 64e9))

    def gm(nx, density):
        return nx * (10.0 + 10.0 * math.log(density / 0.1)) * 1e-3

    assert (cut["q1_nx"], cut["q2_nx"], cut["q3_nx"]) == (8, 5, 4)
    assert cut["i1"] == approx(2.4)
    assert cut["q2_density"] == approx(0.24)
    assert cut["q3_density"] == approx(0.631)
    assert cut["i3"] == approx(8 * 0.631)

    le1 = 50.0 / (2 * math.pi * 150e9)
    assert cut["le1"] == approx(le1)
    # 1/(w0 200 fF) + 1/(w0 40 fF) + 21.515 ohm of pad
    assert cut["lg"] == approx((13.1533 + 65.7667 + 21.515) / w0 - le1, rel=1e-4)

    gm2 = 2 * gm(5, 0.24)
    assert cut["lint"] == approx((24e-15 + 50e-15) / gm2 ** 2)
    assert cut["lb2"] == approx(2 * math.pi * 150e9 / (gm2 * (2 * math.pi * 100e9) ** 2))

    assert cut["cc"] == approx(4 * 56e-15)
    assert cut["ld1"] == approx(1 / (w57 ** 2 * (30e-15 + 224e-15 * 56e-15 / 280e-15)))
    assert cut["le3"] == approx(1 / (w0 * 2 * gm(4, 0.631)))

    detector = 14e-15 * 7e-15 / 21e-15
    assert cut["detector"] == approx(detector)
    assert cut["lp"] == approx(1 / (w64 ** 2 * (24e-15 + 4 * (20e-15 + detector) / 2 + 50e-15)))


def test_report_shows_both_columns(tmp_path):
    case = drawn_case(tmp_path / "cases")
    netlist = size.netlist_values(case / "netlist", case / "benches", CMIM)
    records = design_records()
    cut = size.first_cut(records, netlist)
    figures = size.netlist_figures(records, netlist, 1.8, 5.0)
    text = size.format_report(size.report_rows(cut, netlist, figures, 1.8, 5.0, CMIM), cut, netlist)
    lines = {line.split()[0] + " " + line.split()[1]: line for line in text.splitlines()
             if len(line.split()) > 3}
    assert lines["quantity unit"].split()[2:4] == ["derived", "netlist"]
    # coil values are l less the case's drawn feeds, 4 pH at each end of Lg
    assert lines["Lg pH"].split()[2:4] == [f"{(cut['lg'] - 8e-12) * 1e12:.1f}", "200.0"]
    assert lines["balun lp"].split()[3:5] == [f"{(cut['lp'] - 7e-12) * 1e12:.1f}", "70.0"]
    assert "Lg 8.0, Le1 4.0," in text
    assert lines["I1 mA"].split()[2:4] == ["2.40", "1.80"]
    assert lines["Q2 Nx"].split()[2:7] == ["2", "x", "5", "2", "x"]

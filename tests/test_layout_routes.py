import math
import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import inductance  # noqa: E402
import lna_core  # noqa: E402
import routes  # noqa: E402

COIL_NETS = {"g1", "b1", "e1", "vss_e1", "c1", "e2", "vcas", "b2", "vdd", "c2", "cc", "e3", "vss_e3",
             "c3", "vdd3", "vss_ct"}


@pytest.fixture(scope="module")
def core():
    devices = lna_core.kit_cells(lna_core.DEVICES)
    _, drawn = lna_core.draw("lna_core", devices, True)
    return drawn


# ROUTE SUMS
def bar(layer, x0, y0, x1, y1, direction, count=1, net="n"):
    return routes.Bar(net, layer, x0, y0, x1, y1, direction, count)


def test_bars_at_right_angles_add_alone():
    bars = [bar("topmetal2", 0, 0, 2, 10, "+y"), bar("metal5", 0, 0, 20, 3, "-x")]
    expected = (inductance.over_plane(10.0, 2.0, "topmetal2", "metal1")
                + inductance.over_plane(20.0, 3.0, "metal5", "metal1"))
    assert routes.route_inductance(bars) == pytest.approx(expected)
    assert routes.route_inductance(bars[::-1]) == pytest.approx(expected)


def test_parallel_halves_count_once_each():
    single = routes.route_inductance([bar("topmetal1", 0, 0, 10, 2, "+x")])
    assert routes.route_inductance([bar("topmetal1", 0, 0, 10, 2, "+x", 2)]) == pytest.approx(single / 2)


def test_a_bar_below_the_return_plane_fails():
    with pytest.raises(ValueError):
        routes.route_inductance([bar("metal1", 0, 0, 10, 2, "+x")])


def test_pair_mutual_is_the_filament_mutual_less_its_image():
    # Two TopMetal2 columns 6 um apart on centres, 10 and 14 um long, offset by 4 um.
    first, second = bar("topmetal2", 0, 0, 2, 10, "+y"), bar("topmetal2", 6, -4, 8, 10, "+y")
    height = inductance.height_over("topmetal2", "metal1")
    expected = (inductance.parallel_mutual((0, 10), (-4, 10), 6)
                - inductance.parallel_mutual((0, 10), (-4, 10), math.hypot(6, 2 * height)))
    assert routes.mutual(first, second) == pytest.approx(expected, rel=1e-12)
    assert expected > 0


def test_opposite_currents_take_the_mutual_off_the_loop():
    up, down = bar("topmetal2", 0, 0, 2, 10, "+y"), bar("topmetal2", 6, 0, 8, 10, "-y")
    alone = routes.route_inductance([up]) + routes.route_inductance([down])
    loop = routes.route_inductance([up, down])
    assert loop == pytest.approx(alone + 2 * routes.mutual(up, down))
    assert loop < alone
    assert routes.mutual(up, down) == pytest.approx(-routes.mutual(up, bar("topmetal2", 6, 0, 8, 10, "+y")))


def test_bars_at_right_angles_and_halves_do_not_couple():
    assert routes.mutual(bar("topmetal2", 0, 0, 2, 10, "+y"), bar("topmetal2", 4, 0, 14, 2, "+x")) == 0.0
    assert routes.mutual(bar("topmetal1", 0, 0, 10, 2, "+x", 2), bar("topmetal1", 0, 4, 10, 6, "+x")) == 0.0


@pytest.mark.parametrize("change", [dict(direction="y"), dict(x1=0.0), dict(count=0)])
def test_garbled_bar_fails(change):
    fields = dict(net="n", layer="topmetal2", x0=0.0, y0=0.0, x1=2.0, y1=10.0, direction="+y", count=1)
    fields.update(change)
    with pytest.raises(ValueError):
        routes.Bar(**fields)


def test_a_matrix_that_is_not_passive_fails():
    own = {"a": 1e-11, "b": 1e-11, "c": 1e-11}
    routes.check_passive(own, {("a", "b"): 0.5, ("a", "c"): 0.5, ("b", "c"): 0.5})
    with pytest.raises(ValueError):
        routes.check_passive(own, {("a", "b"): 0.9, ("a", "c"): 0.9, ("b", "c"): -0.9})


# WINDINGS FROM THE NETLIST
def test_windings_read_from_the_coils_netlist():
    values = lna_core.windings(ROOT / "netlist/coils.sp")
    assert set(values) == {"lg", "le1", "lint", "lb2", "ld1", "le3"}
    assert all(0 < value < 1e-9 for value in values.values())


def test_a_missing_winding_fails(tmp_path):
    text = (ROOT / "netlist/coils.sp").read_text()
    broken = tmp_path / "coils.sp"
    broken.write_text(re.sub(r"coil l=[\d.]+p feed=\{feed_le3\}", "coil l={lp} feed={feed_le3}", text))
    with pytest.raises(ValueError):
        lna_core.windings(broken)


def test_balun_windings_read_from_its_solve(tmp_path):
    values = lna_core.balun_solved(ROOT / "netlist/balun_em.sp")
    assert 0 < values["balun_lp"] < 1e-9 and 0 < values["balun_lhalf"] < 1e-9
    assert 0 < values["balun_k"] < 1 and 0 < values["balun_khalf"] < 1
    text = (ROOT / "netlist/balun_em.sp").read_text()
    broken = tmp_path / "balun_em.sp"
    broken.write_text(re.sub(r"^\.param balun_khalf = .*$", "", text, flags=re.M))
    with pytest.raises(ValueError, match="balun_khalf"):
        lna_core.balun_solved(broken)


# THE DRAWN CORE
def test_every_coil_terminal_has_a_route(core):
    assert set(core.routes.carried) == COIL_NETS
    assert set(core.edges) == COIL_NETS | {"outp", "outn"}
    for net, bars in core.routes.carried.items():
        assert routes.route_inductance(bars) > 0.5e-12, net


@pytest.fixture(scope="module")
def written(core, tmp_path_factory):
    folder = tmp_path_factory.mktemp("routes")
    plan = lna_core.floor_plan(core, ROOT / "netlist/coils.sp")
    routes.write(core.routes, plan.feed_inductance, folder / "routes.sp", folder / "route_coupling.sp")
    return (folder / "routes.sp").read_text(), (folder / "route_coupling.sp").read_text()


def test_generated_file_gives_every_parameter_the_coils_use(written):
    text = written[0]
    assert text.startswith("* Generated by layout/lna_core.py")
    given = set(re.findall(r"^\.param (\w+)=[\d.]+p$", text, re.M))
    expressions = " ".join(re.findall(r"\{([^}]*)\}", (ROOT / "netlist/coils.sp").read_text()))
    used = set(re.findall(r"\b((?:route|feed)_\w+)", expressions))
    assert used == given


def test_every_coupling_names_route_inductors_of_the_coils(written):
    coils = (ROOT / "netlist/coils.sp").read_text()
    inductors = set(re.findall(r"^(lr\w+) ", coils, re.M))
    assert inductors == {routes.inductor(net) for net in COIL_NETS}
    lines = [line for line in written[1].splitlines() if not line.startswith("*")]
    assert lines
    for line in lines:
        name, first, second, factor = line.split()
        assert first in inductors and second in inductors and 0 < abs(float(factor)) < 1, line


def test_each_coil_terminal_pair_loses_its_mutual(core, written):
    # The two ends of Lg, Le1, Le3 and the cascode base leave on adjacent columns.
    for a, b in (("g1", "b1"), ("e1", "vss_e1"), ("e3", "vss_e3"), ("vcas", "b2")):
        alone = routes.route_inductance(core.routes.carried[a]) + routes.route_inductance(core.routes.carried[b])
        loop = alone - 2 * routes.route_mutual(core.routes.carried[a], core.routes.carried[b])
        assert 0.55 * alone < loop < 0.85 * alone, (a, b)
        assert re.search(rf"^\* \w+, {a} and {b}: .* pH taken off$", written[0], re.M), (a, b)


def test_vdd3_decoupling_sits_at_its_terminal(core):
    assert routes.route_inductance(core.routes.carried["vdd3"]) < 6e-12


# SLIT RULES
def test_slots_meet_the_slit_rules(core):
    """Slt.a: every slot at least 2.8 um. Slt.i: at least 6 percent slots in each 35 um square
    window of the plane that holds no other Metal5."""
    others = [gdstk.rectangle((c.bottom.x0, c.bottom.y0), (c.bottom.x1, c.bottom.y1))
              for c in core.s.placed if isinstance(c, lna_core.Capacitor)]
    for slot in core.slotted:
        (x0, y0), (x1, y1) = slot.bounding_box()
        assert min(x1 - x0, y1 - y0) >= 2.8
    checked = 0
    for x in range(0, int(core.width) - 35, 5):
        for y in range(0, int(core.top) - 35, 5):
            window = gdstk.rectangle((x, y), (x + 35, y + 35))
            if gdstk.boolean(window, core.plane, "not") or gdstk.boolean(window, others, "and"):
                continue
            slotted = sum(p.area() for p in gdstk.boolean(window, core.slotted, "and"))
            assert slotted / 35 ** 2 >= 0.06, (x, y)
            checked += 1
    assert checked > 0

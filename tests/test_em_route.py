import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import em_route  # noqa: E402
import floorplan  # noqa: E402
import inductance  # noqa: E402
import routes  # noqa: E402

# STAND-IN LOOP
# Two 10 um columns 2 um apart, feed traces straight up 20 um, and a short across.


def loop():
    first = routes.Bar("g1", "topmetal2", 0.0, 0.0, 2.0, 10.0, "+y")
    second = routes.Bar("b1", "topmetal2", 4.0, -1.0, 6.0, 10.0, "+y")
    traces = {"g1": [floorplan.Bar((1.0, 10.0), (1.0, 30.0), 2.0)],
              "b1": [floorplan.Bar((5.0, 10.0), (5.0, 30.0), 2.0)]}
    short = floorplan.Bar((1.0, 30.0), (5.0, 30.0), 2.0)
    feed = inductance.pair(20.0, 2.0, 2.0, "topmetal2")
    return em_route.Loop({"g1": [first], "b1": [second]}, traces, short, feed, 10.0)


def test_closed_forms_add_up():
    forms = em_route.closed_forms(loop())
    first, second = loop().columns["g1"], loop().columns["b1"]
    columns = (routes.route_inductance(first) + routes.route_inductance(second)
               - 2 * routes.route_mutual(first, second))
    assert forms["columns over plane"] == pytest.approx(columns)
    assert forms["closed form, plane"] == pytest.approx(columns + forms["feed"] + forms["short"])
    assert forms["short"] == pytest.approx(inductance.partial_self(4.0, 2.0, 3.0))
    # opposite currents side by side: the loop is less than its two columns alone
    assert 0 < forms["columns free"] < 2 * inductance.partial_self(10.5, 2.0, 3.0)


def test_port_spans_the_gap_between_the_column_bottoms():
    (x0, y0), (x1, y1) = em_route._port(loop())
    assert (x0, y0, x1, y1) == (2.0, 0.0, 4.0, -1.0)
    touching = loop()
    touching.columns["b1"] = [routes.Bar("b1", "topmetal2", 1.0, 0.0, 3.0, 10.0, "+y")]
    with pytest.raises(ValueError):
        em_route._port(touching)


def rows(inductance_ph, resistance=0.5):
    return [em_route.figures(f, complex(resistance, 2 * math.pi * f * inductance_ph * 1e-12)) | {"frequency": f}
            for f in (20e9, 60.5e9)]


def test_check_passes_a_plausible_solve_and_names_each_fault():
    expected = (13.9e-12, 13.87e-12)
    assert em_route.check("drawn", rows(14.3), expected) == []
    assert "inductance" in em_route.check("drawn", rows(-1.0), expected)[0]
    assert "resistance" in em_route.check("drawn", rows(14.3, resistance=-0.1), expected)[0]
    assert em_route.check("drawn PEC", rows(14.3, resistance=0.0), expected, lossless=True) == []
    assert "far from" in em_route.check("drawn", rows(40.0), expected)[-1]
    assert "not finite" in em_route.check("drawn", rows(math.nan), expected)[0]


def test_feed_that_is_not_two_traces_fails():
    bars = [floorplan.Bar((0, 0), (0, 5), 2.0), floorplan.Bar((4, 0), (4, 5), 2.0), floorplan.Bar((8, 0), (8, 5), 2.0)]
    with pytest.raises(ValueError):
        em_route._chains(bars)

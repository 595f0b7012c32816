import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import inductance  # noqa: E402
from inductance import (  # noqa: E402
    over_plane, pair, parallel_mutual, partial_mutual, partial_self, spiral_outer, wheeler)

MU0 = 4e-7 * math.pi


# NUMERICAL NEUMANN INTEGRALS

def neumann_filaments(length, distance, points=1500):
    # Midpoint double sum of dl.dl'/r over two equal parallel filaments, lengths in um.
    step = length / points
    x = (np.arange(points) + 0.5) * step
    r = np.sqrt((x[:, None] - x[None, :]) ** 2 + distance ** 2)
    return MU0 / (4 * math.pi) * np.sum(step * step / r) * 1e-6


def neumann_bar(length, width, thickness, points=(120, 60)):
    # Filament mutual averaged over every pair of points of the section. The offsets
    # (u, v) between two points have triangular densities, and the inner line
    # integral is taken in s = r sinh(tau) so that it stays smooth as r goes to 0.
    u = (np.arange(points[0]) + 0.5) / points[0] * width
    v = (np.arange(points[1]) + 0.5) / points[1] * thickness
    weight = 4 * np.outer(width - u, thickness - v) / (width * thickness) ** 2
    weight *= (width / points[0]) * (thickness / points[1])
    r = np.hypot(u[:, None], v[None, :])
    tau = np.linspace(0, 1, 801)[None, None, :] * np.arcsinh(length / r)[:, :, None]
    line = np.trapezoid(length - r[:, :, None] * np.sinh(tau), tau, axis=2)
    return MU0 / (2 * math.pi) * np.sum(weight * line) * 1e-6


# BARS AND FILAMENTS

@pytest.mark.parametrize("length, distance", [(100, 5), (20, 10), (10, 40)])
def test_mutual_matches_neumann(length, distance):
    assert partial_mutual(length, distance) == pytest.approx(
        neumann_filaments(length, distance), rel=2e-3)


def neumann_offset(first, second, distance, points=3000):
    # Midpoint double sum over two parallel filaments of any spans along one axis.
    a = first[0] + (np.arange(points) + 0.5) * (first[1] - first[0]) / points
    b = second[0] + (np.arange(points) + 0.5) * (second[1] - second[0]) / points
    r = np.sqrt((a[:, None] - b[None, :]) ** 2 + distance ** 2)
    step = (first[1] - first[0]) * (second[1] - second[0]) / points ** 2
    return MU0 / (4 * math.pi) * np.sum(step / r) * 1e-6


@pytest.mark.parametrize("first, second, distance", [
    ((0, 10.5), (-1.7, 10.5), 4.0),    # two terminal columns of unequal length
    ((0, 20), (5, 45), 6.0),           # partly overlapping
    ((0, 8), (12, 30), 3.0),           # end to end with a gap
    ((0, 40), (10, 20), 2.5),          # one inside the other
])
def test_unequal_offset_mutual_matches_neumann(first, second, distance):
    assert parallel_mutual(first, second, distance) == pytest.approx(
        neumann_offset(first, second, distance), rel=2e-3)
    assert parallel_mutual(second, first, distance) == pytest.approx(parallel_mutual(first, second, distance))


def test_equal_aligned_mutual_is_the_closed_form():
    assert parallel_mutual((0, 30), (0, 30), 4) == pytest.approx(partial_mutual(30, 4), rel=1e-12)
    assert parallel_mutual((30, 0), (0, 30), 4) == pytest.approx(partial_mutual(30, 4), rel=1e-12)


@pytest.mark.parametrize("length, width, thickness", [(100, 10, 3), (50, 2, 0.49), (30, 6, 2)])
def test_self_matches_neumann(length, width, thickness):
    assert partial_self(length, width, thickness) == pytest.approx(
        neumann_bar(length, width, thickness), rel=0.01)


def test_thin_strip_over_plane_is_microstrip(monkeypatch):
    # 2 % because the image is a filament and not a strip, and at w/h = 2 the
    # narrow-strip formula is at the edge of its range (the Hammerstad and Jensen
    # fit, from "Accurate Models for Microstrip Computer-Aided Design", agrees).
    monkeypatch.setitem(inductance.STACK, "strip", (0.995, 0.01))
    monkeypatch.setitem(inductance.STACK, "ground", (-0.5, 0.5))
    length, width, height = 1000, 2.0, 1.0
    per_metre = over_plane(length, width, "strip", "ground") / (length * 1e-6)
    narrow = MU0 / (2 * math.pi) * math.log(8 * height / width + width / (4 * height))
    u = width / height
    f = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
    fitted = MU0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + 4 / u ** 2))
    assert per_metre == pytest.approx(narrow, rel=0.02)
    assert per_metre == pytest.approx(fitted, rel=0.02)


def test_nearer_plane_gives_less():
    near = over_plane(100, 3, "topmetal2", "topmetal1")
    far = over_plane(100, 3, "topmetal2", "metal1")
    assert near < far
    assert over_plane(100, 3, "topmetal1", "metal5") < over_plane(100, 3, "topmetal1", "metal2")


def test_pair_is_twice_self_less_mutual():
    thickness = inductance.STACK["topmetal2"][1]
    expected = 2 * (partial_self(40, 3, thickness) - partial_mutual(40, 3 + 2))
    assert pair(40, 3, 2, "topmetal2") == pytest.approx(expected, rel=1e-12)
    assert pair(40, 3, 2, "topmetal2") < pair(40, 3, 6, "topmetal2") < pair(40, 3, 20, "topmetal2")


# SPIRALS

def test_wheeler_by_hand():
    # 2 turns, 100 um outer, 60 um inner: davg 80 um, fill 0.25,
    # 2.34 * 4 pi e-7 * 4 * 80e-6 / 1.6875 = 557.6 pH
    assert wheeler(2, 100, 60) == pytest.approx(557.6e-12, rel=1e-3)


@pytest.mark.parametrize("target, turns, width, spacing", [
    (173e-12, 1, 3, 2), (140e-12, 2, 3, 2), (14e-12, 1, 2, 2), (1e-9, 3.5, 5, 2.5)])
def test_spiral_outer_inverts_wheeler(target, turns, width, spacing):
    outer = spiral_outer(target, turns, width, spacing)
    inner = outer - 2 * turns * width - 2 * (turns - 1) * spacing
    assert inner > 0
    assert wheeler(turns, outer, inner) == pytest.approx(target, rel=1e-9)


def test_spiral_that_cannot_fit():
    # 5 turns of 10 um at 5 um spacing leave no inner side below 1.37 nH.
    with pytest.raises(ValueError):
        spiral_outer(100e-12, 5, 10, 5)


# GARBLED INPUT

@pytest.mark.parametrize("call", [
    lambda: partial_self(-1, 2, 3),
    lambda: partial_self(10, math.nan, 3),
    lambda: partial_self(10, 2, 0),
    lambda: partial_mutual(10, math.inf),
    lambda: partial_mutual(0, 1),
    lambda: over_plane(10, 2, "metal9", "metal1"),
    lambda: over_plane(10, 2, "metal1", "topmetal2"),
    lambda: over_plane(10, 2, "metal3", "metal3"),
    lambda: over_plane(10, -2, "metal3", "metal1"),
    lambda: pair(10, 2, 0, "topmetal2"),
    lambda: parallel_mutual((0, 10), (0, 10), 0),
    lambda: parallel_mutual((0, 0), (0, 10), 2),
    lambda: parallel_mutual((0, 10), (0, math.nan), 2),
    lambda: pair(10, 2, 2, "TopMetal2"),
    lambda: wheeler(1, 50, 60),
    lambda: wheeler(0, 50, 40),
    lambda: spiral_outer(math.nan, 1, 2, 2),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()

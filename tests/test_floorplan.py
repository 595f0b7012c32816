import itertools
import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from floorplan import Balun, Coil, _mutual, _pair_inductance, draw, plan  # noqa: E402
from inductance import STACK, pair, partial_mutual, partial_self  # noqa: E402

THICKNESS = STACK["topmetal2"][1]

# STAND-IN CORE
# Terminal positions are placeholders until the core layout settles.
WIDTH, HEIGHT = 255.0, 110.5
TRACE = 2.0

TOP_EDGE = {
    "g1": (28.7, 2.0), "b1": (32.7, 2.0), "e1": (38.5, 2.6), "vss_e1": (43.0, 2.0),
    "c1": (57.0, 2.6), "e2": (61.4, 2.6), "vcas": (74.3, 2.6), "b2": (79.6, 2.0),
    "vdd": (102.1, 4.0), "c2": (107.4, 2.6), "cc": (113.3, 2.0),
    "e3": (151.2, 3.4), "vss_e3": (155.0, 2.0),
    "c3": (170.5, 2.0), "vdd3": (175.0, 2.5), "outp": (205.0, 2.0), "vss_ct": (212.0, 2.0),
    "outn": (219.0, 2.0),
}
TERMINALS = {net: ("top", position, size) for net, (position, size) in TOP_EDGE.items()}

COILS = [
    Coil("Lg", 173e-12, ("g1", "b1"), turns=2, trace=TRACE),
    Coil("Le1", 21e-12, ("e1", "vss_e1"), trace=TRACE),
    Coil("Lint", 27e-12, ("c1", "e2"), trace=TRACE),
    Coil("Lb2", 2e-12, ("vcas", "b2"), turns=0, trace=TRACE),
    Coil("Ld1", 37e-12, ("vdd", "c2"), trace=TRACE),
    Coil("Le3", 14e-12, ("e3", "vss_e3"), trace=TRACE),
    Balun("balun", 35e-12, 140e-12, ("c3", "vdd3"), ("outp", "outn"), "vss_ct",
          size=(50.0, 56.5), landings=(8.0, 25.0), pitches=(4.25, 14.0), trace=TRACE),
]

# small pairs for the placement cases
SIZE = 2.4
GAP = 2.0


def _pair(first, second, centre, side="top"):
    offset = (SIZE + GAP) / 2
    return {first: (side, centre - offset, SIZE), second: (side, centre + offset, SIZE)}


def stand_in():
    return plan(WIDTH, HEIGHT, TERMINALS, COILS)


def _pair_h(length, trace, gap):
    return pair(length, trace, gap, "topmetal2")


# FEEDS

def test_straight_feed_is_one_pair():
    terminals = {"a": ("top", 50.0, 2.0), "b": ("top", 56.0, 2.0)}
    result = plan(100, 50, terminals, [Coil("L", 30e-12, ("a", "b"), trace=2.0)], clearance=20)
    assert result.outlines["L"].box.bottom == pytest.approx(70.0)
    assert result.feed_inductance["L"] == pytest.approx(_pair_h(20, 2.0, 4.0), rel=1e-12)
    assert len(result.feeds["L"]) == 2


def test_right_edge_feed():
    terminals = {"a": ("right", 20.0, 2.0), "b": ("right", 26.0, 2.0)}
    result = plan(100, 50, terminals, [Coil("L", 20e-12, ("a", "b"), trace=2.0)])
    assert result.outlines["L"].box.left == pytest.approx(110.0)
    assert result.feed_inductance["L"] == pytest.approx(_pair_h(10, 2.0, 4.0), rel=1e-12)


def test_coil_at_the_corner_shifts_and_jogs():
    # An 80 pH turn of 5 um trace is about 37 um wide, so it stops at the corner
    # (x = 100). Its pair is 12 um wide and lands 6 um inside that side, at x = 94,
    # so the feed jogs 2 um. The jog needs 2 + 2 * 5 + 2 * 2 = 16 um of room.
    terminals = {"a": ("top", 94.0, 2.0), "b": ("top", 98.0, 2.0)}
    result = plan(100, 50, terminals, [Coil("L", 80e-12, ("a", "b"), trace=5.0)])
    assert result.outlines["L"].box.right == pytest.approx(100.0)
    assert result.outlines["L"].box.bottom == pytest.approx(66.0)
    assert len(result.feeds["L"]) == 6

    # The two risers couple, so the loop is more than its legs but less than one
    # straight run of the whole length.
    legs = 2 * _pair_h(8, 5.0, 2.0) + _pair_h(2, 5.0, 2.0)
    assert legs < result.feed_inductance["L"] < _pair_h(18, 5.0, 2.0)


def test_parallel_filaments():
    # fully side by side, then end to end (Grover's identity)
    assert _mutual(((0, 0), (0, 30)), ((4, 0), (4, 30)), 0.1) == pytest.approx(
        partial_mutual(30, 4), rel=1e-12)
    end_to_end = (partial_mutual(50, 4) - partial_mutual(20, 4) - partial_mutual(30, 4)) / 2
    assert _mutual(((0, 0), (0, 20)), ((4, 20), (4, 50)), 0.1) == pytest.approx(end_to_end, rel=1e-9)
    assert _mutual(((0, 0), (0, 20)), ((4, 50), (4, 20)), 0.1) == pytest.approx(-end_to_end, rel=1e-9)
    assert _mutual(((0, 0), (0, 20)), ((4, 30), (24, 30)), 0.1) == 0.0


def test_split_run_matches_one_pair():
    whole = _pair_h(20, 2.0, 3.0)
    assert _pair_inductance([(0, 0), (0, 20)], 2.0, 3.0) == pytest.approx(whole, rel=1e-12)
    assert _pair_inductance([(0, 0), (0, 8), (0, 20)], 2.0, 3.0) == pytest.approx(whole, rel=0.02)


# NEIGHBOURS

@pytest.mark.parametrize("order", [0, 1])
def test_neighbour_moves_the_larger_coil_sideways(order):
    terminals = {**_pair("a", "b", 50), **_pair("c", "d", 62)}
    small = Coil("small", 15e-12, ("a", "b"), trace=SIZE)
    large = Coil("large", 80e-12, ("c", "d"), trace=SIZE)
    result = plan(200, 50, terminals, [small, large] if order == 0 else [large, small])
    first, second = result.outlines["small"].box, result.outlines["large"].box
    assert first.bottom == pytest.approx(60.0)
    assert result.feed_inductance["small"] == pytest.approx(_pair_h(10, SIZE, GAP))

    # beside the small coil rather than above it, for less than the straight run over it
    assert second.left == pytest.approx(first.right + 10.0)
    assert second.bottom < first.top
    pushed_out = _pair_h(first.top - first.bottom + 20, SIZE, GAP)
    assert result.feed_inductance["large"] < pushed_out


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("clearance, sideways", [(10.0, True), (5.0, False)])
def test_shallow_strap_keeps_the_cheaper_spot(order, clearance, sideways):
    # A 2 pH strap is only about 4 um deep, so stepping over it can cost less than the
    # jog, whose room alone (10.8 um) is more than a 5 um clearance.
    terminals = {"s1": ("top", 60.0, SIZE), "s2": ("top", 95.0, SIZE), **_pair("c", "d", 104)}
    coils = [Coil("Ls", 2e-12, ("s1", "s2"), turns=0, trace=SIZE),
             Coil("L", 30e-12, ("c", "d"), trace=SIZE)]
    result = plan(200, 50, terminals, coils if order == 0 else coils[::-1], clearance=clearance)
    strap, coil = result.outlines["Ls"].box, result.outlines["L"].box
    over = _pair_h(strap.top - 50 + clearance, SIZE, GAP)
    if sideways:
        assert coil.left == pytest.approx(strap.right + clearance)
        assert result.feed_inductance["L"] < over
    else:
        assert coil.bottom == pytest.approx(strap.top + clearance)
        assert (coil.left + coil.right) / 2 == pytest.approx(104.0)
        assert result.feed_inductance["L"] == pytest.approx(over, rel=1e-12)


# BALUN

def _balun_terminals():
    return {"p1": ("top", 48.0, 2.0), "p2": ("top", 52.0, 2.0),
            "sp": ("top", 62.0, 2.0), "tap": ("top", 67.0, 2.0), "sn": ("top", 72.0, 2.0)}


def _drawn(**change):
    values = dict(size=(40.0, 40.0), landings=(8.0, 25.0), pitches=(4.0, 10.0), trace=2.0) | change
    return Balun("T1", 35e-12, 140e-12, ("p1", "p2"), ("sp", "sn"), "tap", **values)


def test_balun_over_its_terminals_has_straight_feeds():
    balun = _drawn()
    result = plan(150, 60, _balun_terminals(), [balun])
    box = result.outlines["T1"].box
    assert box.bottom == pytest.approx(70.0)
    assert box.left < 50.0 - 3.0 and 67.0 + 6.0 < box.right

    assert result.feed_inductance["T1 primary"] == pytest.approx(_pair_h(10, 2.0, 2.0), rel=1e-12)
    assert result.feed_inductance["T1 secondary"] == pytest.approx(_pair_h(10, 2.0, 8.0), rel=1e-12)
    assert result.feed_inductance["T1 centre"] == pytest.approx(
        partial_self(10, 2.0, THICKNESS), rel=1e-12)
    assert len(result.feeds["T1 primary"]) == len(result.feeds["T1 secondary"]) == 2
    assert len(result.feeds["T1 centre"]) == 1

    primary = max(bar.box().right for bar in result.feeds["T1 primary"])
    secondary = min(bar.box().left for bar in result.feeds["T1 secondary"])
    assert primary + 2.0 <= secondary


@pytest.mark.parametrize("change", [
    {"sn": ("right", 30.0, 2.0)},
    {"tap": ("top", 70.5, 2.0)},
    {"p1": ("top", 78.0, 2.0), "p2": ("top", 82.0, 2.0)},
])
def test_balun_terminals_out_of_order_raise(change):
    balun = _drawn()
    with pytest.raises(ValueError, match="T1"):
        plan(150, 60, {**_balun_terminals(), **change}, [balun])


@pytest.mark.parametrize("pitches", [(4.5, 14.0), (4.0, 10.0)])
def test_balun_leads_off_the_feed_pitch_raise(pitches):
    balun = _drawn(pitches=pitches)
    terminals = {**_balun_terminals(), "sp": ("top", 60.0, 2.0), "sn": ("top", 74.0, 2.0)}
    with pytest.raises(ValueError, match="leads are drawn"):
        plan(150, 60, terminals, [balun])


def test_stand_in_balun():
    result = stand_in()
    box = result.outlines["balun"].box
    assert (box.right - box.left, box.top - box.bottom) == pytest.approx((50.0, 56.5))

    # Each feed ends on its drawn leads, so the jogs take up what the drawing leaves.
    ends = {part: max(bar.end[1] for bar in result.feeds[f"balun {part}"]) for part in ("primary", "secondary")}
    assert ends == pytest.approx({"primary": box.bottom, "secondary": box.bottom})
    top = [bar for bar in result.feeds["balun centre"] if bar.end[1] == pytest.approx(box.bottom)]
    assert top[0].end[0] == pytest.approx(box.left + 25.0)
    primary = [bar.end[0] for bar in result.feeds["balun primary"] if bar.end[1] == pytest.approx(box.bottom)]
    assert sum(primary) / 2 == pytest.approx(box.left + 8.0)
    assert result.feed_inductance["balun secondary"] < 0.2 * 140e-12
    assert result.feed_inductance["balun primary"] < 0.5 * 35e-12


def test_stand_in_feeds():
    result = stand_in()
    for name in ("Lg", "Le1", "Lint", "Ld1", "Le3", "balun primary", "balun secondary", "balun centre"):
        assert result.feed_inductance[name] > 0, name
    assert result.feed_inductance["Lb2"] == 0.0
    assert result.feed_inductance["Le3"] == pytest.approx(_pair_h(10, TRACE, 1.1))


# CLEARANCES

def test_outlines_keep_clear():
    result = stand_in()
    core = type(result.outlines["Lg"].box)(0, 0, WIDTH, HEIGHT)
    for outline in result.outlines.values():
        least = 0.0 if outline.kind == "strap" else 10.0
        assert outline.box.separation(core) >= least - 1e-9, outline.name
    for first, second in itertools.combinations(result.outlines.values(), 2):
        assert first.box.separation(second.box) >= 10.0 - 1e-9, (first.name, second.name)


def test_feeds_keep_clear():
    result = stand_in()
    for (name, bars), (other, others) in itertools.permutations(result.feeds.items(), 2):
        if name.split()[0] == other.split()[0]:
            continue
        for bar, foreign in itertools.product(bars, others):
            assert bar.box().separation(foreign.box()) >= 2.0 - 1e-9, (name, other)
        for outline in result.outlines.values():
            if outline.name != name.split()[0]:
                for bar in bars:
                    assert bar.box().separation(outline.box) >= 2.0 - 1e-9, (name, outline.name)


# GARBLED INPUT

def test_missing_terminal_raises():
    with pytest.raises(ValueError, match="vss_e9"):
        plan(WIDTH, HEIGHT, TERMINALS, [Coil("Le9", 20e-12, ("e3", "vss_e9"))])


def test_ends_on_two_edges_raise():
    terminals = {**TERMINALS, "x": ("right", 40.0, 2.0)}
    with pytest.raises(ValueError):
        plan(WIDTH, HEIGHT, terminals, [Coil("Lx", 20e-12, ("e3", "x"))])


# PICTURE

def test_png_is_small_and_repeatable(tmp_path):
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    draw(stand_in(), first)
    draw(stand_in(), second)
    data = first.read_bytes()
    assert data == second.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert data[12:16] == b"IHDR"
    width, height = struct.unpack(">II", data[16:24])
    assert (width, height) == (900, 600)
    assert len(data) < 80_000
    assert b"tEXt" not in data and b"tIME" not in data

import itertools
import math
from dataclasses import dataclass, field

from inductance import STACK, pair, parallel_mutual, partial_self, spiral_outer

LAYER = "topmetal2"
CLEARANCE = 10.0
TURN_SPACING = 2.0        # TopMetal2 minimum space
SIDES = ("top", "right")
BALUN_SHIFTS = 5          # landing positions tried along the balun


@dataclass
class Coil:
    name: str
    inductance: float
    ends: tuple
    turns: int = 1            # 0 is a straight strap
    trace: float = 3.0


@dataclass
class Balun:
    name: str
    primary: float            # winding inductances, to weigh the feeds
    secondary: float
    ends_primary: tuple
    ends_secondary: tuple
    centre: str
    size: tuple               # drawn width and height, leads included
    landings: tuple           # primary and secondary lead centres from the drawing's left edge
    pitches: tuple            # lead pitch of the primary and of the secondary pair
    trace: float = 3.0


@dataclass
class Box:
    left: float
    bottom: float
    right: float
    top: float

    def separation(self, other):
        across = max(other.left - self.right, self.left - other.right)
        up = max(other.bottom - self.top, self.bottom - other.top)
        return max(across, up)


@dataclass
class Outline:
    name: str
    box: Box
    kind: str                 # spiral, strap or balun
    turns: object = 1


@dataclass
class Bar:
    start: tuple
    end: tuple
    width: float

    def box(self):
        half = self.width / 2
        return Box(min(self.start[0], self.end[0]) - half, min(self.start[1], self.end[1]) - half,
                   max(self.start[0], self.end[0]) + half, max(self.start[1], self.end[1]) + half)


@dataclass
class Plan:
    width: float
    height: float
    terminals: dict
    outlines: dict = field(default_factory=dict)
    feeds: dict = field(default_factory=dict)
    feed_inductance: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)


# EDGE GEOMETRY
# Positions along an edge are "along", distances out of the core are "out".

def _point(side, width, height, along, out):
    return (along, height + out) if side == "top" else (width + out, along)


def _out_of(side, width, height, box):
    return box.top - height if side == "top" else box.right - width


def _along_of(side, box):
    return (box.left, box.right) if side == "top" else (box.bottom, box.top)


def _box(side, width, height, along, out, span, depth):
    (x0, y0), (x1, y1) = (_point(side, width, height, along, out),
                          _point(side, width, height, along + span, out + depth))
    return Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _ends(terminals, name, nets):
    for net in nets:
        if net not in terminals:
            raise ValueError(f"{name}: no terminal for net {net!r}")
    (side, first, first_size), (other, second, second_size) = (terminals[net] for net in nets)
    if side not in SIDES or side != other:
        raise ValueError(f"{name}: ends {nets} are not on one top or right edge")
    gap = abs(second - first) - (first_size + second_size) / 2
    if gap <= 0:
        raise ValueError(f"{name}: terminals {nets} overlap")
    return side, (first + second) / 2, gap


def _jogs(middle, landing):
    return abs(landing - middle) > 1e-9


def _jog_room(trace, gap):
    # A jog runs halfway out and keeps the minimum space to the edge and to the coil.
    return gap + 2 * trace + 2 * TURN_SPACING


def _route(side, width, height, middle, landing, out):
    points = [(middle, 0.0)]
    if _jogs(middle, landing):
        points += [(middle, out / 2), (landing, out / 2)]
    points.append((landing, out))
    return [_point(side, width, height, along, distance) for along, distance in points]


# LOOP INDUCTANCE
# Each leg of a route is one pair() or partial_self(). Parallel legs of a jogged route
# also couple, and leaving that out would make a jog look cheaper than a straight run.

def _shifted(start, end, distance):
    length = math.dist(start, end)
    nx, ny = -(end[1] - start[1]) / length, (end[0] - start[0]) / length
    return ((start[0] + distance * nx, start[1] + distance * ny),
            (end[0] + distance * nx, end[1] + distance * ny))


def _mutual(first, second, nearest):
    (a0, a1), (b0, b1) = first, second
    vertical = a0[0] == a1[0]
    if vertical != (b0[0] == b1[0]):
        return 0.0
    axis, across = (1, 0) if vertical else (0, 1)
    distance = max(abs(a0[across] - b0[across]), nearest)
    sense = math.copysign(1, a1[axis] - a0[axis]) * math.copysign(1, b1[axis] - b0[axis])
    return sense * parallel_mutual((a0[axis], a1[axis]), (b0[axis], b1[axis]), distance)


def _legs(points):
    points = [p for index, p in enumerate(points) if index == 0 or p != points[index - 1]]
    return list(zip(points, points[1:]))


def _pair_inductance(points, trace, gap):
    legs = _legs(points)
    thickness = STACK[LAYER][1]
    nearest = 0.2235 * (trace + thickness)
    henries = sum(pair(math.dist(start, end), trace, gap, LAYER) for start, end in legs)
    offset = (gap + trace) / 2
    for first, second in itertools.combinations(legs, 2):
        for sign_a, sign_b in itertools.product((1, -1), repeat=2):
            henries += 2 * sign_a * sign_b * _mutual(
                _shifted(*first, sign_a * offset), _shifted(*second, sign_b * offset), nearest)
    return henries


def _bar_inductance(points, trace):
    legs = _legs(points)
    thickness = STACK[LAYER][1]
    nearest = 0.2235 * (trace + thickness)
    henries = sum(partial_self(math.dist(start, end), trace, thickness) for start, end in legs)
    for first, second in itertools.combinations(legs, 2):
        henries += 2 * _mutual(first, second, nearest)
    return henries


# FEED BARS

def _offset(points, distance):
    # Shift an axis-aligned polyline to its left, mitring the corners.
    normals = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        length = math.hypot(x1 - x0, y1 - y0)
        normals.append((-(y1 - y0) / length, (x1 - x0) / length))
    shifted = [(points[0][0] + distance * normals[0][0], points[0][1] + distance * normals[0][1])]
    for corner, before, after in zip(points[1:-1], normals, normals[1:]):
        nx, ny = (after if before == after else (before[0] + after[0], before[1] + after[1]))
        shifted.append((corner[0] + distance * nx, corner[1] + distance * ny))
    shifted.append((points[-1][0] + distance * normals[-1][0],
                    points[-1][1] + distance * normals[-1][1]))
    return shifted


def _pair_feed(points, trace, gap):
    points = [p for index, p in enumerate(points) if index == 0 or p != points[index - 1]]
    offset = (gap + trace) / 2
    bars = []
    for side in (offset, -offset):
        line = _offset(points, side)
        bars += [Bar(start, end, trace) for start, end in zip(line, line[1:])]
    return bars, _pair_inductance(points, trace, gap)


def _bar_feed(points, trace):
    return [Bar(start, end, trace) for start, end in _legs(points)], _bar_inductance(points, trace)


def _strap_length(inductance, trace, gap):
    low, high = 0.01, 1e4
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if pair(middle, trace, gap, LAYER) < inductance else (low, middle)
    return high


# BALUN

def _place_balun(result, balun, clearance):
    width, height, terminals = result.width, result.height, result.terminals
    side, primary_mid, primary_gap = _ends(terminals, balun.name, balun.ends_primary)
    other, secondary_mid, secondary_gap = _ends(terminals, balun.name, balun.ends_secondary)
    if (side, other) != ("top", "top"):
        raise ValueError(f"{balun.name}: both windings must land on the top edge")
    if balun.centre not in terminals or terminals[balun.centre][0] != "top":
        raise ValueError(f"{balun.name}: centre tap {balun.centre!r} is not a top-edge terminal")
    if secondary_mid <= primary_mid:
        raise ValueError(f"{balun.name}: primary ends must lie left of the secondary ends")

    # The drawn leads must sit at the pitch of the feeds that meet them.
    for part, gap, pitch in (("primary", primary_gap, balun.pitches[0]),
                             ("secondary", secondary_gap, balun.pitches[1])):
        if abs(balun.trace + gap - pitch) > 0.01:
            raise ValueError(f"{balun.name}: {part} leads are drawn at {pitch} um, "
                             f"the core terminals need {balun.trace + gap:.3f} um")
    tap = terminals[balun.centre][1]
    if abs(tap - secondary_mid) > 0.01:
        raise ValueError(f"{balun.name}: centre tap {balun.centre!r} is not midway between "
                         f"the secondary terminals, where the drawn tap lands")

    # The drawing fixes how far apart the two windings land, and jogs take up the
    # rest. Feeds are weighed against their own windings, because the same feed upsets
    # the smaller primary more.
    drawn_apart = balun.landings[1] - balun.landings[0]
    shortfall = secondary_mid - primary_mid - drawn_apart
    best = None
    for step in range(BALUN_SHIFTS if abs(shortfall) > 1e-9 else 1):
        primary_shift = shortfall * step / (BALUN_SHIFTS - 1)
        primary_landing = primary_mid + primary_shift
        secondary_landing = secondary_mid - (shortfall - primary_shift)
        out = clearance
        if _jogs(primary_mid, primary_landing):
            out = max(out, _jog_room(balun.trace, primary_gap))
        if _jogs(secondary_mid, secondary_landing):
            out = max(out, _jog_room(balun.trace, secondary_gap))
        feeds = {
            "primary": _pair_feed(_route("top", width, height, primary_mid, primary_landing, out),
                                  balun.trace, primary_gap),
            "secondary": _pair_feed(_route("top", width, height, secondary_mid, secondary_landing, out),
                                    balun.trace, secondary_gap),
        }
        if not all(first.box().separation(second.box()) >= TURN_SPACING - 1e-9
                   for first in feeds["primary"][0] for second in feeds["secondary"][0]):
            continue
        score = feeds["primary"][1] / balun.primary + feeds["secondary"][1] / balun.secondary
        if best is None or score < best[0] - 1e-12:
            left = primary_landing - balun.landings[0]
            best = (score, left, out, secondary_landing - secondary_mid, feeds)
    if best is None:
        raise ValueError(f"{balun.name}: the primary and secondary feeds cross wherever the balun sits")
    _, left, out, secondary_shift, feeds = best

    box = Box(left, height + out, left + balun.size[0], height + out + balun.size[1])
    result.outlines[balun.name] = Outline(balun.name, box, "balun", (1, 2))
    result.labels[balun.name] = f"{balun.primary * 1e12:.0f}:{balun.secondary * 1e12:.0f} pH"
    for part, (bars, henries) in feeds.items():
        result.feeds[f"{balun.name} {part}"] = bars
        result.feed_inductance[f"{balun.name} {part}"] = henries

    # centre tap, one bar between the secondary feeds, returned through vss
    route = _route("top", width, height, tap, tap + secondary_shift, out)
    bars, henries = _bar_feed(route, balun.trace)
    result.feeds[f"{balun.name} centre"] = bars
    result.feed_inductance[f"{balun.name} centre"] = henries


# COILS

def _footprint(coil):
    if coil.turns == 0:
        return 0.0
    return spiral_outer(coil.inductance, coil.turns, coil.trace, TURN_SPACING)


def _push_out(side, width, height, along, out, span, depth, placed, clearance):
    moved = True
    while moved:
        moved = False
        box = _box(side, width, height, along, out, span, depth)
        obstacles = [(item, clearance) for item in placed["outlines"]]
        obstacles += [(item, TURN_SPACING) for item in placed["bars"]]
        for other, least in obstacles:
            if box.separation(other) < least:
                out = _out_of(side, width, height, other) + least
                moved = True
                break
    return out, box


def _clear(bars, placed):
    return all(bar.box().separation(other) >= TURN_SPACING - 1e-9
               for bar in bars for other in placed["outlines"] + placed["bars"])


def _place_coil(result, coil, placed, clearance):
    width, height = result.width, result.height
    side, middle, gap = _ends(result.terminals, coil.name, coil.ends)

    # Keep the corner free, so that the top and right rows never meet there.
    limit = width if side == "top" else height

    if coil.turns == 0:
        span, depth = 2 * coil.trace + gap, _strap_length(coil.inductance, coil.trace, gap)
        along = min(middle - span / 2, limit - span)
        _, box = _push_out(side, width, height, along, 0.0, span, depth, placed, clearance)
        result.outlines[coil.name] = Outline(coil.name, box, "strap", coil.turns)
        result.labels[coil.name] = f"{coil.inductance * 1e12:.0f} pH"
        result.feeds[coil.name], result.feed_inductance[coil.name] = [], 0.0
        placed["outlines"].append(box)
        return

    # Besides the centred spot, try a spot just past each neighbour in the way, on
    # either side, and push each of them out until they are clear.
    span = depth = _footprint(coil)
    centred = min(middle - span / 2, limit - span)
    candidates = [centred]
    first = _box(side, width, height, centred, clearance, span, depth)
    for other in placed["outlines"]:
        if first.separation(other) < clearance:
            low, high = _along_of(side, other)
            candidates += [low - clearance - span, high + clearance]

    half = coil.trace + gap / 2
    best = None
    for along in candidates:
        if along > limit - span + 1e-9:
            continue
        landing = min(max(middle, along + half), along + span - half)
        out = max(clearance, _jog_room(coil.trace, gap)) if _jogs(middle, landing) else clearance
        out, box = _push_out(side, width, height, along, out, span, depth, placed, clearance)
        bars, henries = _pair_feed(_route(side, width, height, middle, landing, out), coil.trace, gap)
        if _clear(bars, placed) and (best is None or henries < best[0] - 1e-18):
            best = (henries, box, bars)
    if best is None:
        raise ValueError(f"{coil.name}: no clear spot for the coil and its feed")
    henries, box, bars = best

    result.outlines[coil.name] = Outline(coil.name, box, "spiral", coil.turns)
    result.labels[coil.name] = f"{coil.inductance * 1e12:.0f} pH"
    result.feeds[coil.name], result.feed_inductance[coil.name] = bars, henries
    placed["outlines"].append(box)
    placed["bars"] += [bar.box() for bar in bars]


def plan(width, height, terminals, coils, clearance=CLEARANCE):
    """terminals: {net: (side, position, size)} with side 'top' or 'right', position the
    terminal's centre along that edge in um, and size its width in um.
    coils: Coil and Balun entries, each coil's ends being a pair of terminal nets. Every
    balun terminal is on the top edge, primary ends left of the secondary ends.
    Returns a Plan with .outlines, .feeds (name -> feed bars) and .feed_inductance
    (name -> henries, the whole go-and-return loop). The balun's entries are named
    "<name> primary", "<name> secondary" and "<name> centre"."""
    if not (width > 0 and height > 0 and math.isfinite(width + height)):
        raise ValueError(f"core of {width} by {height} um")
    for net, (side, position, size) in terminals.items():
        if side not in SIDES or not (math.isfinite(position) and math.isfinite(size) and size > 0):
            raise ValueError(f"terminal {net!r} is garbled: {(side, position, size)}")
    result = Plan(width, height, dict(terminals))

    baluns = [coil for coil in coils if isinstance(coil, Balun)]
    for balun in baluns:
        _place_balun(result, balun, clearance)
    placed = {
        "outlines": [result.outlines[balun.name].box for balun in baluns],
        "bars": [bar.box() for bars in result.feeds.values() for bar in bars],
    }

    # Small coils go first so that they sit nearest the edge, whatever the list order.
    spirals = [coil for coil in coils if not isinstance(coil, Balun)]
    sizes = {coil.name: _footprint(coil) for coil in spirals}
    for coil in sorted(spirals, key=lambda coil: (sizes[coil.name], coil.name)):
        _place_coil(result, coil, placed, clearance)
    return result


# PICTURE

def draw(result, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=(9, 6), dpi=100)
    axes.add_patch(Rectangle((0, 0), result.width, result.height, facecolor="0.85", edgecolor="0.3"))
    axes.text(result.width / 2, result.height / 2, "lna_core", ha="center", va="center", color="0.3")

    for net, (side, position, size) in result.terminals.items():
        x, y = _point(side, result.width, result.height, position, 0.0)
        across, up = (size, 1.5) if side == "top" else (1.5, size)
        axes.add_patch(Rectangle((x - across / 2, y - up / 2), across, up, color="tab:blue", lw=0))

    for name, bars in result.feeds.items():
        for bar in bars:
            box = bar.box()
            axes.add_patch(Rectangle((box.left, box.bottom), box.right - box.left, box.top - box.bottom,
                                     color="tab:orange", lw=0))

    for name, outline in result.outlines.items():
        box = outline.box
        filled = outline.kind == "strap"
        axes.add_patch(Rectangle((box.left, box.bottom), box.right - box.left, box.top - box.bottom,
                                 fill=filled, facecolor="tab:green", edgecolor="tab:green", lw=1.2))
        if outline.kind == "balun":
            feeds = "/".join(f"{result.feed_inductance[f'{name} {part}'] * 1e12:.1f}"
                             for part in ("primary", "secondary", "centre"))
            text = f"{name}\n{result.labels[name]}\nfeeds {feeds} pH"
        else:
            text = f"{name}\n{result.labels[name]}\nfeed {result.feed_inductance[name] * 1e12:.1f} pH"
        axes.text((box.left + box.right) / 2, box.top + 2, text, ha="center", va="bottom", fontsize=7)

    boxes = [outline.box for outline in result.outlines.values()]
    left = min([0.0] + [box.left for box in boxes]) - 15
    right = max([result.width] + [box.right for box in boxes]) + 15
    top = max([result.height] + [box.top for box in boxes]) + 30
    axes.set_xlim(left, right)
    axes.set_ylim(-10, top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    figure.tight_layout()

    # No software or time stamp, so that the same plan gives the same bytes.
    figure.savefig(png_path, format="png", metadata={"Software": None})
    plt.close(figure)

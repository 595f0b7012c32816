import itertools
import math
from dataclasses import dataclass

import numpy as np

import inductance

RETURN_PLANE = "metal1"  # ties and rings under the row; no plane lies under the RF wiring

# The nets whose routes carry one coil's current, the first net's end leading.
# Ld1's far end lands on both c2 and cc.
LOOPS = {
    "lg": ("g1", "b1"),
    "le1": ("e1", "vss_e1"),
    "lint": ("c1", "e2"),
    "lb2": ("vcas", "b2"),
    "ld1": ("vdd", "c2", "cc"),
    "le3": ("e3", "vss_e3"),
    "balun": ("c3", "vdd3"),
}
COUPLING_FLOOR = 0.01  # k below this is left out of the netlist
DIRECTIONS = {"+x": ("x", 1), "-x": ("x", -1), "+y": ("y", 1), "-y": ("y", -1)}


@dataclass(frozen=True)
class Bar:
    """One series bar of an RF route. direction is the sense of the current that flows
    from the devices out to the coil terminal; count halves in parallel share it."""
    net: str
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    direction: str
    count: int = 1

    def __post_init__(self):
        if self.direction not in DIRECTIONS:
            raise ValueError(f"{self.net}: direction {self.direction!r} is not one of {sorted(DIRECTIONS)}")
        if not (self.x1 > self.x0 and self.y1 > self.y0) or self.count < 1:
            raise ValueError(f"{self.net}: empty bar {self}")

    @property
    def axis(self):
        return DIRECTIONS[self.direction][0]

    @property
    def sense(self):
        return DIRECTIONS[self.direction][1]

    @property
    def span(self):
        return (self.x0, self.x1) if self.axis == "x" else (self.y0, self.y1)

    @property
    def across(self):
        return (self.y0 + self.y1) / 2 if self.axis == "x" else (self.x0 + self.x1) / 2

    @property
    def length(self):
        return self.span[1] - self.span[0]

    @property
    def width(self):
        return (self.y1 - self.y0) if self.axis == "x" else (self.x1 - self.x0)


# SELF AND MUTUAL TERMS

def self_inductance(bar):
    return inductance.over_plane(bar.length, bar.width, bar.layer, RETURN_PLANE) / bar.count


def mutual(first, second):
    """Mutual of two bars over the return plane, signed by their senses: the direct
    filament mutual less the mutual with the other bar's image under the plane. Bars
    at right angles have none, and halves in parallel are left out because their
    two currents run from both ends towards the centre."""
    if first.axis != second.axis or first.count > 1 or second.count > 1:
        return 0.0
    height = (inductance.height_over(first.layer, RETURN_PLANE), inductance.height_over(second.layer, RETURN_PLANE))
    lateral = first.across - second.across
    # Bars that touch or overlap across the current are taken at their geometric mean
    # distance, as a bar is with itself.
    nearest = 0.2235 * (max(first.width, second.width) + inductance.STACK[first.layer][1])
    direct = max(math.hypot(lateral, height[0] - height[1]), nearest)
    image = math.hypot(lateral, height[0] + height[1])
    value = (inductance.parallel_mutual(first.span, second.span, direct)
             - inductance.parallel_mutual(first.span, second.span, image))
    return first.sense * second.sense * value


def route_inductance(bars):
    """Self inductance of one route: every bar over the plane and every two of its bars' mutual."""
    bars = list(bars)
    if not bars:
        raise ValueError("a route with no bars")
    total = sum(self_inductance(bar) for bar in bars)
    total += sum(2 * mutual(a, b) for a, b in itertools.combinations(bars, 2))
    return total


def route_mutual(first, second):
    """Mutual of two routes, each taken with its current flowing out to its terminal."""
    return sum(mutual(a, b) for a in first for b in second)


# BOOKKEEPING

class Routes:
    """Bars recorded by net. Bars of a net that the coil current does not cross are kept apart."""

    def __init__(self):
        self.carried = {}
        self.unused = {}
        self.reasons = {}

    def record(self, net, layer, box, direction, count=1, left_out=None):
        """A bar that carries the coil current, or with left_out the reason why it does not."""
        bar = Bar(net, layer, box.x0, box.y0, box.x1, box.y1, direction, count)
        if left_out is None:
            self.carried.setdefault(net, []).append(bar)
        else:
            self.unused.setdefault(net, []).append(bar)
            self.reasons.setdefault(net, set()).add(left_out)
        return bar

    def inductances(self):
        return {net: route_inductance(bars) for net, bars in self.carried.items()}

    def couplings(self):
        """Coupling factor of every two routes, with both currents taken outwards."""
        own = self.inductances()
        factors = {}
        for a, b in itertools.combinations(sorted(self.carried), 2):
            factors[(a, b)] = route_mutual(self.carried[a], self.carried[b]) / math.sqrt(own[a] * own[b])
        return factors


def pico(henries):
    return f"{henries * 1e12:.2f}"


def inductor(net):
    """Name of a route's inductor in netlist/coils.sp."""
    return f"lr{net}"


def carried(factors):
    return {pair: factor for pair, factor in factors.items() if abs(factor) >= COUPLING_FLOOR}


def check_passive(own, factors):
    """The routes' inductance matrix must be positive definite, or the coupled routes would make energy."""
    nets = sorted(own)
    index = {net: i for i, net in enumerate(nets)}
    matrix = np.diag([own[net] for net in nets])
    for (a, b), factor in factors.items():
        matrix[index[a], index[b]] = matrix[index[b], index[a]] = factor * math.sqrt(own[a] * own[b])
    lowest = np.linalg.eigvalsh(matrix).min()
    if lowest <= 0:
        raise ValueError(f"the route inductance matrix is not positive definite (eigenvalue {lowest:.3e})")


def write(routes, feeds, path, coupling_path):
    """The generated route files that netlist/coils.sp reads: the parameters, and the
    coupling lines that it includes inside its subcircuit. feeds maps a floor-plan feed
    name to its go-and-return inductance."""
    own = routes.inductances()
    factors = routes.couplings()
    kept = carried(factors)
    for coil, nets in LOOPS.items():
        missing = [net for net in nets if net not in own]
        if missing:
            raise ValueError(f"{coil}: no route recorded for {', '.join(missing)}")
    check_passive(own, kept)

    lines = [
        "* Generated by layout/lna_core.py (make layout) from the drawn core and its floor plan. Do not edit.",
        "* Each route is the core wiring from a coil terminal to its devices, as partial",
        "* inductance over the Metal1 ground, with the mutual of its own parallel bars.",
        "* Each feed is half of a coil's go-and-return pair outside the core, for one end.",
    ]
    for net in sorted(own):
        lines.append(f".param route_{net}={pico(own[net])}p")
    for name in sorted(feeds):
        key = name.replace(" ", "_")
        share = 1.0 if name.endswith("centre") else 0.5
        lines.append(f".param feed_{key}={pico(feeds[name] * share)}p")

    lines.append("* PAIR MUTUALS")
    for coil, (a, *others) in LOOPS.items():
        for b in others:
            mutual_henries = factors[tuple(sorted((a, b)))] * math.sqrt(own[a] * own[b])
            lines.append(f"* {coil}, {a} and {b}: {pico(own[a] + own[b])} pH as two routes, "
                         f"{pico(own[a] + own[b] - 2 * mutual_henries)} pH with the mutual, "
                         f"{pico(2 * mutual_henries)} pH taken off")
    dropped = {pair: factor for pair, factor in factors.items() if pair not in kept}
    if dropped:
        (a, b), factor = max(dropped.items(), key=lambda item: abs(item[1]))
        lines.append(f"* {len(kept)} couplings carried; the largest left out is k {factor:.4f} ({a}, {b})")
    for net in sorted(routes.unused):
        lines.append(f"* {net}: {pico(route_inductance(routes.unused[net]))} pH more drawn, not carried because "
                     f"it {' and '.join(sorted(routes.reasons[net]))}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")

    lines = [
        "* Generated by layout/lna_core.py (make layout) from the drawn core. Do not edit.",
        f"* Every two core routes coupled by k of at least {COUPLING_FLOOR}, both currents",
        "* taken out to the terminals, which is the dotted end of each route inductor.",
    ]
    for (a, b), factor in kept.items():
        lines.append(f"k_{a}_{b} {inductor(a)} {inductor(b)} {factor:.4f}")
    coupling_path.parent.mkdir(parents=True, exist_ok=True)
    coupling_path.write_text("\n".join(lines) + "\n")

import argparse
import csv
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import em_setup  # noqa: E402
import floorplan  # noqa: E402
import inductance  # noqa: E402
import routes  # noqa: E402

COIL = "lg"
FREQUENCIES = (10e9, 20e9, 40e9, 60.5e9, 80e9, 100e9)
CENTRE = 60.5e9

# BOX, in um
AIR_TOP = 40.0
MARGIN = 20.0
TOPMETAL2_CONDUCTIVITY = 3.0e7  # about 11 mohm/sq at 3 um
PORT_IMPEDANCE = 5.0
FAR_SIZE = 5.0                  # largest element away from the metal
GROWTH = 3.0                    # element growth away from the metal

# A case took 8.5 GB at 62k tetrahedra and 12.9 GB at 95k here, so this keeps one
# near 12 GB.
MOST_TETRAHEDRA = 90_000

UM = 1e-6


@dataclass
class Loop:
    columns: dict          # net -> TopMetal2 column bars, routes.Bar
    traces: dict           # net -> feed trace from its column to its coil end, floorplan.Bar
    short: floorplan.Bar   # across the coil ends
    feed_inductance: float
    core_top: float


# GEOMETRY FROM THE LAYOUT SCRIPT

def _chains(bars):
    """Splits the feed bars into their two traces, each in order from the core outwards."""
    starts = [bar for bar in bars if not any(other.end == bar.start for other in bars)]
    chains = []
    for first in starts:
        chain = [first]
        while True:
            following = [bar for bar in bars if bar.start == chain[-1].end]
            if not following:
                break
            chain.append(following[0])
        chains.append(chain)
    if len(chains) != 2 or sum(map(len, chains)) != len(bars):
        raise ValueError(f"{COIL}: the feed is not two traces")
    return chains


def _column_top(columns):
    top = max(columns, key=lambda bar: bar.y1)
    return ((top.x0 + top.x1) / 2, top.y1)


def draw_loop():
    import lna_core

    devices = lna_core.kit_cells(lna_core.DEVICES)
    _, core = lna_core.draw("lna_core", devices, True)
    plan = lna_core.floor_plan(core, ROOT / "netlist/coils.sp")

    nets = routes.LOOPS[COIL]
    columns = {net: [bar for bar in core.routes.carried[net]
                     if bar.layer == floorplan.LAYER and bar.direction == "+y"] for net in nets}
    for net, bars in columns.items():
        if not bars:
            raise ValueError(f"{net}: no TopMetal2 column recorded")

    # Each trace starts on the top of its own column.
    traces = {}
    for chain in _chains(plan.feeds[COIL]):
        start = chain[0].start
        net = min(nets, key=lambda name: math.dist(_column_top(columns[name]), start))
        if math.dist(_column_top(columns[net]), start) > 1e-6 or net in traces:
            raise ValueError(f"{COIL}: a feed trace does not start on a column top")
        traces[net] = chain

    ends = [traces[net][-1].end for net in nets]
    width = traces[nets[0]][-1].width
    short = floorplan.Bar(ends[0], ends[1], width)
    return Loop(columns, traces, short, plan.feed_inductance[COIL], core.top)


# CLOSED FORMS

def _free_mutual(first, second):
    """Direct filament mutual of two parallel bars, without the return plane's image."""
    if first.axis != second.axis:
        return 0.0
    nearest = 0.2235 * (max(first.width, second.width) + inductance.STACK[first.layer][1])
    height = inductance.STACK[first.layer][0] - inductance.STACK[second.layer][0]
    distance = max(math.hypot(first.across - second.across, height), nearest)
    return first.sense * second.sense * inductance.parallel_mutual(first.span, second.span, distance)


def _free_route(bars):
    total = sum(inductance.partial_self(bar.length, bar.width, inductance.STACK[bar.layer][1]) for bar in bars)
    for index, first in enumerate(bars):
        for second in bars[index + 1:]:
            total += 2 * _free_mutual(first, second)
    return total


def _centreline(bar, layer, reverse=False):
    """A feed bar as a routes.Bar along its centreline, with the loop current's sense."""
    (x0, y0), (x1, y1) = (bar.end, bar.start) if reverse else (bar.start, bar.end)
    half = bar.width / 2
    if x0 == x1:
        box = (x0 - half, min(y0, y1), x0 + half, max(y0, y1))
        direction = "+y" if y1 > y0 else "-y"
    else:
        box = (min(x0, x1), y0 - half, max(x0, x1), y0 + half)
        direction = "+x" if x1 > x0 else "-x"
    return routes.Bar("loop", layer, *box, direction)


def _loop_bars(loop):
    """Every bar of the loop in series, with the current out along the first net and back along the second."""
    first, second = routes.LOOPS[COIL]
    bars = list(loop.columns[first])
    bars += [_centreline(bar, floorplan.LAYER) for bar in loop.traces[first]]
    bars.append(_centreline(loop.short, floorplan.LAYER))
    bars += [_centreline(bar, floorplan.LAYER, reverse=True) for bar in reversed(loop.traces[second])]
    bars += [routes.Bar(bar.net, bar.layer, bar.x0, bar.y0, bar.x1, bar.y1, "-y") for bar in loop.columns[second]]
    return bars


def closed_forms(loop):
    first, second = (loop.columns[net] for net in routes.LOOPS[COIL])
    thickness = inductance.STACK[floorplan.LAYER][1]
    short = inductance.partial_self(math.dist(loop.short.start, loop.short.end), loop.short.width, thickness)
    over_plane = (routes.route_inductance(first) + routes.route_inductance(second)
                  - 2 * routes.route_mutual(first, second))
    free = (_free_route(first) + _free_route(second)
            - 2 * sum(_free_mutual(a, b) for a in first for b in second))
    return {
        "columns over plane": over_plane,
        "columns free": free,
        "feed": loop.feed_inductance,
        "short": short,
        "closed form, plane": over_plane + loop.feed_inductance + short,
        "closed form, free": free + loop.feed_inductance + short,
        # The same bars summed as one route, so that the mutuals between the
        # columns, the feed legs and the short that the split leaves out are kept.
        "every bar, free": _free_route(_loop_bars(loop)),
    }


# EM MODEL

def _boxes(loop):
    """Every TopMetal2 box of the loop as (x0, y0, x1, y1), in um."""
    boxes = [(bar.x0, bar.y0, bar.x1, bar.y1) for bars in loop.columns.values() for bar in bars]
    for chain in loop.traces.values():
        boxes += [(box.left, box.bottom, box.right, box.top) for box in (bar.box() for bar in chain)]
    box = loop.short.box()
    boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes


def _port(loop):
    """The two ends of the port, (x, y) in um, on the facing edges of the column bottoms."""
    first, second = (min(loop.columns[net], key=lambda bar: bar.y0) for net in routes.LOOPS[COIL])
    left, right = sorted((first, second), key=lambda bar: bar.x0)
    if right.x0 - left.x1 <= 0:
        raise ValueError(f"{COIL}: the columns touch")
    return (left.x1, left.y0), (right.x0, right.y0)


def solve(loop, mesh, plate=False, lossless=False):
    import emerge as em

    bottom, thickness = inductance.STACK[floorplan.LAYER]
    boxes = _boxes(loop)
    left = min(box[0] for box in boxes) - MARGIN
    right = max(box[2] for box in boxes) + MARGIN
    front = min(box[1] for box in boxes) - MARGIN
    back = max(box[3] for box in boxes) + MARGIN

    # Coordinates are shifted to the port so that gmsh works near the origin.
    port_start, port_end = _port(loop)
    x_origin, y_origin = port_start

    def place(x, y, z):
        return ((x - x_origin) * UM, (y - y_origin) * UM, z * UM)

    name = f"lg_{'plate' if plate else 'drawn'}{'_pec' if lossless else ''}_{mesh:g}".replace(".", "p")
    model = em_setup.simulation(em, name)
    metal = em.Material(cond=TOPMETAL2_CONDUCTIVITY, name="topmetal2")
    substrate, dielectric, air = em_setup.stack(em, place, left, front, right, back, AIR_TOP)
    width = (right - left) * UM

    bars = [em.geo.Box((x1 - x0) * UM, (y1 - y0) * UM, thickness * UM, place(x0, y0, bottom))
            for x0, y0, x1, y1 in boxes]
    conductor = em.geo.unite(*bars)
    conductor.set_material(em.lib.PEC if lossless else metal)
    conductor.prio_up()
    conductor.prio_up()

    # The port closes the loop across the gap between the column bottoms, from
    # the inner bottom edge of one column to that of the other, over the whole
    # TopMetal2 thickness. Each column then carries current from exactly where its
    # recorded bar starts. b1 starts lower than g1 (at its via stack), so the
    # sheet is slanted, because a sheet at one height would leave the lower end
    # of b1 out of the loop.
    start, end = place(*port_start, bottom), place(*port_end, bottom)
    across = tuple(b - a for a, b in zip(start, end))
    gap = math.hypot(*across)
    sheet = em.geo.Plate(start, across, (0, 0, thickness * UM), name="port")

    if plate:
        # PEC sheet at the top of Metal1 under the core part of the box, where the
        # closed form puts its image plane; the feed outside the core has none.
        level = sum(inductance.STACK[routes.RETURN_PLANE])
        ground = em.geo.XYPlate(width, (loop.core_top - front) * UM, place(left, front, level), name="plate")
        ground.set_material(em.lib.PEC)

    model.mw.set_frequency(list(FREQUENCIES))
    model.commit_geometry()

    model.mesher.set_boundary_size(conductor, mesh * UM, growth_rate=GROWTH, max_size=FAR_SIZE * UM)
    for volume in (substrate, dielectric, air):
        model.mesher.set_domain_size(volume, FAR_SIZE * UM)
    model.mesher.set_face_size(sheet, min(mesh * UM, gap / 4))

    model.mw.bc.LumpedPort(sheet, 1, width=thickness * UM, height=gap,
                           direction=tuple(value / gap for value in across), Z0=PORT_IMPEDANCE)
    model.generate_mesh()

    tetrahedra = model.mesh.n_tets
    em_setup.check_size(tetrahedra, mesh, MOST_TETRAHEDRA)

    # One frequency at a time, because EMerge otherwise assembles every matrix of
    # the sweep before the first solve, which took over 14 GB at 78k tetrahedra.
    data = model.mw.run_sweep(frequency_groups=1)
    grid = data.scalar.grid
    frequencies = [float(value) for value in grid.freq]
    reflections = [complex(value) for value in grid.S(1, 1)]
    impedances = [PORT_IMPEDANCE * (1 + s) / (1 - s) for s in reflections]
    return frequencies, impedances, tetrahedra


# FIGURES

def figures(frequency, impedance):
    return {
        "resistance": impedance.real,
        "reactance": impedance.imag,
        "inductance": impedance.imag / (2 * math.pi * frequency),
        "q": impedance.imag / impedance.real if impedance.real else math.inf,
    }


def check(label, rows, expected, lossless=False):
    """Faults that make a solve unusable: a loop that is open, shorted or makes energy."""
    faults = []
    for row in rows:
        values = (row["resistance"], row["reactance"])
        if not all(math.isfinite(value) for value in values):
            faults.append(f"{label}: impedance not finite at {row['frequency'] / 1e9:g} GHz")
        elif row["inductance"] <= 0:
            faults.append(f"{label}: inductance {row['inductance'] * 1e12:.2f} pH at {row['frequency'] / 1e9:g} GHz")
        elif row["resistance"] <= 0 and not lossless:
            faults.append(f"{label}: resistance {row['resistance']:.4f} ohm at {row['frequency'] / 1e9:g} GHz")
    lowest = rows[0]["inductance"]
    low, high = min(expected), max(expected)
    if math.isfinite(lowest) and not 0.5 * low < lowest < 2 * high:
        faults.append(f"{label}: {lowest * 1e12:.2f} pH at {rows[0]['frequency'] / 1e9:g} GHz is far from "
                      f"the closed forms ({low * 1e12:.2f} to {high * 1e12:.2f} pH)")
    return faults


def table(results, closed, seconds, peak):
    lines = [f"{'case':<10} {'mesh um':>7} {'tets':>7} {'f GHz':>6} {'R ohm':>8} {'X ohm':>8} {'L pH':>7} {'Q':>6}"]
    for case in results:
        for row in case["rows"]:
            lines.append(f"{case['label']:<10} {case['mesh']:>7.2f} {case['tetrahedra']:>7} "
                         f"{row['frequency'] / 1e9:>6.1f} {row['resistance']:>8.4f} {row['reactance']:>8.3f} "
                         f"{row['inductance'] * 1e12:>7.2f} {row['q']:>6.1f}")
    lines += ["", f"{'closed form':<22} {'pH':>7}"]
    for name, henries in closed.items():
        lines.append(f"{name:<22} {henries * 1e12:>7.2f}")

    lines += ["", f"EM over closed form at {CENTRE / 1e9:g} GHz"]
    for case in results:
        centre = next(row for row in case["rows"] if abs(row["frequency"] - CENTRE) < 1e6)
        lines.append(f"{case['label']:<10} {case['mesh']:>5.2f} um  plane {centre['inductance'] / closed['closed form, plane']:.3f}"
                     f"  free {centre['inductance'] / closed['closed form, free']:.3f}")

    drawn = [case for case in results if case["label"] == "drawn"]
    if len(drawn) == 2:
        fine, coarse = sorted(drawn, key=lambda case: case["mesh"])
        lines += ["", "mesh check, L change from the coarse to the fine mesh"]
        for first, second in zip(fine["rows"], coarse["rows"]):
            change = first["inductance"] / second["inductance"] - 1
            lines.append(f"{first['frequency'] / 1e9:>6.1f} GHz  {100 * change:+.2f} %")

    lines += ["", "solve time"]
    for case in results:
        lines.append(f"{case['label']:<10} {case['mesh']:>5.2f} um  {case['seconds']:.0f} s")
    lines.append(f"whole run {seconds:.0f} s, peak memory {peak:.1f} GB")
    return "\n".join(lines)


def write_csv(results, path):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "mesh_um", "tetrahedra", "frequency_ghz", "resistance_ohm", "reactance_ohm",
                         "inductance_ph", "q"])
        for case in results:
            for row in case["rows"]:
                writer.writerow([case["label"], case["mesh"], case["tetrahedra"], f"{row['frequency'] / 1e9:g}",
                                 f"{row['resistance']:.6f}", f"{row['reactance']:.6f}",
                                 f"{row['inductance'] * 1e12:.4f}", f"{row['q']:.3f}"])


def main():
    parser = argparse.ArgumentParser(
        description="Solves the Lg terminal columns and feed with EMerge and sets the loop inductance "
                    "beside the closed forms of layout/routes.py.")
    parser.add_argument("folder", type=Path, help="where the results table goes")
    parser.add_argument("--mesh", type=float, default=0.5, help="element size on the metal in um")
    parser.add_argument("--check", type=float, default=0.7,
                        help="coarser element size for the mesh check in um, 0 to skip it")
    parser.add_argument("--threads", type=int, default=4, help="solver threads")
    parser.add_argument("--no-plate", action="store_true",
                        help="skip the case with a PEC plate at Metal1 under the columns")
    parser.add_argument("--no-pec", action="store_true",
                        help="skip the case with lossless metal, which leaves out the internal inductance")
    args = parser.parse_args()
    if args.mesh <= 0 or args.check < 0 or args.threads < 1:
        parser.error("mesh sizes and threads must be positive")
    args.folder = args.folder.resolve()
    args.folder.mkdir(parents=True, exist_ok=True)

    em_setup.threads(args.threads, args.folder)

    started = time.monotonic()
    loop = draw_loop()
    closed = closed_forms(loop)
    expected = (closed["closed form, plane"], closed["closed form, free"])

    cases = [("drawn", args.mesh, False, False)]
    if args.check:
        cases.append(("drawn", args.check, False, False))
    if not args.no_plate:
        cases.append(("plate", args.mesh, True, False))
    if not args.no_pec:
        cases.append(("drawn PEC", args.mesh, False, True))

    results, faults = [], []
    for label, mesh, plate, lossless in cases:
        begun = time.monotonic()
        try:
            frequencies, impedances, tetrahedra = em_setup.solve_apart(solve, loop, mesh, plate, lossless)
        except Exception as error:
            print(f"em_route: {label} at {mesh} um did not solve: {error}", file=sys.stderr)
            return 1
        rows = [dict(frequency=frequency, **figures(frequency, impedance))
                for frequency, impedance in zip(frequencies, impedances)]
        if [round(row["frequency"]) for row in rows] != [round(value) for value in FREQUENCIES]:
            print(f"em_route: {label} at {mesh} um returned {frequencies}", file=sys.stderr)
            return 1
        results.append(dict(label=label, mesh=mesh, tetrahedra=tetrahedra, rows=rows,
                            seconds=time.monotonic() - begun))
        faults += check(f"{label} at {mesh} um", rows, expected, lossless)

    text = table(results, closed, time.monotonic() - started, em_setup.peak_memory())
    write_csv(results, args.folder / "lg_route.csv")
    (args.folder / "lg_route.txt").write_text(text + "\n")
    print(text)
    for fault in faults:
        print(f"em_route: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

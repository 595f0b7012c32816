import argparse
import csv
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import balun  # noqa: E402
import em_setup  # noqa: E402
import inductance  # noqa: E402

FREQUENCIES = (20e9, 40e9, 60.5e9, 80e9, 100e9)
CENTRE = 60.5e9
GENERATED = ROOT / "netlist/balun_em.sp"

# (plus, minus) terminal of ports 1 to 3
PORTS = (("p1", "p2"), ("outp", "ct"), ("ct", "outn"))
PRIMARY_NETS = {"p1", "p2"}

# BOX, in um
# Walls 20 um from the metal under a lid at 40 um read Lp 2.5 % low. Walls 60 um out
# under a lid at 100 um read 0.5 % above these, and so did 100 um of silicon.
AIR_TOP = 70.0
MARGIN = 40.0
PORT_IMPEDANCE = 10.0
FAR_SIZE = 15.0                 # largest element away from the metal
GROWTH = 5.0                    # element growth away from the metal

# Metal5 faces take 0.75 of the element size and 1.5 um at most, because gmsh lost
# the secondary's volume with 1.7 um elements on a 0.49 um thick Metal5 turn.
METAL5_SCALE = 0.75
METAL5_SIZE = 1.5

CONDUCTIVITY = {
    "metal5": 2.0e7,            # 0.103 ohm/sq at 0.49 um in the kit LEF
    "topmetal1": 2.4e7,         # 0.021 ohm/sq at 2 um in the kit LEF
    "topmetal2": 3.0e7,         # about 11 mohm/sq at 3 um, as in em_route.py
}

# metal below, metal above
VIA_LAYERS = {"topvia1": ("metal5", "topmetal1"), "topvia2": ("topmetal1", "topmetal2")}

# A case took 7.1 GB at 55k tetrahedra on one frequency and 10.3 GB at 68k on five,
# so this keeps one under 11 GB.
MOST_TETRAHEDRA = 72_000

UM = 1e-6


# CONDUCTORS

@dataclass(frozen=True)
class Block:
    layer: str        # a metal, or a via layer for a merged cut array
    x0: float
    y0: float
    x1: float
    y1: float
    z0: float
    z1: float

    def touches(self, other):
        return (self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1
                and self.z0 <= other.z1 and other.z0 <= self.z1)

    def contains(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1


def _metal_block(shape):
    bottom, thickness = inductance.STACK[shape.layer]
    return Block(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, bottom, bottom + thickness)


def via_blocks(shapes):
    """Each cut array as one block over its bounding box, from the top of the metal below
    to the bottom of the metal above. Cuts at most one space apart belong to one array."""
    blocks = []
    for layer, (below, above) in VIA_LAYERS.items():
        cuts = [shape for shape in shapes if shape.layer == layer]
        reach = balun.CUTS[layer][1] + 1e-6
        groups = []
        for cut in cuts:
            joined = [group for group in groups
                      if any(cut.x0 - reach <= other.x1 and other.x0 - reach <= cut.x1
                             and cut.y0 - reach <= other.y1 and other.y0 - reach <= cut.y1 for other in group)]
            merged = [cut] + [other for group in joined for other in group]
            groups = [group for group in groups if group not in joined] + [merged]
        bottom = sum(inductance.STACK[below])
        top = inductance.STACK[above][0]
        for group in groups:
            blocks.append(Block(layer, min(c.x0 for c in group), min(c.y0 for c in group),
                                max(c.x1 for c in group), max(c.y1 for c in group), bottom, top))
    return blocks


def windings(drawn):
    """The conductor blocks of the primary and of the secondary, found by what touches what,
    so that a short between the windings or an open winding fails here."""
    blocks = [_metal_block(shape) for shape in drawn.shapes if shape.layer not in VIA_LAYERS]
    blocks += via_blocks(drawn.shapes)

    parent = list(range(len(blocks)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(blocks)):
        for second in range(first + 1, len(blocks)):
            if blocks[first].touches(blocks[second]):
                parent[root(first)] = root(second)

    groups = {}
    for index, block in enumerate(blocks):
        groups.setdefault(root(index), []).append(block)

    owner = {net: root(blocks.index(lead_block(blocks, drawn, net))) for net in drawn.terminals}
    primary = {owner[net] for net in PRIMARY_NETS}
    secondary = {owner[net] for net in drawn.terminals if net not in PRIMARY_NETS}
    if len(primary) != 1 or len(secondary) != 1:
        raise ValueError("a winding is open between its terminals")
    if primary == secondary:
        raise ValueError("the primary and the secondary are shorted")
    loose = set(groups) - primary - secondary
    if loose:
        raise ValueError(f"{len(loose)} pieces of metal touch neither winding")
    return {"primary": groups[primary.pop()], "secondary": groups[secondary.pop()]}


def main_layer(blocks):
    """The metal that carries most of a winding's area."""
    area = {}
    for block in blocks:
        if block.layer in CONDUCTIVITY:
            area[block.layer] = area.get(block.layer, 0.0) + (block.x1 - block.x0) * (block.y1 - block.y0)
    return max(area, key=area.get)


def lead_block(blocks, drawn, net):
    x, _ = drawn.terminals[net]
    found = [block for block in blocks if block.layer == "topmetal2" and block.contains(x, 0.0)]
    if len(found) != 1:
        raise ValueError(f"{net}: {len(found)} TopMetal2 lead ends at x = {x}")
    return found[0]


def port_gaps(drawn):
    """Each port as (x where its sheet starts, signed length along x), from the plus lead's
    facing edge to the minus lead's, on the bottom edge."""
    blocks = [_metal_block(shape) for shape in drawn.shapes if shape.layer == "topmetal2"]
    gaps = []
    for plus, minus in PORTS:
        first, second = lead_block(blocks, drawn, plus), lead_block(blocks, drawn, minus)
        if first.x1 < second.x0:
            gaps.append((first.x1, second.x0 - first.x1))
        elif second.x1 < first.x0:
            gaps.append((first.x0, second.x1 - first.x0))
        else:
            raise ValueError(f"{plus} and {minus} leads touch")
    return gaps


# FILAMENT ESTIMATE
# Each port's path as filaments along the centrelines of the blocks it runs through,
# in free space. Good for a plausibility bound only.

@dataclass(frozen=True)
class Segment:
    start: tuple
    end: tuple
    width: float
    layer: str

    @property
    def length(self):
        return math.dist(self.start, self.end)

    @property
    def along(self):
        return 0 if self.start[1] == self.end[1] else 1


def _neighbours(blocks):
    return {index: [other for other in range(len(blocks)) if other != index and blocks[index].touches(blocks[other])]
            for index in range(len(blocks))}


def block_path(blocks, drawn, plus, minus):
    """The fewest touching blocks from the plus lead end to the minus one."""
    first, last = (blocks.index(lead_block(blocks, drawn, net)) for net in (plus, minus))
    neighbours = _neighbours(blocks)
    previous = {first: None}
    queue = [first]
    while queue and last not in previous:
        index = queue.pop(0)
        for other in neighbours[index]:
            if other not in previous:
                previous[other] = index
                queue.append(other)
    if last not in previous:
        raise ValueError(f"no path from {plus} to {minus}")
    path = [last]
    while previous[path[-1]] is not None:
        path.append(previous[path[-1]])
    return [blocks[index] for index in reversed(path)]


def _contact(first, second):
    return ((max(first.x0, second.x0) + min(first.x1, second.x1)) / 2,
            (max(first.y0, second.y0) + min(first.y1, second.y1)) / 2)


def centreline(path, start, end):
    """Axis-parallel segments through each block of a path, from the point where the
    path enters it along its centreline to the point where it leaves. A via block's
    segments go on the metal below it."""
    points = [start] + [_contact(a, b) for a, b in zip(path, path[1:])] + [end]
    segments = []
    for block, (entry, leave) in zip(path, zip(points, points[1:])):
        layer = VIA_LAYERS[block.layer][0] if block.layer in VIA_LAYERS else block.layer
        middle = ((block.x0 + block.x1) / 2, (block.y0 + block.y1) / 2)
        if block.x1 - block.x0 >= block.y1 - block.y0:
            corners = [entry, (entry[0], middle[1]), (leave[0], middle[1]), leave]
        else:
            corners = [entry, (middle[0], entry[1]), (middle[0], leave[1]), leave]
        short = min(block.x1 - block.x0, block.y1 - block.y0)
        for a, b in zip(corners, corners[1:]):
            if a == b:
                continue
            across = (block.y1 - block.y0) if a[1] == b[1] else (block.x1 - block.x0)
            segments.append(Segment(a, b, min(across, short), layer))
    return _merged(segments)


def _merged(segments):
    """Joins consecutive segments that run on along one line and layer, because two
    abutting filaments would otherwise take the mutual of two side by side."""
    merged = []
    for segment in segments:
        if merged:
            last = merged[-1]
            along = last.along
            same_line = (segment.along == along and segment.layer == last.layer
                         and segment.start[1 - along] == last.start[1 - along] == segment.end[1 - along])
            same_sense = (last.end[along] - last.start[along]) * (segment.end[along] - segment.start[along]) > 0
            if same_line and same_sense and segment.start == last.end:
                width = (last.width * last.length + segment.width * segment.length) / (last.length + segment.length)
                merged[-1] = Segment(last.start, segment.end, width, last.layer)
                continue
        merged.append(segment)
    return merged


def filament_paths(drawn):
    bodies = windings(drawn)
    paths = []
    for plus, minus in PORTS:
        blocks = bodies["primary" if plus in PRIMARY_NETS else "secondary"]
        start, end = ((drawn.terminals[net][0], 0.0) for net in (plus, minus))
        paths.append(centreline(block_path(blocks, drawn, plus, minus), start, end))
    return paths


def _centre(layer):
    bottom, thickness = inductance.STACK[layer]
    return bottom + thickness / 2


def segment_mutual(first, second):
    along = first.along
    if second.along != along:
        return 0.0
    across = 1 - along
    sense = (math.copysign(1, first.end[along] - first.start[along])
             * math.copysign(1, second.end[along] - second.start[along]))
    height = _centre(first.layer) - _centre(second.layer)
    nearest = 0.2235 * (max(first.width, second.width)
                        + max(inductance.STACK[first.layer][1], inductance.STACK[second.layer][1]))
    distance = max(math.hypot(first.start[across] - second.start[across], height), nearest)
    spans = ((first.start[along], first.end[along]), (second.start[along], second.end[along]))
    return sense * inductance.parallel_mutual(*spans, distance)


def filament_matrix(drawn):
    paths = filament_paths(drawn)
    matrix = np.zeros((3, 3))
    for row, first in enumerate(paths):
        for column, second in enumerate(paths):
            if row == column:
                own = sum(inductance.partial_self(s.length, s.width, inductance.STACK[s.layer][1]) for s in first)
                pairs = sum(segment_mutual(a, b) for index, a in enumerate(first) for b in first[index + 1:])
                matrix[row, column] = own + 2 * pairs
            else:
                matrix[row, column] = sum(segment_mutual(a, b) for a in first for b in second)
    return matrix


# EXTRACTION

def impedance_matrix(scattering, reference):
    s = np.asarray(scattering, dtype=complex)
    identity = np.eye(len(s))
    return reference * (identity + s) @ np.linalg.inv(identity - s)


def figures(impedance, frequency):
    """Inductances, couplings and Q's of the three ports, each read with the others open."""
    z = np.asarray(impedance, dtype=complex)
    inductances = z.imag / (2 * math.pi * frequency)
    mutual = (inductances + inductances.T) / 2
    own = np.diag(inductances)

    def coupling(row, column):
        product = own[row] * own[column]
        return mutual[row, column] / math.sqrt(product) if product > 0 else math.nan

    def quality(index):
        return z[index, index].imag / z[index, index].real if z[index, index].real else math.inf

    return {
        "frequency": frequency,
        "lp": own[0], "la": own[1], "lb": own[2],
        "kpa": coupling(0, 1), "kpb": coupling(0, 2), "khalf": coupling(1, 2),
        "qp": quality(0), "qa": quality(1), "qb": quality(2),
        "reciprocity": float(np.max(np.abs(z - z.T)) / np.max(np.abs(z))),
    }


def check(label, rows, estimate):
    """Faults that make a solve unusable: an open or shorted winding, a crossing merged
    wrongly, a coupling that could not be, or a solve that is not reciprocal."""
    faults = []
    names = {"lp": "primary", "la": "first half", "lb": "second half"}
    for row in rows:
        at = f"{label} at {row['frequency'] / 1e9:g} GHz"
        values = [row[key] for key in ("lp", "la", "lb", "kpa", "kpb", "khalf", "qp", "qa", "qb")]
        if not all(math.isfinite(value) for value in values):
            faults.append(f"{at}: a value is not finite")
            continue
        for key in ("kpa", "kpb", "khalf"):
            if abs(row[key]) >= 1:
                faults.append(f"{at}: |{key}| = {abs(row[key]):.3f} is not below 1")
        if row["kpa"] * row["kpb"] <= 0:
            faults.append(f"{at}: kpa {row['kpa']:+.3f} and kpb {row['kpb']:+.3f} differ in sign")
        if abs(row["la"] - row["lb"]) > 0.1 * (row["la"] + row["lb"]) / 2:
            faults.append(f"{at}: the halves differ, {row['la'] * 1e12:.2f} and {row['lb'] * 1e12:.2f} pH")
        if row["reciprocity"] > 0.05:
            faults.append(f"{at}: Z is not symmetric, {100 * row['reciprocity']:.1f} % apart")

    lowest = rows[0]
    for index, key in enumerate(("lp", "la", "lb")):
        value, expected = lowest[key], estimate[index, index]
        if not math.isfinite(value):
            continue
        if value <= 0:
            faults.append(f"{label}: {names[key]} inductance {value * 1e12:.2f} pH at "
                          f"{lowest['frequency'] / 1e9:g} GHz is not positive")
        elif not 0.5 * expected < value < 2 * expected:
            faults.append(f"{label}: {names[key]} inductance {value * 1e12:.2f} pH at "
                          f"{lowest['frequency'] / 1e9:g} GHz is far from the filament estimate "
                          f"of {expected * 1e12:.2f} pH")
    return faults


# EM MODEL

def face_size(layer, mesh):
    return min(METAL5_SCALE * mesh, METAL5_SIZE) if layer == "metal5" else mesh


def build(drawn, mesh, frequencies):
    """The meshed EMerge model of the drawn balun and its tetrahedra count."""
    import gmsh
    import emerge as em
    from emerge._emerge.selection import FaceSelection

    bodies = windings(drawn)
    boxes = [block for blocks in bodies.values() for block in blocks]
    left = min(block.x0 for block in boxes) - MARGIN
    right = max(block.x1 for block in boxes) + MARGIN
    front = min(block.y0 for block in boxes) - MARGIN
    back = max(block.y1 for block in boxes) + MARGIN

    # Coordinates are shifted to the middle of the bottom edge so that gmsh works
    # near the origin.
    x_origin = drawn.width / 2

    def place(x, y, z):
        return ((x - x_origin) * UM, y * UM, z * UM)

    model = em_setup.simulation(em, f"balun_{mesh:g}".replace(".", "p"))
    metals = {layer: em.Material(cond=value, name=layer) for layer, value in CONDUCTIVITY.items()}
    substrate, dielectric, air = em_setup.stack(em, place, left, front, right, back, AIR_TOP)

    # WINDINGS
    # Each winding is one solid, because gmsh failed on a Metal5 underpass meshed
    # apart from the metal above it. Each via array is already one block, which keeps
    # the mesh small. The layers get their own surface impedance below.
    conductors = {}
    for name, blocks in bodies.items():
        solids = [em.geo.Box((b.x1 - b.x0) * UM, (b.y1 - b.y0) * UM, (b.z1 - b.z0) * UM, place(b.x0, b.y0, b.z0))
                  for b in blocks]
        solid = em.geo.unite(*solids)
        solid.set_material(metals[main_layer(blocks)])
        solid.prio_up()
        solid.prio_up()
        conductors[name] = solid

    # PORTS
    # Each port is a sheet across the gap between two lead ends on the bottom edge,
    # over the TopMetal2 thickness, with its field from the plus lead to the minus one.
    bottom, thickness = inductance.STACK["topmetal2"]
    sheets = []
    for number, (start, length) in enumerate(port_gaps(drawn), 1):
        sheet = em.geo.Plate(place(start, 0.0, bottom), (length * UM, 0, 0), (0, 0, thickness * UM),
                             name=f"port{number}")
        sheets.append((sheet, abs(length), math.copysign(1.0, length)))

    model.mw.set_frequency(list(frequencies))
    model.commit_geometry()

    # SURFACE IMPEDANCE BY LAYER
    # A face takes the metal at its height, and a via face the metal below it. Each
    # side of a metal is given half its thickness, so that the two sides in parallel
    # come to the sheet resistance when the skin depth is not small against the metal,
    # as in Metal5 (0.49 um thick, 0.46 um skin depth at 60.5 GHz).
    levels = sorted((inductance.STACK[layer][0], layer) for layer in CONDUCTIVITY)
    faces = {layer: [] for layer in CONDUCTIVITY}
    for solid in conductors.values():
        for tag in solid.boundary().tags:
            *_, z_low, _, _, z_high = gmsh.model.getBoundingBox(2, tag)
            middle = (z_low + z_high) / 2 / UM
            layer = [name for level, name in levels if level - 1e-3 <= middle][-1]
            faces[layer].append(tag)
    for layer, tags in faces.items():
        if tags:
            model.mw.bc.SurfaceImpedance(FaceSelection(tags), material=metals[layer],
                                         thickness=inductance.STACK[layer][1] / 2 * UM)

    # MESH SIZES
    model.mesher.set_boundary_size(list(conductors.values()), mesh * UM, growth_rate=GROWTH,
                                   max_size=FAR_SIZE * UM)
    for layer, tags in faces.items():
        if tags:
            model.mesher.set_face_size(FaceSelection(tags), face_size(layer, mesh) * UM)
    for volume in (substrate, dielectric, air):
        model.mesher.set_domain_size(volume, FAR_SIZE * UM)
    for sheet, gap, _ in sheets:
        model.mesher.set_face_size(sheet, min(mesh * UM, gap * UM / 4))

    for number, (sheet, gap, sense) in enumerate(sheets, 1):
        model.mw.bc.LumpedPort(sheet, number, width=thickness * UM, height=gap * UM,
                               direction=(sense, 0.0, 0.0), Z0=PORT_IMPEDANCE)
    model.generate_mesh()
    return model, model.mesh.n_tets


def solve(drawn, mesh, frequencies):
    model, tetrahedra = build(drawn, mesh, frequencies)
    em_setup.check_size(tetrahedra, mesh, MOST_TETRAHEDRA)

    # One frequency at a time, because EMerge otherwise assembles every matrix of
    # the sweep before the first solve.
    data = model.mw.run_sweep(frequency_groups=1)
    grid = data.scalar.grid
    solved = [float(value) for value in grid.freq]
    count = len(PORTS)
    scattering = [[[complex(grid.S(row + 1, column + 1)[index]) for column in range(count)] for row in range(count)]
                  for index in range(len(solved))]
    return solved, scattering, tetrahedra


# RESULTS

def model_values(row):
    return {
        "balun_lp": row["lp"],
        "balun_lhalf": (row["la"] + row["lb"]) / 2,
        "balun_k": (abs(row["kpa"]) + abs(row["kpb"])) / 2,
        "balun_khalf": row["khalf"],
    }


def table(cases, estimate, seconds, peak):
    heading = (f"{'mesh um':>7} {'tets':>7} {'f GHz':>6} {'Lp pH':>7} {'La pH':>7} {'Lb pH':>7} "
               f"{'kpa':>7} {'kpb':>7} {'khalf':>7} {'Qp':>6} {'Qa':>6} {'Qb':>6}")
    lines = [heading]
    for case in cases:
        for row in case["rows"]:
            lines.append(f"{case['mesh']:>7.2f} {case['tetrahedra']:>7} {row['frequency'] / 1e9:>6.1f} "
                         f"{row['lp'] * 1e12:>7.2f} {row['la'] * 1e12:>7.2f} {row['lb'] * 1e12:>7.2f} "
                         f"{row['kpa']:>+7.3f} {row['kpb']:>+7.3f} {row['khalf']:>+7.3f} "
                         f"{row['qp']:>6.1f} {row['qa']:>6.1f} {row['qb']:>6.1f}")

    def k(row, column):
        return estimate[row, column] / math.sqrt(estimate[row, row] * estimate[column, column])

    lines += ["", "filament estimate, free space",
              f"Lp {estimate[0, 0] * 1e12:.2f} pH, La {estimate[1, 1] * 1e12:.2f} pH, "
              f"Lb {estimate[2, 2] * 1e12:.2f} pH, kpa {k(0, 1):+.3f}, kpb {k(0, 2):+.3f}, khalf {k(1, 2):+.3f}"]

    centre = [(case, _at(case["rows"], CENTRE)) for case in sorted(cases, key=lambda case: -case["mesh"])]
    if len(centre) > 1:
        lines += ["", f"mesh refinement at {CENTRE / 1e9:g} GHz, change from the mesh before"]
        for (_, before), (case, after) in zip(centre, centre[1:]):
            changes = []
            for key in ("lp", "la", "lb"):
                changes.append(f"{key} {100 * (after[key] / before[key] - 1):+.2f} %")
            for key in ("kpa", "kpb", "khalf"):
                changes.append(f"{key} {after[key] - before[key]:+.4f}")
            lines.append(f"{case['mesh']:>5.2f} um  " + ", ".join(changes))

    lines += ["", "solve time"]
    for case in cases:
        lines.append(f"{case['mesh']:>5.2f} um  {case['tetrahedra']} tetrahedra  {case['seconds']:.0f} s")
    lines.append(f"whole run {seconds:.0f} s, peak memory {peak:.1f} GB")
    return "\n".join(lines)


def _at(rows, frequency):
    return next(row for row in rows if abs(row["frequency"] - frequency) < 1e6)


def write_csv(cases, path):
    keys = ("lp", "la", "lb", "kpa", "kpb", "khalf", "qp", "qa", "qb")
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["mesh_um", "tetrahedra", "frequency_ghz", "lp_ph", "la_ph", "lb_ph",
                         "kpa", "kpb", "khalf", "qp", "qa", "qb"])
        for case in cases:
            for row in case["rows"]:
                values = [f"{row[key] * 1e12:.4f}" if key.startswith("l") else f"{row[key]:.5f}" for key in keys]
                writer.writerow([case["mesh"], case["tetrahedra"], f"{row['frequency'] / 1e9:g}", *values])


# GENERATED FILE

PREFIXES = (("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3))
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def engineering(value):
    if not math.isfinite(value) or value == 0:
        raise ValueError(f"cannot write {value}")
    magnitude = abs(value)
    if magnitude >= 0.1:
        return f"{value:.3g}"
    for suffix, scale in reversed(PREFIXES):
        if magnitude >= scale:
            return f"{value / scale:.3g}{suffix}"
    return f"{value / 1e-15:.3g}f"


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    number, suffix = match.groups()
    return float(number) * (SUFFIXES[suffix] if suffix else 1.0)


def generated_text(fingerprint, values, notes):
    lines = [
        "* Balun inductances and couplings from the EM solve of the drawn balun at 60.5 GHz.",
        "* Generated by layout/em_balun.py via make em-balun. Do not edit.",
        f"* geometry {fingerprint}",
    ]
    lines += [f"* {note}" for note in notes]
    lines += [f".param {name} = {engineering(value)}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def read_generated(text):
    """The geometry fingerprint and the parameters of a generated file."""
    fingerprint, values = None, {}
    for line in text.splitlines():
        if match := re.fullmatch(r"\*\s*geometry\s+(\S+)\s*", line):
            fingerprint = match.group(1)
        elif match := re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line, re.IGNORECASE):
            values[match.group(1).lower()] = spice_number(match.group(2))
    if fingerprint is None:
        raise ValueError("no '* geometry' line")
    return fingerprint, values


def refinement(cases):
    """Change of Lp, the mean half and the mean coupling at 60.5 GHz from each mesh to the next finer one."""
    changes = []
    ordered = sorted(cases, key=lambda case: -case["mesh"])
    for before, after in zip(ordered, ordered[1:]):
        old, new = (model_values(_at(case["rows"], CENTRE)) for case in (before, after))
        changes.append((before["mesh"], after["mesh"], 100 * (new["balun_lp"] / old["balun_lp"] - 1),
                        100 * (new["balun_lhalf"] / old["balun_lhalf"] - 1),
                        new["balun_k"] - old["balun_k"], new["balun_khalf"] - old["balun_khalf"]))
    return changes


def _layers(blocks):
    names = {"metal5": "Metal5", "topmetal1": "TopMetal1", "topmetal2": "TopMetal2"}
    found = [names[layer] for layer in names if any(block.layer == layer for block in blocks)]
    return " and ".join([", ".join(found[:-1]), found[-1]] if len(found) > 1 else found)


def _widest(bodies):
    return max(min(b.x1 - b.x0, b.y1 - b.y0) for blocks in bodies.values() for b in blocks if b.layer in CONDUCTIVITY)


def notes(drawn, cases, peak):
    fine = cases[-1]
    centre = _at(fine["rows"], CENTRE)
    polarity = "in phase" if centre["kpa"] > 0 else "in antiphase"
    bodies = windings(drawn)
    lines = [
        f"Drawing {drawn.width:g} x {drawn.height:g} um. The primary is on {_layers(bodies['primary'])}, "
        f"the secondary on {_layers(bodies['secondary'])},",
        f"with strips up to {_widest(bodies):g} um wide. The ports are at the lead ends on the bottom edge.",
        f"Mesh {fine['mesh']:g} um on the metal ({face_size('metal5', fine['mesh']):g} um on Metal5), "
        f"{fine['tetrahedra']} tetrahedra, solve {fine['seconds']:.0f} s, peak memory {peak:.1f} GB.",
    ]
    for coarse, finer, lp, lhalf, k, khalf in refinement(cases):
        lines.append(f"From the {coarse:g} to the {finer:g} um mesh: lp {lp:+.2f} %, lhalf {lhalf:+.2f} %, "
                     f"k {k:+.4f}, khalf {khalf:+.4f}.")
    lowest = model_values(fine["rows"][0])
    lines += [
        f"At {fine['rows'][0]['frequency'] / 1e9:g} GHz, where the winding capacitance counts for less: "
        f"lp {engineering(lowest['balun_lp'])}, lhalf {engineering(lowest['balun_lhalf'])}, "
        f"k {engineering(lowest['balun_k'])}, khalf {engineering(lowest['balun_khalf'])}.",
        f"Halves {centre['la'] * 1e12:.2f} and {centre['lb'] * 1e12:.2f} pH, kpa {centre['kpa']:+.3f}, "
        f"kpb {centre['kpb']:+.3f}. p1 drives outp {polarity} (outp against ct).",
        f"Q at 60.5 GHz, for reference only: primary {centre['qp']:.1f}, halves {centre['qa']:.1f} "
        f"and {centre['qb']:.1f}.",
    ]
    return lines


# RUN

def main():
    parser = argparse.ArgumentParser(
        description="Solves the drawn balun with EMerge and writes its inductances and couplings "
                    "into netlist/balun_em.sp.")
    parser.add_argument("folder", type=Path, help="where the results table goes")
    parser.add_argument("--mesh", type=float, default=1.8, help="element size on the metal in um")
    parser.add_argument("--checks", type=float, nargs="*", default=[3.0, 2.4],
                        help="coarser element sizes for the mesh refinement at 60.5 GHz in um")
    parser.add_argument("--threads", type=int, default=4, help="solver threads")
    parser.add_argument("--output", type=Path, default=GENERATED, help="the generated model file")
    args = parser.parse_args()
    if args.mesh <= 0 or any(size <= args.mesh for size in args.checks) or args.threads < 1:
        parser.error("mesh sizes must be positive and the checks coarser than --mesh")
    args.folder = args.folder.resolve()
    args.folder.mkdir(parents=True, exist_ok=True)

    em_setup.threads(args.threads, args.folder)

    started = time.monotonic()
    drawn = balun.draw()
    windings(drawn)
    estimate = filament_matrix(drawn)

    # The coarse meshes go first, so that a broken drawing fails within minutes.
    cases = []
    runs = [(size, (CENTRE,)) for size in sorted(args.checks, reverse=True)] + [(args.mesh, FREQUENCIES)]
    for mesh, frequencies in runs:
        begun = time.monotonic()
        try:
            solved, scattering, tetrahedra = em_setup.solve_apart(solve, drawn, mesh, frequencies)
        except Exception as error:
            print(f"em_balun: the {mesh} um mesh did not solve: {error}", file=sys.stderr)
            return 1
        if [round(value) for value in solved] != [round(value) for value in frequencies]:
            print(f"em_balun: the {mesh} um mesh returned {solved}", file=sys.stderr)
            return 1
        rows = [figures(impedance_matrix(s, PORT_IMPEDANCE), f) for f, s in zip(solved, scattering)]
        cases.append(dict(mesh=mesh, tetrahedra=tetrahedra, rows=rows, seconds=time.monotonic() - begun))
        faults = check(f"{mesh} um mesh", rows, estimate)
        if faults:
            break

    peak = em_setup.peak_memory()
    text = table(cases, estimate, time.monotonic() - started, peak)
    write_csv(cases, args.folder / "balun.csv")
    (args.folder / "balun.txt").write_text(text + "\n")
    print(text)
    if faults:
        for fault in faults:
            print(f"em_balun: {fault}", file=sys.stderr)
        return 1

    fine = cases[-1]
    centre = _at(fine["rows"], CENTRE)
    args.output.write_text(generated_text(drawn.fingerprint(), model_values(centre),
                                          notes(drawn, cases, peak)))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

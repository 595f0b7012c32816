import argparse
import contextlib
import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

import balun
import floorplan
import routes

ROOT = Path(__file__).resolve().parents[1]
COIL_TRACE = 2.0   # TopMetal2 width of the windings and feeds, as wide as a terminal

# DEVICE SIZES
# One constant for each device of netlist/lna_core.sp and the files it includes.
# Widths and lengths in um; a cmim is square, so it has one side.
XCIN = 11.7
XQ1_NX = 8
XRCH1 = (0.5, 2.6)
XQ2_NX = 9                # xq2a and xq2b
XRD1 = (2.0, 5.9)
XCC = 14.0
XRCH3 = (0.5, 2.6)
XQ3_NX = 4                # xq3a and xq3b
XCT = 6.0
XRDROP = (10.0, 1.75)
XCDEC = 30.0
XRREF1 = (2.0, 7.0)
XQREF1_NX = 1
XRBASE1 = (0.5, 21.0)
XCDEC1 = 20.0
XRREF3 = (2.0, 6.2)
XQREF3_NX = 1
XRBASE3 = (0.5, 21.0)
XCDEC3 = 20.0
XRCAS = (2.0, 2.0)
XCDECC = 30.0
XCDECV = 30.0             # xcdecv1 and xcdecv2
XMSW = (2.0, 0.13, 1)     # w, l, ng
XRGATE = (0.5, 19.0)
XCCPL = 1.15
XMTERM = (10.0, 0.13, 4)
XRREF = (0.5, 30.0, 3)    # w, l, bends
XQREF_NX = 1
XCREF = 6.0
XRB = (0.5, 9.5, 1)       # xrbp, xrbn, xrbrp, xrbrn
XCD = 2.5                 # xcdp, xcdn, xcdrp, xcdrn
XQD_NX = 1                # xqdp, xqdn, xqrp, xqrn
XRDET = (0.5, 23.0)       # xrdet and xrdetref
XCDET = 5.2               # xcdet and xcdetref
XCDECT = 20.0             # xcdect, the balun's AC ground at vdd3

# LAYERS
LAYERS = {
    "gatpoly": (5, 0), "cont": (6, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
    "topmetal1": (126, 0), "topmetal2": (134, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "topvia1": (125, 0), "topvia2": (133, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
LABEL_TYPE = 25

# cut between a metal and the next: layer, size, space, enclosure below, enclosure above
# Via1 to Via4 take the wider array spacing (Vn.b1) everywhere.
CUTS = {
    "metal1": ("via1", 0.19, 0.29, 0.05, 0.05),
    "metal2": ("via2", 0.19, 0.29, 0.05, 0.05),
    "metal3": ("via3", 0.19, 0.29, 0.05, 0.05),
    "metal4": ("via4", 0.19, 0.29, 0.05, 0.05),
    "metal5": ("topvia1", 0.42, 0.42, 0.10, 0.42),
    "topmetal1": ("topvia2", 0.90, 1.06, 0.50, 0.50),
}

GRID = 0.005
MIN_AREA = 0.15  # Metal2 to Metal5 need 0.144 um2 (Mn.d)


def snap(value):
    return round(value / GRID) * GRID


# KIT PCELLS
@contextlib.contextmanager
def quiet():
    """Drops what the kit library writes itself, a warning for every PCell about a missing optional package."""
    sys.stdout.flush()
    saved = os.dup(1), os.dup(2)
    with open(os.devnull, "w") as sink:
        os.dup2(sink.fileno(), 1)
        os.dup2(sink.fileno(), 2)
        try:
            yield
        finally:
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            os.close(saved[0])
            os.close(saved[1])


def kit_cells(variants):
    """Draws each variant with the kit's KLayout PCell and returns gdstk cells by name."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.dbu = 0.001
    # The kit library writes and deletes fixed file names in the temporary folder
    # while it loads, so two layouts drawn at once need a folder each.
    with quiet(), tempfile.TemporaryDirectory() as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = None

        for name, (pcell, params) in variants.items():
            drawn = layout.create_cell(pcell, "SG13_dev", params)
            flat = layout.create_cell(name)
            flat.insert(kdb.CellInstArray(drawn.cell_index(), kdb.Trans()))
            flat.flatten(-1, True)
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    options.select_all_cells()
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "devices.gds"
        layout.write(str(path), options)
        library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    return {name: cells[name] for name in variants}


def um(value):
    return f"{value:g}u"


def npn(nx):
    return f"npn13G2_nx{nx}", ("npn13G2", {"Nx": nx})


def rppd(size):
    w, l, *bends = size
    b = bends[0] if bends else 0
    return f"rppd_w{w:g}_l{l:g}_b{b}".replace(".", "p"), ("rppd", {"w": um(w), "l": um(l), "b": str(b)})


def cmim(side):
    return f"cmim_{side:g}".replace(".", "p"), ("cmim", {"w": um(side), "l": um(side)})


def nmos(size):
    w, l, ng = size
    return f"nmos_w{w:g}_l{l:g}_ng{ng}".replace(".", "p"), ("nmos", {"w": um(w), "l": um(l), "ng": str(ng)})


def ptap():
    return "ptap1_tie", ("ptap1", {})


# GEOMETRY
class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)


def with_area(box, area):
    """box grown along its short side until it covers area."""
    width, height = box.x1 - box.x0, box.y1 - box.y0
    if width * height >= area:
        return box
    if width < height:
        return box.grown((area / height - width) / 2, 0)
    return box.grown(0, (area / width - height) / 2)


def bounds(polygons):
    corners = [polygon.bounding_box() for polygon in polygons]
    return Box(min(c[0][0] for c in corners), min(c[0][1] for c in corners),
               max(c[1][0] for c in corners), max(c[1][1] for c in corners))


def shapes(cell, layer):
    number, datatype = layer
    return sorted((bounds([p]) for p in cell.polygons if p.layer == number and p.datatype == datatype),
                  key=lambda box: (box.y0, box.x0))


class Placed:
    """A kit device placed without rotation, with its pins in core coordinates."""

    def __init__(self, cell, x, y):
        self.cell, self.x, self.y = cell, x, y
        self.box = bounds(cell.polygons).moved(x, y)

    def shapes(self, layer):
        return [box.moved(self.x, self.y) for box in shapes(self.cell, layer)]


class Npn(Placed):
    def __init__(self, cell, x, y):
        super().__init__(cell, x, y)
        self.base, self.collector = self.shapes((8, 2))
        self.emitter = self.shapes((10, 0))[0]
        ring = max((p for p in cell.polygons if (p.layer, p.datatype) == (1, 0)), key=lambda p: len(p.points))
        self.ring = bounds([ring]).moved(x, y)

    def ring_side(self, side):
        """The Activ of the substrate ring's left or right side, 0.5 um wide."""
        r = self.ring
        x0 = r.x0 if side == "left" else r.x1 - RING
        return Box(x0, r.y0 + RING, x0 + RING, r.y1 - RING)


class Resistor(Placed):
    def __init__(self, cell, x, y):
        super().__init__(cell, x, y)
        self.pads = sorted(self.shapes((8, 2)), key=lambda box: (box.y0, box.x0))


class Capacitor(Placed):
    def __init__(self, cell, x, y):
        super().__init__(cell, x, y)
        self.mim = self.shapes((36, 0))[0]
        self.bottom = self.shapes((67, 0))[0]
        self.top = self.shapes((126, 0))[0]


class Mos(Placed):
    def __init__(self, cell, x, y):
        super().__init__(cell, x, y)
        self.active = max(self.shapes((1, 0)), key=lambda box: (box.x1 - box.x0) * (box.y1 - box.y0))
        self.stripes = sorted(self.shapes((8, 0)), key=lambda box: box.x0)
        self.gates = sorted(self.shapes((5, 0)), key=lambda box: box.x0)


class Sheet:
    """The shapes and device references of one drawn cell."""

    def __init__(self, name, devices):
        self.cell = gdstk.Cell(name)
        self.devices = devices
        self.used = {}
        self.placed = []
        self.drawn_cuts = {}

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def rect(self, layer, box):
        self.box(layer, box.x0, box.y0, box.x1, box.y1)

    def clear(self, layer, x, y, size, space):
        """Whether a cut at x, y keeps its space from the cuts already drawn on layer."""
        grid = self.drawn_cuts.setdefault(layer, {})
        column, row = int(x // 2.0), int(y // 2.0)
        for i in (column - 1, column, column + 1):
            for j in (row - 1, row, row + 1):
                for other_x, other_y in grid.get((i, j), ()):
                    if abs(other_x - x) < size + space - 1e-6 and abs(other_y - y) < size + space - 1e-6:
                        return False
        grid.setdefault((column, row), []).append((x, y))
        return True

    def cuts(self, layer, size, space, area):
        """An array of cuts centred in area, less any cut too close to one already drawn."""
        columns = int((area.x1 - area.x0 - size) / (size + space) + 1e-6) + 1
        rows = int((area.y1 - area.y0 - size) / (size + space) + 1e-6) + 1
        if columns < 1 or rows < 1 or area.x1 - area.x0 < size - 1e-6 or area.y1 - area.y0 < size - 1e-6:
            raise ValueError(f"no room for {layer} in {area.x0:.3f} {area.y0:.3f} {area.x1:.3f} {area.y1:.3f}")
        pitch = size + space
        x = snap(area.cx - ((columns - 1) * pitch + size) / 2)
        y = snap(area.cy - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                left, bottom = snap(x + column * pitch), snap(y + row * pitch)
                if self.clear(layer, left, bottom, size, space):
                    self.box(layer, left, bottom, left + size, bottom + size)

    def via(self, lower, area):
        """Cuts from metal lower to the next metal, with their enclosures, inside area."""
        layer, size, space, below, above = CUTS[lower]
        margin = max(below, above)
        self.cuts(layer, size, space, area.grown(-margin))

    def stack(self, area, lower, upper):
        """Metal on every level from lower to upper over area, joined by cuts."""
        first, last = METALS.index(lower), METALS.index(upper)
        for metal in METALS[first:last + 1]:
            self.rect(metal, area if metal == lower else with_area(area, MIN_AREA))
        for metal in METALS[first:last]:
            self.via(metal, area)

    def place(self, kind, variant, x, y):
        name, _ = variant
        cell = self.devices[name]
        self.used[name] = cell
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))
        device = kind(cell, snap(x), snap(y))
        self.placed.append(device)
        return device

    def label(self, metal, text, x, y):
        number, _ = LAYERS[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL_TYPE))


# FLOORPLAN
ROW = 100.0        # origin height of every transistor in the amplifier row
PLANE_TOP = ROW - 11.5  # top of the vss plane on Metal5
VDD_BUS = (33.0, 37.0)  # supply bus on TopMetal2, above the decoupling
PAD_ROW = 39.5     # origin height of the resistors fed from the bus
DECAP_TAP = (42.5, 45.5)  # where the decoupled nets meet their caps' strips
TE_Y = (67.3, 67.9)  # test enable across the core on Metal4
AXIS = 84.0        # detector quad, between outp and outn
PITCH = 7.5        # rows of the detector quad
LOAD_TOP = 66.0    # top of the detector loads
FILTER_Y = {"det": LOAD_TOP - 9.5, "detref": LOAD_TOP - 18.5}
SLOT = 3.0         # Slt.a, at least 2.8 um
SLOT_PITCH = 11.0  # 7.4 percent of the plane, against 6 percent (Slt.i)
COLLECTOR_ONLY = "is in series with the collector current, outside the tank loop"
RING = 0.5         # side of an npn13G2 substrate ring
RAIL = (ROW - 4.6, ROW - 4.0)  # Metal1 from the ring contacts to the ties below the row
COLUMN = 2.0       # width of a terminal on TopMetal2
STRAP = (2.0, 2.7)  # collector and base straps, above and below an npn's origin
PLANE_EXTRA_TOP = AXIS + 1.5 * PITCH + STRAP[1] + 1.5  # vss plane over the detector and the vdd3 decoupling
# Collector straps of Q1, Q2 and Q3 on Metal1 and Metal2, under a TopMetal1 bus
# that carries the stage current (5.8 and 7.2 mA at fast_cold) to the centre of
# the device, well inside the process specification's 15 mA/um on TopMetal1.
COLLECTOR_STRAP = (2.0, 4.9)
COLLECTOR_BUS = (ROW + 3.2, ROW + 5.2)  # TopMetal1, a TopMetal1 space above the e landings
FEED = (ROW + 6.9, ROW + 8.9)  # TopMetal1 from a bus centre to its terminal
EMITTER_BUS = (ROW - 0.8, ROW + 1.0)  # Metal4 and Metal5 from the Q2 centre to e2, 7 mA
B3_STRAP = (ROW - 9.5, ROW - 4.5)  # Metal5 from Cc to the centre of the Q3 pair
TOP = ROW + 10.5   # coil edge of the core
WIDE = 2.6         # c and e terminals, six TopVia1 at 1.4 mA each
E3_COLUMN = 3.4    # nine TopVia1 for the stage two current
TM2_SPACE = 2.0
VDD_COLUMN = 4.0   # supply end of Ld1
OUTPUT_X = {"outp": 2.0, "vss_ct": 6.5, "outn": 11.0}  # balun terminals, right of the vdd3 decoupling


def npn_straps(s, q, collector="metal2", base="metal2", emitter=None, strap=STRAP, overlay=None):
    """Collector and base straps on an npn. An overlay repeats the emitter strip up to that metal."""
    e = q.emitter
    if collector:
        s.box("metal1", e.x0, q.collector.y0, e.x1, q.y + strap[1])
        s.stack(Box(e.x0, q.y + strap[0], e.x1, q.y + strap[1]), "metal1", collector)
    if base:
        s.box("metal1", e.x0, q.y - STRAP[1], e.x1, q.base.y1)
        s.stack(Box(e.x0, q.y - STRAP[1], e.x1, q.y - STRAP[0]), "metal1", base)
    if emitter:
        s.stack(e, "metal2", emitter)
    if overlay:
        s.stack(e, "metal2", overlay)


def pair(s, variant, x, gap, strap):
    """Two halves of one transistor side by side, joined across the gap between them."""
    left = s.place(Npn, variant, x, ROW)
    right = s.place(Npn, variant, x + (left.box.x1 - left.box.x0) + gap, ROW)
    for half in (left, right):
        npn_straps(s, half, strap=strap, overlay="metal3")
    s.box("metal2", left.emitter.x1, ROW - STRAP[1], right.emitter.x0, ROW - STRAP[0])
    centre = (left.emitter.x1 + right.emitter.x0) / 2
    s.stack(Box(left.emitter.x1, left.emitter.y0, right.emitter.x0, left.emitter.y1), "metal2", "metal3")
    return left, right, centre


class Core:
    """Placement shared by lna_core and reference_core."""

    def __init__(self, sheet, test_blocks):
        self.s = sheet
        self.test = test_blocks
        self.holes = []
        self.bus_end = 0.0
        self.decaps = []
        self.top = TOP
        self.routes = routes.Routes()
        self.edges = {}

    def terminal(self, net, x, bottom, width=COLUMN, route_from=None):
        """A coil terminal on TopMetal2 up to the coil edge; its length counts in the net's route."""
        self.s.box("topmetal2", x, bottom, x + width, self.top)
        self.s.label("topmetal2", net, x + width / 2, self.top - 0.5)
        start = bottom if route_from is None else route_from
        self.record(net, "topmetal2", Box(x, start, x + width, self.top), "+y")
        self.edge(net, x, width)

    def edge(self, net, x, width):
        self.edges[net] = ("top", x + width / 2, width)

    def record(self, net, layer, box, direction, count=1, left_out=None):
        """One series bar of an RF route, with the sense of the current from its devices out to its terminal."""
        self.routes.record(net, layer, box, direction, count, left_out)

    def trace(self, net, layer, box, direction):
        """A bar drawn for this route alone."""
        self.s.rect(layer, box)
        self.record(net, layer, box, direction)

    def amplifier(self):
        s = self.s

        # INPUT DC BLOCK
        self.cin = cin = s.place(Capacitor, cmim(XCIN), 14.0, ROW - XCIN / 2)
        g1 = cin.mim.x1 + 2.0
        self.trace("g1", "metal5", Box(cin.bottom.x1 - 0.5, ROW - 1.5, g1 + COLUMN, ROW + 1.5), "+x")
        s.stack(Box(g1, ROW - 1.5, g1 + COLUMN, ROW + 1.5), "metal5", "topmetal2")
        self.terminal("g1", g1, ROW - 1.5, route_from=ROW)

        # STAGE ONE INPUT DEVICE
        # b1, e1 and its return, then c1 at the far end over the mirror reference,
        # beside e2. The collector bus on TopMetal1 carries the stage current to c1.
        b1 = g1 + COLUMN + TM2_SPACE
        s.stack(Box(b1, ROW - STRAP[1], b1 + COLUMN, ROW - STRAP[1] + 2.0), "metal2", "topmetal2")
        self.terminal("b1", b1, ROW - STRAP[1], route_from=ROW - STRAP[1] + 1.0)
        self.q1 = q1 = s.place(Npn, npn(XQ1_NX), b1 + COLUMN + 0.5 + 0.925, ROW)
        npn_straps(s, q1, strap=COLLECTOR_STRAP, overlay="metal3")
        self.trace("b1", "metal2", Box(b1 + 1.0, ROW - STRAP[1], q1.emitter.cx, ROW - STRAP[0]), "-x")
        e1 = q1.emitter.cx - WIDE / 2
        s.stack(Box(e1, ROW - 1.5, e1 + WIDE, ROW + 1.5), "metal2", "topmetal2")
        self.terminal("e1", e1, ROW - 1.5, WIDE, route_from=ROW)
        self.ground_terminal("vss_e1", e1 - TM2_SPACE - COLUMN)

        # STAGE ONE MIRROR REFERENCE
        self.qref1 = s.place(Npn, npn(XQREF1_NX), q1.box.x1 + 1.0 + 3.35, ROW)
        c1 = self.qref1.box.x1 - 3.6
        self.collector_bus("c1", [q1], q1.emitter.x0, c1 + WIDE, q1.emitter.cx)
        self.record("c1", "topmetal1", Box(q1.emitter.cx, COLLECTOR_BUS[0], c1 + WIDE / 2, COLLECTOR_BUS[1]), "+x")
        s.via("topmetal1", Box(c1, COLLECTOR_BUS[0], c1 + WIDE, COLLECTOR_BUS[1]))
        self.terminal("c1", c1, COLLECTOR_BUS[0], WIDE, route_from=sum(COLLECTOR_BUS) / 2)

        # CASCODE
        # The halves are joined at the centre on every terminal: b2 rises in the
        # gap, the emitter bus runs from the gap to e2 beside c1, and the collector
        # bus is fed from the centre.
        q2a, q2b, centre = pair(s, npn(XQ2_NX), self.qref1.box.x1 + 1.0 + 3.35, 4.0, COLLECTOR_STRAP)
        e2 = q2a.box.x0
        s.via("metal3", Box(centre + 0.2, q2a.emitter.y0, centre + 2.6, q2a.emitter.y1))
        bus = Box(e2, EMITTER_BUS[0], centre + 2.6, EMITTER_BUS[1])
        s.stack(bus, "metal4", "metal5")
        self.record("e2", "metal5", Box(e2 + WIDE / 2, bus.y0, centre, bus.y1), "-x")
        s.stack(Box(e2, ROW - 1.5, e2 + WIDE, ROW + 1.5), "metal4", "topmetal2")
        self.terminal("e2", e2, ROW - 1.5, WIDE, route_from=ROW)
        b2 = centre - TM2_SPACE / 2 - COLUMN
        s.via("metal2", Box(b2, ROW - STRAP[1], b2 + COLUMN, ROW - STRAP[0]))
        s.stack(Box(b2, ROW - 3.2, b2 + COLUMN, ROW - 1.2), "metal3", "topmetal2")
        self.terminal("b2", b2, ROW - 3.2, route_from=ROW - 2.2)
        self.record("b2", "metal2", Box(q2a.emitter.x1, ROW - STRAP[1], centre, ROW - STRAP[0]), "+x", 2)
        c2 = q2b.box.x1 - 1.0
        self.collector_bus("c2", [q2a, q2b], q2a.emitter.x0, q2b.emitter.x1, centre, feed_to=c2 + WIDE)
        s.via("topmetal1", Box(c2, FEED[0], c2 + WIDE, FEED[1]))
        self.terminal("c2", c2, FEED[0], WIDE, route_from=sum(FEED) / 2)
        self.q2 = (q2a, q2b)

        # STAGE ONE SUPPLY
        # The supply end of Ld1 is a vdd terminal beside c2, decoupled by xcdecv1
        # under Q2B. The same column runs down to the bus for the DC.
        cdecv = s.place(Capacitor, cmim(XCDECV), c2 - XCDECV - 0.6, ROW - 4.5 - XCDECV)
        vdd = c2 - TM2_SPACE - VDD_COLUMN
        s.via("topmetal1", Box(vdd, cdecv.top.y1 - 3.0, vdd + VDD_COLUMN, cdecv.top.y1))
        s.box("topmetal2", vdd, VDD_BUS[0], vdd + VDD_COLUMN, self.top)
        s.label("topmetal2", "vdd", vdd + VDD_COLUMN / 2, self.top - 0.5)
        self.record("vdd", "topmetal2", Box(vdd, cdecv.top.y1 - 1.5, vdd + VDD_COLUMN, self.top), "+y")
        self.edge("vdd", vdd, VDD_COLUMN)
        self.bus_end = max(self.bus_end, vdd + VDD_COLUMN)

        # CASCODE BASE DECOUPLING
        # xcdecc lies under Q2A and the end of Q1, beside xcdecv1, as high as the
        # e1 landing allows. vcas drops onto its top plate over Q2A, close to b2.
        self.cdecc = cdecc = s.place(Capacitor, cmim(XCDECC), cdecv.mim.x0 - 0.7 - XCDECC, ROW - 2.7 - XCDECC)
        vcas = cdecc.top.x1 - WIDE
        s.via("topmetal1", Box(vcas, cdecc.top.y1 - 3.0, vcas + WIDE, cdecc.top.y1))
        self.terminal("vcas", vcas, cdecc.top.y1 - 3.0, WIDE, route_from=cdecc.top.y1 - 1.5)

        # STAGE ONE LOAD DAMPING
        # Rd1 grows downwards from under the row, so its top end stays at the end
        # of the Q2B collector strap.
        drop = XRD1[1] - 4.5
        self.rd1 = rd1 = s.place(Resistor, rppd(XRD1), c2 + 0.5, ROW - 9.0 - drop)
        s.box("metal1", q2b.emitter.x1, q2b.collector.y0, rd1.pads[1].x1, ROW + STRAP[1])
        s.stack(Box(q2b.emitter.x1, ROW + STRAP[0], rd1.pads[1].x1, ROW + STRAP[1]), "metal1", "metal3")
        pad = rd1.pads[1]
        s.box("metal3", pad.x0, pad.y0, pad.x1, ROW + STRAP[0])
        s.stack(pad, "metal1", "metal3")
        pad = rd1.pads[0]
        tap = Box(pad.x0, ROW - 11.0 - drop, pad.x1, pad.y1)
        s.stack(tap, "metal1", "topmetal1")
        s.box("topmetal1", cdecv.top.x1 - 1.0, tap.y0, tap.x1, tap.y1)
        self.vss_hole(tap)

        # COUPLING
        # Cc's top plate has its own terminal beside c2, joined to it at the end of
        # Ld1, so that the wiring on both sides of Cc is seen at a terminal. The
        # bottom plate reaches the centre of the Q3 pair on a wide Metal5 strap.
        self.cc = cc = s.place(Capacitor, cmim(XCC), c2 + WIDE + 2.5, ROW - XCC / 2 - 1.0)
        landing = cc.top.x0 + 0.6
        s.via("topmetal1", Box(landing, cc.top.y1 - 2.5, landing + COLUMN, cc.top.y1))
        self.terminal("cc", landing, cc.top.y1 - 2.5, route_from=cc.top.y1 - 1.25)

        # STAGE TWO MIRROR REFERENCE
        self.qref3 = s.place(Npn, npn(XQREF3_NX), cc.box.x1 + 1.0 + 3.35, ROW)

        # OUTPUT DEVICE
        q3a, q3b, centre = pair(s, npn(XQ3_NX), self.qref3.box.x1 + 1.0 + 3.35, 4.0, COLLECTOR_STRAP)
        s.stack(Box(centre - E3_COLUMN / 2, ROW - 1.5, centre + E3_COLUMN / 2, ROW + 1.5), "metal2", "topmetal2")
        self.terminal("e3", centre - E3_COLUMN / 2, ROW - 1.5, E3_COLUMN, route_from=ROW)
        self.ground_terminal("vss_e3", centre + E3_COLUMN / 2 + TM2_SPACE)
        self.trace("cc", "metal5", Box(cc.bottom.x1 - 1.0, B3_STRAP[0], centre, B3_STRAP[1]), "-x")
        strap = Box(centre - 1.5, B3_STRAP[0], centre + 2.5, B3_STRAP[1])
        s.stack(strap, "metal2", "metal5")
        self.trace("cc", "metal2", Box(centre - 1.5, strap.cy, centre + 1.5, ROW - STRAP[0]), "-y")
        self.record("cc", "metal2", Box(q3a.emitter.x1, ROW - STRAP[1], centre, ROW - STRAP[0]), "+x", 2)
        self.q3 = (q3a, q3b)

        # STAGE TWO BASE CHOKE
        self.rch3 = rch3 = s.place(Resistor, rppd(XRCH3), centre + 1.25, ROW - 11.0)
        s.via("metal1", rch3.pads[1])

        # BALUN TANK
        # c3 rises straight off Ct's top plate and vdd3 leaves its bottom plate
        # beside it, so the tank loop closes at the terminals. The collector bus
        # is fed from the centre of the pair on TopMetal1.
        self.ct = ct = s.place(Capacitor, cmim(XCT), q3b.box.x1 + 2.5, self.top - 3.6 - XCT)
        drop_x = ct.mim.x0 - 0.6 - 2.0
        self.collector_bus("c3", [q3a, q3b], q3a.emitter.x0, q3b.emitter.x1, centre, feed_to=drop_x + 2.0,
                           left_out=COLLECTOR_ONLY)
        s.box("topmetal1", drop_x, ct.top.y0, drop_x + 2.0, FEED[1])
        self.record("c3", "topmetal1", Box(drop_x, ct.top.cy, drop_x + 2.0, FEED[0]), "-y", left_out=COLLECTOR_ONLY)
        s.box("topmetal1", drop_x, ct.top.y0, ct.top.x0 + 1.0, ct.top.y1)
        self.record("c3", "topmetal1", Box(drop_x + 1.0, ct.top.y0, ct.top.x0, ct.top.y1), "+x", left_out=COLLECTOR_ONLY)
        terminal = ct.mim.x0 + 0.5
        s.via("topmetal1", Box(terminal, ct.top.y0, terminal + COLUMN, ct.top.y1))
        self.terminal("c3", terminal, ct.top.y0, route_from=ct.top.cy)
        self.vdd3_x = vdd3 = terminal + COLUMN + 2.1
        landing = Box(vdd3, self.top - 1.9, vdd3 + 2.5, self.top)
        self.trace("vdd3", "metal5", Box(vdd3, ct.bottom.y1 - 0.5, vdd3 + 2.5, self.top), "+y")
        s.stack(landing, "metal5", "topmetal2")
        s.box("topmetal2", vdd3, landing.y0, vdd3 + 2.5, self.top)
        s.label("topmetal2", "vdd3", vdd3 + 1.25, self.top - 0.5)
        self.edge("vdd3", vdd3, 2.5)
        self.vdd3_drop = drop = ct.bottom.x1 + 1.0
        s.box("topmetal2", vdd3, landing.y1 - 2.0, drop + 2.5, landing.y1)

        # BALUN TANK DECOUPLING
        # The AC ground of the primary is a cmim right at the vdd3 terminal, on
        # the local ground. The DC drop and its large cmim stay at the bottom edge.
        local = s.place(Capacitor, cmim(XCDECT), drop + 2.5 + 2.0, self.top - 1.5 - XCDECT)
        self.record("vdd3", "topmetal1", Box(vdd3 + 1.25, landing.y0, local.top.x0 + 1.0, landing.y1), "-x")
        s.box("topmetal1", vdd3, landing.y0, local.top.x0 + 2.0, landing.y1)
        s.box("topmetal1", local.top.x0, local.top.y1 - 2.0, local.top.x0 + 2.0, landing.y1)
        self.decap_span = (local.box.x0, local.box.x1)

        # STAGE ONE BASE CHOKE
        self.rch1 = rch1 = s.place(Resistor, rppd(XRCH1), q1.emitter.cx - 3.0, ROW - 8.0)
        pad = rch1.pads[1]
        s.box("metal1", pad.x0, pad.y0, pad.x1, ROW - STRAP[1])

    def collector_bus(self, net, devices, x0, x1, centre, feed_to=None, left_out=None):
        """TopMetal1 over the collector straps, fed at the centre and carried on to its terminal."""
        s = self.s
        for q in devices:
            e = q.emitter
            s.stack(Box(e.x0, COLLECTOR_BUS[0], e.x1, ROW + COLLECTOR_STRAP[1]), "metal2", "topmetal1")
        s.box("topmetal1", x0, COLLECTOR_BUS[0], x1, COLLECTOR_BUS[1])
        if feed_to is None:
            return
        half = (x1 - x0) / 4
        self.record(net, "topmetal1", Box(centre - half, COLLECTOR_BUS[0], centre, COLLECTOR_BUS[1]), "+x", 2, left_out)
        stub = Box(centre - 1.0, COLLECTOR_BUS[1], centre + 1.0, FEED[1])
        s.rect("topmetal1", stub)
        self.record(net, "topmetal1", Box(stub.x0, COLLECTOR_BUS[1], stub.x1, FEED[0]), "+y", 1, left_out)
        feed = Box(centre, FEED[0], feed_to, FEED[1])
        s.rect("topmetal1", feed)
        self.record(net, "topmetal1", feed, "+x" if feed_to > centre else "-x", 1, left_out)

    def ground_terminal(self, name, x, plane_top=PLANE_TOP):
        """A vss terminal beside a grounded coil end, on TopMetal2 straight down to the plane."""
        landing = Box(x, plane_top - 3.0, x + COLUMN, plane_top - 0.5)
        self.s.stack(landing, "metal5", "topmetal2")
        self.s.box("topmetal2", x, landing.y0, x + COLUMN, self.top)
        self.s.label("topmetal2", "vss", x + COLUMN / 2, self.top - 0.5)
        self.record(name, "topmetal2", Box(x, landing.cy, x + COLUMN, self.top), "+y")
        self.edge(name, x, COLUMN)

    def vss_hole(self, box, margin=1.0):
        self.holes.append(box.grown(margin))

    def vdd_stack(self, pad):
        """Joins a resistor's lower pad to the supply bus just below it."""
        half = min(max(pad.x1 - pad.x0, 2.5), 4.0) / 2
        area = Box(pad.cx - half, VDD_BUS[0] + 0.5, pad.cx + half, VDD_BUS[1] - 0.5)
        self.bus_end = max(self.bus_end, area.x1)
        self.s.stack(area, "metal1", "topmetal2")
        self.s.box("metal1", pad.x0, area.y1 - 0.5, pad.x1, pad.y1)
        self.vss_hole(area)

    def bias(self):
        s = self.s

        # STAGE ONE MIRROR
        self.mirror(self.qref1, XRBASE1, self.rch1, XRREF1, -3.5, ("bias1", XCDEC1, 1.5, 2.0))

        # CASCODE BASE FEED
        # xrcas sits just below xcdecc, clear of the te bus, with a TopMetal2
        # strap from its vdd end down to the bus.
        cdecc = self.cdecc
        rcas = s.place(Resistor, rppd(XRCAS), cdecc.top.x1 - 2.4, cdecc.bottom.y0 - 4.5)
        pad = rcas.pads[1]
        tap = Box(pad.x0, pad.y0, pad.x1, pad.y0 + 1.8)
        s.stack(tap, "metal1", "topmetal1")
        s.box("topmetal1", tap.x0, tap.y0, tap.x1, cdecc.top.y0 + 1.0)
        self.vss_hole(tap)
        pad = rcas.pads[0]
        tap = Box(pad.x0 - 0.2, pad.y0 - 1.8, pad.x1 + 0.2, pad.y1)
        s.stack(tap, "metal1", "topmetal2")
        s.box("topmetal2", tap.x0, VDD_BUS[0], tap.x1, tap.y1)
        self.vss_hole(tap)
        self.bus_end = max(self.bus_end, tap.x1)

        # COLLECTOR SUPPLY
        vdd3 = self.vdd3_drop
        rdrop = s.place(Resistor, rppd(XRDROP), vdd3 + COLUMN / 2 - XRDROP[0] / 2, PAD_ROW)
        self.vdd_stack(rdrop.pads[0])
        pad = rdrop.pads[1]
        tap = Box(vdd3, DECAP_TAP[0], vdd3 + 3.4, DECAP_TAP[1])
        s.stack(tap, "metal1", "topmetal2")
        s.box("metal1", pad.x0, pad.y0, pad.x1, tap.y1)
        s.box("topmetal2", vdd3, tap.y0, vdd3 + 2.5, self.top - 1.9)
        self.vss_hole(tap)
        self.decaps.append(("vdd3", XCDEC, Box(vdd3 - 7.5, DECAP_TAP[0], vdd3 - 5.0, DECAP_TAP[1]), "topmetal1"))
        s.box("topmetal1", vdd3 - 7.5, tap.y0, vdd3 + COLUMN, tap.y1)

        # STAGE TWO MIRROR
        self.mirror(self.qref3, XRBASE3, self.rch3, XRREF3, 2.5, ("bias3", XCDEC3, 7.0, 8.0))

    def mirror(self, q, rbase_size, choke, rref_size, rref_dx, decap):
        """A mirror reference with its base resistor, choke feed, rppd from vdd and decoupling tap."""
        s = self.s
        net, side, decap_dx, strap_dx = decap
        npn_straps(s, q, collector="metal2", base="metal2", emitter="metal4")
        s.box("metal4", q.emitter.x0, PLANE_TOP - 1.0, q.emitter.x1, q.emitter.y1)
        s.via("metal4", Box(q.emitter.x0, PLANE_TOP - 1.0, q.emitter.x1, PLANE_TOP))
        bias = q.box.x1 + 0.3
        s.box("metal2", q.emitter.x1, ROW + STRAP[0], bias + 0.5, ROW + STRAP[1])
        rbase = s.place(Resistor, rppd(rbase_size), q.x - rbase_size[0] / 2, ROW - 13.5 - rbase_size[1] - 0.43)
        top, bottom = rbase.pads[1], rbase.pads[0]
        s.box("metal2", top.cx - 0.25, top.y0, top.cx + 0.25, ROW - STRAP[0])
        s.via("metal1", top)
        s.via("metal1", bottom)
        s.box("metal2", bottom.x0, bottom.y0, bias + 0.5, bottom.y1)
        feed = choke.pads[0]
        s.stack(feed, "metal1", "metal3")
        s.box("metal3", min(feed.x0, bias), feed.y0 - 0.2, max(feed.x1, bias + 0.5), feed.y1 + 0.2)
        s.via("metal2", Box(bias, feed.y0 - 0.2, bias + 0.5, feed.y1 + 0.2))
        rref = s.place(Resistor, rppd(rref_size), bias + rref_dx, PAD_ROW)
        self.vdd_stack(rref.pads[0])
        pad = rref.pads[1]
        s.via("metal1", pad)
        s.box("metal2", min(pad.x0, bias), pad.y0, max(pad.x1, bias + 0.5), pad.y1)
        s.box("metal2", bias, DECAP_TAP[0], bias + 0.5, ROW + STRAP[1])
        self.decaps.append((net, side, Box(bias + decap_dx, DECAP_TAP[0], bias + decap_dx + 2.5, DECAP_TAP[1]), "metal2"))
        s.box("metal2", bias, DECAP_TAP[0], bias + strap_dx, DECAP_TAP[0] + 0.5)

    def decoupling(self):
        """Decoupling along the bottom edge: each cap under the tap of its net, xcdecv2 in a gap."""
        s = self.s
        placed, x = [], 0.6
        for net, side, tap, lower in sorted(self.decaps, key=lambda cap: cap[2].x0):
            x = max(x, tap.x1 + 0.5 - side)
            if tap.x0 < x + 0.5:
                raise ValueError(f"decoupling of {net} is not under its tap")
            placed.append((x, side, tap, lower))
            x += side + 2.0
        x, free = 0.6, []
        for start, side, _, _ in placed:
            free.append((x, start - 2.0))
            x = start + side + 2.0
        supply = next((start for start, end in free if end - start >= XCDECV), None)
        if supply is None:
            raise ValueError("no room for the vdd decoupling")
        cap = s.place(Capacitor, cmim(XCDECV), supply, 0.6)
        strip = Box(cap.top.cx - 4.0, cap.top.y1 - 1.0, cap.top.cx + 4.0, VDD_BUS[1] - 0.5)
        s.rect("topmetal1", strip)
        s.via("topmetal1", Box(strip.x0, VDD_BUS[0] + 0.5, strip.x1, strip.y1))
        for x, side, tap, lower in placed:
            cap = s.place(Capacitor, cmim(side), x, 0.6)
            s.box("topmetal1", tap.x0, cap.top.y1 - 1.0, tap.x1, tap.y1)
            if lower != "topmetal1":
                s.stack(tap, lower, "topmetal1")
                self.vss_hole(tap)

    def supply(self):
        s = self.s
        width = self.width
        s.box("topmetal2", 0.0, VDD_BUS[0], self.bus_end + 0.5, VDD_BUS[1])
        s.label("topmetal2", "vdd", 1.0, (VDD_BUS[0] + VDD_BUS[1]) / 2)
        extra = self.plane_extra
        plane = [gdstk.rectangle((0, 0), (width, PLANE_TOP)), gdstk.rectangle((extra.x0, extra.y0), (extra.x1, extra.y1))]
        holes = [gdstk.rectangle((h.x0, h.y0), (h.x1, h.y1)) for h in self.holes]
        self.plane = gdstk.boolean(plane, holes, "not")
        self.slotted = self.slots(self.plane, width)
        s.cell.add(*gdstk.boolean(self.plane, self.slotted, "not", layer=67, datatype=0))
        s.label("metal5", "vss", 1.0, 15.0)

    def slots(self, plane, width):
        """Slots in the vss plane on a grid, to the slit rules Slt.a, Slt.c.M5 and Slt.i."""
        metal5 = [p for p in self.s.cell.polygons if (p.layer, p.datatype) == LAYERS["metal5"]]
        metal5 += [gdstk.rectangle((c.bottom.x0, c.bottom.y0), (c.bottom.x1, c.bottom.y1))
                   for c in self.s.placed if isinstance(c, Capacitor)]
        slots = []
        y = SLOT_PITCH / 2
        while y < self.top:
            x = SLOT_PITCH / 2
            while x < width:
                slot = gdstk.rectangle((x - SLOT / 2, y - SLOT / 2), (x + SLOT / 2, y + SLOT / 2))
                margin = gdstk.rectangle((x - SLOT / 2 - 1.0, y - SLOT / 2 - 1.0), (x + SLOT / 2 + 1.0, y + SLOT / 2 + 1.0))
                if not gdstk.boolean(margin, plane, "not") and not gdstk.boolean(margin, metal5, "and"):
                    slots.append(slot)
                x += SLOT_PITCH
            y += SLOT_PITCH
        return slots

    def gate_strap(self, mos, net_x):
        """Poly strap over the gate tops, contacted, with Metal1 out to net_x."""
        s = self.s
        top = mos.active.y1
        s.box("gatpoly", mos.gates[0].cx - 0.15, top + 0.16, mos.gates[-1].cx + 0.15, top + 0.54)
        for gate in mos.gates:
            s.box("cont", gate.cx - 0.08, top + 0.27, gate.cx + 0.08, top + 0.43)
        s.box("metal1", mos.gates[0].cx - 0.13, top + 0.22, net_x, top + 0.48)

    def drain_vias(self, stripe, y0, y1):
        """Metal1 widened over one diffusion stripe, with Via1 and Metal2 on it."""
        area = Box(stripe.cx - 0.145, y0, stripe.cx + 0.145, y1)
        self.s.rect("metal1", area)
        self.s.rect("metal2", area)
        self.s.via("metal1", area)
        return area

    def tie(self, x, y, upper="metal5"):
        """A substrate tie with a stack from its pad up to upper."""
        self.s.place(Placed, ptap(), x, y)
        pad = Box(x + 0.14, y + 0.14, x + 0.64, y + 0.64)
        self.s.stack(pad, "metal1", upper)
        return pad

    def input(self):
        s = self.s
        rfin = Box(0.0, ROW - 1.0, self.cin.top.x0 + 1.0, ROW + 1.0)
        s.rect("topmetal1", rfin)
        s.label("topmetal1", "rfin", 0.8, ROW)

    def loopback(self):
        s = self.s
        gsw = 12.3

        # TERMINATION
        mterm = s.place(Mos, nmos(XMTERM), 4.0, ROW - 8.5)
        self.gate_strap(mterm, gsw + 0.5)
        s.stack(Box(gsw, mterm.active.y1 + 0.1, gsw + 0.5, mterm.active.y1 + 0.6), "metal1", "metal3")
        bottom, top = mterm.active.y0, mterm.active.y1
        for stripe in mterm.stripes[0::2]:
            s.box("metal1", stripe.x0, bottom - 0.55, stripe.x1, bottom)
        drains = [self.drain_vias(stripe, bottom + 0.3, top - 0.3) for stripe in mterm.stripes[1::2]]
        for area in drains:
            s.box("metal2", area.x0, area.y0, area.x1, top + 1.2)
        s.box("metal2", drains[0].x0, top + 0.8, drains[-1].x1, top + 1.2)
        feed = Box(4.0, ROW - 1.0, 6.75, ROW + 1.0)
        s.box("metal2", drains[0].x0, top + 0.8, drains[0].x1 + 0.3, feed.y0 + 0.5)
        s.stack(feed, "metal2", "topmetal1")
        tie = self.tie(1.5, bottom - 0.9)
        s.box("metal1", tie.x0, bottom - 0.55, mterm.stripes[-1].x1, bottom - 0.25)
        s.box("metal5", tie.x0, PLANE_TOP - 0.5, tie.x1, tie.y1)

        # COUPLER
        ccpl = s.place(Capacitor, cmim(XCCPL), 5.0, ROW + 4.0)
        s.box("metal5", ccpl.bottom.x0, feed.y0, ccpl.bottom.x1, ccpl.bottom.y0)
        pad = Box(ccpl.mim.cx - 0.82, ccpl.mim.cy - 0.82, ccpl.mim.cx + 0.82, ccpl.mim.cy + 0.82)
        cpl = Box(7.5, ROW + 4.5, 10.0, ROW + 7.0)
        s.box("topmetal1", pad.x0, pad.y0, cpl.x1, pad.y1)
        s.stack(cpl, "metal2", "topmetal1")

        # SWITCH
        msw = s.place(Mos, nmos(XMSW), 10.5, ROW + 2.5)
        gate = msw.gates[0]
        top = msw.active.y1
        s.box("gatpoly", gate.cx - 0.15, top + 0.16, gate.cx + 0.15, top + 0.54)
        s.box("cont", gate.cx - 0.08, top + 0.27, gate.cx + 0.08, top + 0.43)
        s.box("metal1", gate.cx - 0.13, top + 0.22, gsw + 0.5, top + 0.48)
        s.stack(Box(gsw, top + 0.0, gsw + 0.5, top + 0.7), "metal1", "metal3")
        source, drain = (self.drain_vias(stripe, msw.active.y0 + 0.3, top - 0.3) for stripe in msw.stripes)
        s.box("metal2", source.x0, source.y0, source.x1, cpl.cy + 0.2)
        s.box("metal2", cpl.x1 - 0.5, cpl.cy - 0.2, source.x1, cpl.cy + 0.2)
        s.box("metal2", drain.x0, msw.active.y0 - 0.6, drain.x1, drain.y1)
        s.box("metal2", 0.0, msw.active.y0 - 0.6, drain.x1, msw.active.y0 - 0.2)
        s.label("metal2", "tx", 0.3, msw.active.y0 - 0.4)

        # GATE FEED
        rgate = s.place(Resistor, rppd(XRGATE), gsw, ROW - 12.5 - XRGATE[1] - 0.43)
        pad = rgate.pads[1]
        s.box("metal3", gsw, pad.y0, gsw + 0.5, top + 0.7)
        s.stack(pad, "metal1", "metal3")
        pad = rgate.pads[0]
        s.stack(pad, "metal1", "metal4")
        s.box("metal2", 0.0, pad.y0, pad.x1, pad.y1)
        s.label("metal2", "te", 0.3, pad.cy)
        self.te = Box(pad.x0, min(TE_Y[0], pad.y0), pad.x1, max(TE_Y[1], pad.y1))
        s.rect("metal4", self.te)

    def ties(self):
        """Substrate ties under the amplifier row, each on the vss plane, with the ring contacts railed to them."""
        q2a, q2b = self.q2
        q3a, q3b = self.q3
        # Q1's left side faces the choke feed and Q2B's right side the Rd1 link, so
        # those two sides are not contacted.
        rows = ((self.q1, ("right",), self.q1.emitter.cx + 4.0), (self.qref1, ("left", "right"), self.qref1.x + 2.0),
                (q2a, ("left", "right"), q2a.emitter.cx), (q2b, ("left",), q2b.emitter.cx),
                (self.qref3, ("left", "right"), self.qref3.x + 2.0),
                (q3a, ("left", "right"), q3a.emitter.cx), (q3b, ("left", "right"), q3b.emitter.cx))
        for q, sides, x in rows:
            pad = self.tie(x, ROW - 13.5)
            strips = [self.ring_contacts(q, side) for side in sides]
            left, right = min(strip.x0 for strip in strips + [pad]), max(strip.x1 for strip in strips + [pad])
            self.s.box("metal1", left, RAIL[0], right, RAIL[1])
            for strip in strips:
                self.s.box("metal1", strip.x0, RAIL[0], strip.x1, strip.y1)
            self.s.box("metal1", pad.x0, pad.y0, pad.x1, RAIL[1])

    def railed(self, q, x, tie_y, rail_y):
        """Both ring sides contacted and railed on Metal1 to a tie below the device."""
        pad = self.tie(x, tie_y)
        strips = [self.ring_contacts(q, side) for side in ("left", "right")]
        self.s.box("metal1", strips[0].x0, rail_y - 0.6, max(strips[1].x1, pad.x1), rail_y)
        for strip in strips:
            self.s.box("metal1", strip.x0, rail_y - 0.6, strip.x1, strip.y1)
        self.s.box("metal1", pad.x0, pad.y0, pad.x1, rail_y)

    def ring_contacts(self, q, side):
        """Contacts and Metal1 on one side of an npn's substrate ring."""
        activ = q.ring_side(side)
        self.s.cuts("cont", 0.16, 0.18, activ.grown(-0.07, -0.1))
        strip = Box(activ.cx - 0.15, activ.y0, activ.cx + 0.15, activ.y1)
        self.s.rect("metal1", strip)
        return strip

    def frame(self):
        """The detector's columns, which set the width of both cells."""
        self.det_left = self.decap_span[1] + 18.0
        self.quad = self.det_left + 29.5
        self.width = self.quad + 20.5
        self.plane_extra = Box(self.decap_span[0], 0.0, self.width, PLANE_EXTRA_TOP)
        self.ground_terminal("vss_ct", self.decap_span[1] + OUTPUT_X["vss_ct"], PLANE_EXTRA_TOP - 0.7)

    def detector(self):
        s = self.s
        width = self.width
        left = self.det_left
        axis = AXIS
        pitch = PITCH
        pads = axis - 9.5

        # REFERENCE
        rref = s.place(Resistor, rppd(XRREF), left, pads + 0.3)
        te_pad, dref_pad = rref.pads if rref.pads[0].x0 < rref.pads[1].x0 else rref.pads[::-1]
        qref = s.place(Npn, npn(XQREF_NX), left + 7.85, axis - 0.225)
        npn_straps(s, qref, collector="metal2", base="metal2", emitter="metal5")
        self.railed(qref, qref.x + 2.0, qref.ring.y0 - 4.0, qref.ring.y0 - 1.0)
        join = qref.emitter.x0 - 0.875
        s.box("metal2", join, qref.y - STRAP[1], qref.emitter.x0, qref.y - STRAP[0])
        s.box("metal2", join, qref.y + STRAP[0], qref.emitter.x0, qref.y + STRAP[1])
        s.box("metal2", join, pads - 0.3, join + 0.5, qref.y + STRAP[1])
        s.stack(Box(join, pads - 0.3, join + 0.5, pads + 0.3), "metal2", "metal4")

        # BASE FEEDS
        order = ["qdp", "qrp", "qrn", "qdn"]
        feeds = {}
        for index, name in enumerate(order):
            feed = s.place(Resistor, rppd(XRB), left + 13.0 + 3.0 * index, pads + 0.3)
            b_pad, d_pad = sorted(feed.pads, key=lambda box: box.x0)
            s.stack(d_pad, "metal1", "metal4")
            s.box("metal1", b_pad.x0, pads - 1.25, b_pad.x1, b_pad.y1)
            s.stack(Box(b_pad.x0, pads - 1.25, b_pad.x1, pads - 0.75), "metal1", "metal3")
            lane = feed.x - 1.1
            s.box("metal3", lane, pads - 1.25, b_pad.x1, pads - 0.75)
            feeds[name] = (lane, feed)
        last = feeds["qdn"][1]
        s.box("metal4", dref_pad.x0, pads - 0.3, max(last.pads[1].x1, last.pads[0].x1), pads + 0.3)
        s.stack(dref_pad, "metal1", "metal4")
        s.stack(te_pad, "metal1", "metal4")
        s.box("metal4", te_pad.x0, TE_Y[0], te_pad.x1, te_pad.y1)
        s.box("metal4", self.te.x0, TE_Y[0], te_pad.x1, TE_Y[1])

        # REFERENCE FILTER
        tap = Box(left + 5.5, pads - 2.5, left + 8.0, pads + 0.3)
        s.stack(tap, "metal4", "topmetal1")
        self.vss_hole(tap)
        cref = s.place(Capacitor, cmim(XCREF), left + 4.5, pads - 4.5 - XCREF)
        s.box("topmetal1", tap.x0, cref.top.y1 - 1.0, tap.x1, tap.y1)

        # DETECTOR PAIR AND REPLICA
        quad = self.quad
        det, detref = Box(quad + 4.3, 0, quad + 4.8, 0), Box(quad + 5.8, 0, quad + 6.3, 0)
        coupler = quad + 12.0
        strips = []
        for index, name in enumerate(order):
            q = s.place(Npn, npn(XQD_NX), quad, axis + pitch * (1.5 - index) - 0.225)
            npn_straps(s, q, collector="metal2", base="metal2", emitter="metal5")
            strips.append([self.ring_contacts(q, side) for side in ("left", "right")])
            bus = det if name in ("qdp", "qdn") else detref
            s.box("metal2", q.emitter.x1, q.y + STRAP[0], bus.x1, q.y + STRAP[1])
            s.via("metal2", Box(bus.x0 - 0.05, q.y + STRAP[0], bus.x1 + 0.05, q.y + STRAP[1]))
            lane, _ = feeds[name]
            line = Box(lane, q.y - STRAP[1], coupler - 0.6, q.y - STRAP[0])
            if name in ("qdp", "qdn"):
                # The coupler sits right under the output terminal at the coil edge, so
                # that the outputs carry only the coupler. The base line rises to it on
                # Metal3, where it loads the output through the coupler alone.
                net = "outp" if name == "qdp" else "outn"
                x = self.decap_span[1] + OUTPUT_X[net]
                c = s.place(Capacitor, cmim(XCD), x + COLUMN / 2 - XCD / 2, self.top - 5.25 - XCD / 2)
                tap = Box(c.bottom.x1 - 0.6, c.mim.cy - 0.8, c.bottom.x1 + 1.4, c.mim.cy + 0.8)
                s.stack(tap, "metal2", "metal5")
                riser = Box(tap.x0 + 0.75, line.y0, tap.x0 + 1.35, tap.y1)
                s.rect("metal3", riser)
                s.via("metal2", Box(riser.x0 - 0.05, line.y0, riser.x1 + 0.05, line.y1))
                line = Box(riser.x0 - 0.05, line.y0, q.emitter.x1, line.y1)
                self.output(net, c)
            s.rect("metal2", line)
            s.box("metal3", lane, min(pads - 1.25, line.y0), lane + 0.4, max(pads - 0.75, line.y1))
            s.via("metal2", Box(lane - 0.05, line.y0, lane + 0.45, line.y1))
            if name in ("qrp", "qrn"):
                c = s.place(Capacitor, cmim(XCD), coupler, line.cy - XCD / 2)
                tap = Box(coupler - 4.2, line.cy - 1.0, coupler - 1.8, line.cy + 1.0)
                s.box("metal2", tap.x0, line.y0, tap.x1, line.y1)
                s.stack(tap, "metal2", "topmetal1")
                s.box("topmetal1", tap.x0, tap.y0, coupler + 1.0, tap.y1)
                self.vss_hole(tap)
        top = axis + pitch * 1.5 + STRAP[1]

        # QUAD TIES
        # One tie above the quad and one beside it, between the replica rows,
        # with the ring contacts joined down both sides.
        above = self.tie(quad + 2.35, strips[0][0].y1 + 1.6)
        beside = self.tie(quad - 5.0, axis - 3.5)
        for column in (0, 1):
            s.box("metal1", strips[3][column].x0, strips[3][column].y0, strips[0][column].x1, above.y1)
        s.box("metal1", strips[0][0].x0, above.y0, strips[0][1].x1, above.y1)
        s.box("metal1", beside.x0, beside.y0, strips[0][0].x1, beside.y1)

        # LOADS AND FILTERS
        jogs = (("det", det, LOAD_TOP + 1.0, quad + 8.0), ("detref", detref, LOAD_TOP + 2.2, quad + 10.8))
        for name, bus, jog, x in jogs:
            load = s.place(Resistor, rppd(XRDET), bus.x0, LOAD_TOP - XRDET[1] - 0.43)
            upper, lower = load.pads[1], load.pads[0]
            s.box("metal3", bus.x0, upper.y0, bus.x1, top)
            s.stack(Box(bus.x0, upper.y0, bus.x1, upper.y1), "metal1", "metal3")
            s.stack(lower, "metal1", "metal4")
            s.box("metal4", quad + 2.5, lower.y0, bus.x1, lower.y1)
            s.box("metal2", bus.x0, jog, x + 0.5, jog + 0.5)
            s.via("metal2", Box(bus.x0 - 0.05, jog, bus.x1 + 0.05, jog + 0.5))
            tap_y = FILTER_Y[name]
            s.box("metal2", x, tap_y + 2.0, x + 0.5, jog + 0.5)
            tap = Box(x - 0.5, tap_y, x + 2.0, tap_y + 2.5)
            s.stack(tap, "metal2", "topmetal1")
            self.vss_hole(tap)
            s.place(Capacitor, cmim(XCDET), quad + 13.8, tap.cy - XCDET / 2)
            s.box("topmetal1", tap.x0, tap.y0, width, tap.y1)
            s.label("topmetal1", name, width - 1.0, tap.cy)
        s.box("metal4", quad + 2.5, lower.y0, quad + 3.0, TE_Y[1])
        s.box("metal4", te_pad.x1, TE_Y[0], quad + 3.0, TE_Y[1])

    def stubs(self):
        for net in ("outp", "outn"):
            self.output(net)

    def output(self, net, coupler=None):
        """outp and outn rise to the coil edge beside the balun's centre tap, each from its detector
        coupler right below; the reference core keeps only the stubs."""
        s = self.s
        x = self.decap_span[1] + OUTPUT_X[net]
        bottom = self.top - 4.0
        if coupler is not None:
            landing = Box(x, coupler.mim.cy - 1.0, x + COLUMN, coupler.mim.cy + 1.0)
            s.rect("topmetal1", landing)
            s.via("topmetal1", landing)
            bottom = landing.y0
            self.record(net, "topmetal2", Box(x, landing.cy, x + COLUMN, self.top), "+y",
                        left_out="carries the detector coupler current only")
        s.box("topmetal2", x, bottom, x + COLUMN, self.top)
        s.label("topmetal2", net, x + COLUMN / 2, self.top - 0.5)
        self.edge(net, x, COLUMN)


DEVICES = dict([
    npn(XQ1_NX), npn(XQ2_NX), npn(XQ3_NX), npn(XQREF1_NX), npn(XQREF3_NX), npn(XQREF_NX), npn(XQD_NX),
    rppd(XRCH1), rppd(XRD1), rppd(XRCH3), rppd(XRDROP), rppd(XRREF1), rppd(XRBASE1), rppd(XRREF3),
    rppd(XRBASE3), rppd(XRCAS), rppd(XRGATE), rppd(XRREF), rppd(XRB), rppd(XRDET),
    cmim(XCIN), cmim(XCC), cmim(XCT), cmim(XCDEC), cmim(XCDECT), cmim(XCDEC1), cmim(XCDEC3), cmim(XCDECC), cmim(XCDECV),
    cmim(XCCPL), cmim(XCREF), cmim(XCD), cmim(XCDET),
    nmos(XMSW), nmos(XMTERM), ptap(),
])


def draw(name, devices, test_blocks):
    sheet = Sheet(name, devices)
    core = Core(sheet, test_blocks)
    core.amplifier()
    core.frame()
    core.input()
    core.bias()
    core.ties()
    if test_blocks:
        core.loopback()
        core.detector()
    else:
        core.stubs()
    core.decoupling()
    core.supply()
    library = gdstk.Library(name)
    library.add(sheet.cell, *sheet.used.values())
    return library, core


# ROUTES AND FEEDS
def windings(coils):
    """Winding inductances in henries by coil instance, read from the coils netlist."""
    values = {}
    for line in coils.read_text().splitlines():
        match = re.match(r"x(\w+)\s.*\bcoil\s+l=([\d.]+)p", line)
        if match:
            values[match.group(1)] = float(match.group(2)) * 1e-12
    if len(values) != 6:
        raise ValueError(f"{coils} gives windings for {sorted(values)}, not the six coils")
    return values


def balun_solved(path):
    """The balun parameters that the EM solve of the drawn balun wrote, in henries."""
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\.param\s+(balun_\w+)\s*=\s*([-+\d.eE]+)(p?)\s*$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2)) * (1e-12 if match.group(3) else 1.0)
    missing = {"balun_lp", "balun_lhalf", "balun_k", "balun_khalf"} - set(values)
    if missing:
        raise ValueError(f"{path} gives no {', '.join(sorted(missing))}")
    return values


def floor_plan(core, coils_netlist, solved=ROOT / "netlist/balun_em.sp"):
    values = windings(coils_netlist)
    drawn = balun.draw()
    em = balun_solved(solved)
    (p1, _), (p2, _) = drawn.terminals["p1"], drawn.terminals["p2"]
    (outp, _), (tap, _), (outn, _) = (drawn.terminals[net] for net in ("outp", "ct", "outn"))
    secondary = 2 * em["balun_lhalf"] * (1 + em["balun_khalf"])
    coils = [
        floorplan.Coil("lg", values["lg"], ("g1", "b1"), turns=2, trace=COIL_TRACE),
        floorplan.Coil("le1", values["le1"], ("vss_e1", "e1"), trace=COIL_TRACE),
        floorplan.Coil("lint", values["lint"], ("c1", "e2"), trace=COIL_TRACE),
        floorplan.Coil("lb2", values["lb2"], ("vcas", "b2"), turns=0, trace=COIL_TRACE),
        floorplan.Coil("ld1", values["ld1"], ("vdd", "c2"), trace=COIL_TRACE),
        floorplan.Coil("le3", values["le3"], ("e3", "vss_e3"), trace=COIL_TRACE),
        floorplan.Balun("balun", em["balun_lp"], secondary, ("c3", "vdd3"), ("outp", "outn"), "vss_ct",
                        size=(drawn.width, drawn.height), landings=((p1 + p2) / 2, tap),
                        pitches=(p2 - p1, outn - outp), trace=COIL_TRACE),
    ]
    return floorplan.plan(core.width, core.top, core.edges, coils)


def main():
    parser = argparse.ArgumentParser(description="Draws lna_core and reference_core and writes the core routes.")
    parser.add_argument("folder", type=Path, help="where the GDS files go")
    parser.add_argument("--routes", type=Path, default=ROOT / "build/layout/routes.sp")
    parser.add_argument("--coupling", type=Path, default=ROOT / "build/layout/route_coupling.sp")
    parser.add_argument("--floorplan", type=Path, help="PNG of the floor plan")
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    devices = kit_cells(DEVICES)
    cores = {}
    for name, test_blocks in (("lna_core", True), ("reference_core", False)):
        library, cores[name] = draw(name, devices, test_blocks)
        library.write_gds(str(args.folder / f"{name}.gds"))
    plan = floor_plan(cores["lna_core"], ROOT / "netlist/coils.sp")
    routes.write(cores["lna_core"].routes, plan.feed_inductance, args.routes, args.coupling)
    if args.floorplan:
        floorplan.draw(plan, args.floorplan)


if __name__ == "__main__":
    main()

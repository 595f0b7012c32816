import contextlib
import os
import sys
import tempfile
from pathlib import Path

import gdstk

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
XCT = 7.4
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
    with quiet():
        import sg13g2_pycell_lib  # noqa: F401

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
SLOT_PITCH = 14.0
COLUMN = 2.0       # width of a terminal on TopMetal2
STRAP = (2.0, 2.7)  # collector and base straps, above and below an npn's origin
# Collector straps of Q1, Q2 and Q3 on Metal1 and Metal2. Each is tall enough to
# carry the fast_cold stage current (5.8 and 7.2 mA) at its terminal within the
# process specification's limits of 1 mA/um on Metal1 and 2 mA/um on Metal2.
Q1_STRAP = (2.0, 3.5)
Q2_STRAP = (2.0, 3.9)
Q3_STRAP = (2.0, 4.5)
WIDE = 2.6         # c and e terminals, six TopVia1 at 1.4 mA each
E3_COLUMN = 3.4    # nine TopVia1 for the stage two current
TM2_SPACE = 2.0
VDD_COLUMN = 4.0   # supply end of Ld1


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
    s.box("metal2", left.emitter.x1, ROW + strap[0], right.emitter.x0, ROW + strap[1])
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
        self.top = ROW + 7.0

    def terminal(self, net, x, bottom, width=COLUMN):
        self.s.box("topmetal2", x, bottom, x + width, self.top)
        self.s.label("topmetal2", net, x + width / 2, self.top - 0.5)

    def amplifier(self):
        s = self.s

        # INPUT DC BLOCK
        self.cin = cin = s.place(Capacitor, cmim(XCIN), 14.0, ROW - XCIN / 2)
        g1 = cin.mim.x1 + 2.0
        s.box("metal5", cin.bottom.x1 - 0.5, ROW - 1.5, g1 + COLUMN, ROW + 1.5)
        s.stack(Box(g1, ROW - 1.5, g1 + COLUMN, ROW + 1.5), "metal5", "topmetal2")
        self.terminal("g1", g1, ROW - 1.5)

        # STAGE ONE INPUT DEVICE
        # c1 and e1 rise side by side over the middle of Q1, so no strap carries
        # the whole stage current to one end.
        b1 = g1 + COLUMN + TM2_SPACE
        s.stack(Box(b1, ROW - STRAP[1], b1 + COLUMN, ROW - STRAP[1] + 2.0), "metal2", "topmetal2")
        self.terminal("b1", b1, ROW - STRAP[1])
        self.q1 = q1 = s.place(Npn, npn(XQ1_NX), b1 + COLUMN + 0.5 + 0.925, ROW)
        npn_straps(s, q1, strap=Q1_STRAP, overlay="metal3")
        s.box("metal2", b1 + 1.0, ROW - STRAP[1], q1.emitter.x0, ROW - STRAP[0])
        c1 = q1.emitter.cx - TM2_SPACE / 2 - WIDE
        s.stack(Box(c1, ROW + Q1_STRAP[0], c1 + WIDE, ROW + 5.0), "metal2", "topmetal2")
        self.terminal("c1", c1, ROW + Q1_STRAP[0], WIDE)
        e1 = q1.emitter.cx + TM2_SPACE / 2
        s.stack(Box(e1, ROW - 1.5, e1 + WIDE, ROW + 1.5), "metal2", "topmetal2")
        self.terminal("e1", e1, ROW - 1.5, WIDE)

        # STAGE ONE MIRROR REFERENCE
        self.qref1 = s.place(Npn, npn(XQREF1_NX), q1.box.x1 + 1.0 + 3.35, ROW)

        # CASCODE
        # b2 and e2 rise side by side in the gap, where the pair's straps meet.
        q2a, q2b, centre = pair(s, npn(XQ2_NX), self.qref1.box.x1 + 1.0 + 3.35, 4.0, Q2_STRAP)
        e2 = centre + TM2_SPACE / 2
        s.stack(Box(e2, ROW - 1.5, e2 + WIDE, ROW + 1.5), "metal2", "topmetal2")
        self.terminal("e2", e2, ROW - 1.5, WIDE)
        b2 = centre - TM2_SPACE / 2 - COLUMN
        s.via("metal2", Box(b2, ROW - STRAP[1], b2 + COLUMN, ROW - STRAP[0]))
        s.stack(Box(b2, ROW - 3.2, b2 + COLUMN, ROW - 1.2), "metal3", "topmetal2")
        self.terminal("b2", b2, ROW - 3.2)
        c2 = q2b.box.x1 - 1.0
        s.box("metal1", q2b.emitter.x1, q2b.collector.y0, c2 + 1.0, ROW + Q2_STRAP[1])
        s.stack(Box(q2b.emitter.x1, ROW + Q2_STRAP[0], c2 + 1.0, ROW + Q2_STRAP[1]), "metal1", "metal2")
        s.stack(Box(c2, ROW + Q2_STRAP[0], c2 + WIDE, ROW + 5.0), "metal2", "topmetal2")
        self.terminal("c2", c2, ROW + Q2_STRAP[0], WIDE)
        self.q2 = (q2a, q2b)

        # STAGE ONE SUPPLY
        # The supply end of Ld1 is a vdd terminal beside c2, decoupled by xcdecv1
        # under Q2B, whose top plate keeps a TopMetal1 space below the b2 landing.
        # The same column runs down to the bus for the DC.
        cdecv = s.place(Capacitor, cmim(XCDECV), c2 - XCDECV - 0.6, ROW - 4.5 - XCDECV)
        vdd = c2 - TM2_SPACE - VDD_COLUMN
        s.via("topmetal1", Box(vdd, cdecv.top.y1 - 3.0, vdd + VDD_COLUMN, cdecv.top.y1))
        s.box("topmetal2", vdd, VDD_BUS[0], vdd + VDD_COLUMN, self.top)
        s.label("topmetal2", "vdd", vdd + VDD_COLUMN / 2, self.top - 0.5)
        self.bus_end = max(self.bus_end, vdd + VDD_COLUMN)

        # CASCODE BASE DECOUPLING
        # xcdecc lies under Q2A and the end of Q1, beside xcdecv1, as high as the
        # e1 landing allows. vcas drops onto its top plate over Q2A, close to b2,
        # so that Lb2 can stay a short strap and c1 stays near e2 for Lint.
        self.cdecc = cdecc = s.place(Capacitor, cmim(XCDECC), cdecv.mim.x0 - 0.7 - XCDECC, ROW - 2.7 - XCDECC)
        vcas = cdecc.top.x1 - WIDE
        s.via("topmetal1", Box(vcas, cdecc.top.y1 - 3.0, vcas + WIDE, cdecc.top.y1))
        self.terminal("vcas", vcas, cdecc.top.y1 - 3.0, WIDE)

        # STAGE ONE LOAD DAMPING
        # Rd1 grows downwards from under the row, so its top end stays where c2 lands.
        drop = XRD1[1] - 4.5
        self.rd1 = rd1 = s.place(Resistor, rppd(XRD1), c2 + 0.5, ROW - 9.0 - drop)
        pad = rd1.pads[1]
        s.box("metal3", pad.x0, pad.y0, pad.x1, ROW + Q2_STRAP[0])
        s.stack(pad, "metal1", "metal3")
        pad = rd1.pads[0]
        tap = Box(pad.x0, ROW - 11.0 - drop, pad.x1, pad.y1)
        s.stack(tap, "metal1", "topmetal1")
        s.box("topmetal1", cdecv.top.x1 - 1.0, tap.y0, tap.x1, tap.y1)
        self.vss_hole(tap)

        # COUPLING
        self.cc = cc = s.place(Capacitor, cmim(XCC), c2 + COLUMN + 2.5, ROW - XCC / 2 - 1.0)
        s.box("topmetal1", c2, ROW + STRAP[0], cc.top.x0 + 1.0, ROW + 5.0)
        b3 = cc.bottom.x1 + 0.5
        s.box("metal5", cc.bottom.x1 - 1.0, ROW - 7.5, b3 + 2.5, ROW - 4.5)
        s.stack(Box(b3, ROW - 7.5, b3 + 2.5, ROW - 4.5), "metal3", "metal5")

        # STAGE TWO MIRROR REFERENCE
        self.qref3 = s.place(Npn, npn(XQREF3_NX), b3 + 2.5 + 1.0 + 3.35, ROW)

        # OUTPUT DEVICE
        q3a, q3b, centre = pair(s, npn(XQ3_NX), self.qref3.box.x1 + 1.0 + 3.35, 4.0, Q3_STRAP)
        s.stack(Box(centre - E3_COLUMN / 2, ROW - 1.5, centre + E3_COLUMN / 2, ROW + 1.5), "metal2", "topmetal2")
        self.terminal("e3", centre - E3_COLUMN / 2, ROW - 1.5, E3_COLUMN)
        s.box("metal2", centre - 0.5, ROW - 6.5, centre + 0.5, ROW - STRAP[0])
        s.via("metal2", Box(centre - 0.5, ROW - 6.5, centre + 0.5, ROW - 5.5))
        s.box("metal3", b3 + 1.0, ROW - 6.5, centre + 2.0, ROW - 5.5)
        self.q3 = (q3a, q3b)

        # STAGE TWO BASE CHOKE
        self.rch3 = rch3 = s.place(Resistor, rppd(XRCH3), centre + 1.25, ROW - 11.0)
        pad = rch3.pads[1]
        s.box("metal1", pad.x0, pad.y0, pad.x1, ROW - 5.5)
        s.stack(Box(pad.x0, ROW - 6.5, pad.x1, ROW - 5.5), "metal1", "metal3")

        # BALUN TANK
        # The c3 terminal rises straight off Ct's top plate and vdd3 leaves its
        # bottom plate beside it, so the tank loop closes at the terminals.
        c3 = q3b.box.x1 - 1.0
        s.box("metal1", q3b.emitter.x1, q3b.collector.y0, c3 + 1.0, ROW + Q3_STRAP[1])
        s.stack(Box(q3b.emitter.x1, ROW + Q3_STRAP[0], c3 + 1.0, ROW + Q3_STRAP[1]), "metal1", "metal2")
        s.stack(Box(c3, ROW + 1.0, c3 + WIDE, ROW + 5.0), "metal2", "topmetal1")
        self.ct = ct = s.place(Capacitor, cmim(XCT), c3 + WIDE + 2.0, self.top - 3.6 - XCT)
        s.box("topmetal1", c3, ROW + 1.0, ct.top.x0 + 1.0, ROW + 3.0)
        terminal = ct.mim.x0 + 0.5
        s.via("topmetal1", Box(terminal, ct.top.y0, terminal + COLUMN, ct.top.y1))
        self.terminal("c3", terminal, ct.top.y0)
        self.vdd3_x = vdd3 = terminal + COLUMN + 2.1
        landing = Box(vdd3, self.top - 1.9, vdd3 + 2.5, self.top)
        s.box("metal5", vdd3, ct.bottom.y1 - 0.5, vdd3 + 2.5, self.top)
        s.stack(landing, "metal5", "topmetal2")
        self.terminal("vdd3", vdd3, landing.y0, 2.5)
        self.vdd3_drop = drop = ct.bottom.x1 + 1.0
        s.box("topmetal2", vdd3, landing.y1 - 2.0, drop + 2.5, landing.y1)

        # STAGE ONE BASE CHOKE
        self.rch1 = rch1 = s.place(Resistor, rppd(XRCH1), q1.emitter.cx - 3.0, ROW - 8.0)
        pad = rch1.pads[1]
        s.box("metal1", pad.x0, pad.y0, pad.x1, ROW - STRAP[1])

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
        plane = gdstk.boolean(plane, holes, "not")
        plane = gdstk.boolean(plane, self.slots(plane, width), "not", layer=67, datatype=0)
        s.cell.add(*plane)
        s.label("metal5", "vss", 1.0, 15.0)

    def slots(self, plane, width):
        """Holes in the vss plane on a grid, so that no solid Metal5 is wider than 30 um (Slt.c.M5)."""
        metal5 = [p for p in self.s.cell.polygons if (p.layer, p.datatype) == LAYERS["metal5"]]
        metal5 += [gdstk.rectangle((c.bottom.x0, c.bottom.y0), (c.bottom.x1, c.bottom.y1))
                   for c in self.s.placed if isinstance(c, Capacitor)]
        slots = []
        y = SLOT_PITCH / 2
        while y < self.top:
            x = SLOT_PITCH / 2
            while x < width:
                slot = gdstk.rectangle((x - 1.0, y - 1.0), (x + 1.0, y + 1.0))
                margin = gdstk.rectangle((x - 2.0, y - 2.0), (x + 2.0, y + 2.0))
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
        """Substrate ties under the amplifier row, each on the vss plane."""
        q2a, q2b = self.q2
        q3a, q3b = self.q3
        for x in (self.q1.emitter.cx + 4.0, q2a.emitter.cx, q2b.emitter.cx, q3a.emitter.cx, q3b.emitter.cx):
            self.tie(x, ROW - 13.5)

    def frame(self):
        """The detector's columns, which set the width of both cells."""
        self.det_left = self.vdd3_drop + 6.0
        self.quad = self.det_left + 29.5
        self.width = self.quad + 20.5
        self.plane_extra = Box(self.det_left - 1.0, 0.0, self.width, AXIS + 1.5 * PITCH + STRAP[1] + 1.5)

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
        for index, name in enumerate(order):
            q = s.place(Npn, npn(XQD_NX), quad, axis + pitch * (1.5 - index) - 0.225)
            npn_straps(s, q, collector="metal2", base="metal2", emitter="metal5")
            bus = det if name in ("qdp", "qdn") else detref
            s.box("metal2", q.emitter.x1, q.y + STRAP[0], bus.x1, q.y + STRAP[1])
            s.via("metal2", Box(bus.x0 - 0.05, q.y + STRAP[0], bus.x1 + 0.05, q.y + STRAP[1]))
            lane, _ = feeds[name]
            line = Box(lane, q.y - STRAP[1], coupler - 0.6, q.y - STRAP[0])
            s.rect("metal2", line)
            s.box("metal3", lane, min(pads - 1.25, line.y0), lane + 0.4, max(pads - 0.75, line.y1))
            s.via("metal2", Box(lane - 0.05, line.y0, lane + 0.45, line.y1))
            c = s.place(Capacitor, cmim(XCD), coupler, line.cy - XCD / 2)
            if name in ("qdp", "qdn"):
                tap = Box(coupler - 2.6, line.cy - 0.8, coupler - 0.6, line.cy + 0.8)
                s.stack(tap, "metal2", "metal5")
                self.vss_hole(Box(tap.x0, c.bottom.y0, c.bottom.x1, c.bottom.y1))
                net = "outp" if name == "qdp" else "outn"
                self.output(net, Box(coupler, line.cy - 0.9, width, line.cy + 0.9))
            else:
                tap = Box(coupler - 4.2, line.cy - 1.0, coupler - 1.8, line.cy + 1.0)
                s.box("metal2", tap.x0, line.y0, tap.x1, line.y1)
                s.stack(tap, "metal2", "topmetal1")
                s.box("topmetal1", tap.x0, tap.y0, coupler + 1.0, tap.y1)
                self.vss_hole(tap)
        top = axis + pitch * 1.5 + STRAP[1]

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
        width = self.width
        for net, index in (("outp", 0), ("outn", 3)):
            y = AXIS + PITCH * (1.5 - index) - 0.225 - sum(STRAP) / 2
            self.output(net, Box(width - 4.0, y - 0.9, width, y + 0.9))

    def output(self, net, line):
        """outp and outn leave on TopMetal1 at the right edge; the reference core keeps only the stubs."""
        if not self.test:
            line = Box(line.x1 - 4.0, line.y0, line.x1, line.y1)
        self.s.rect("topmetal1", line)
        self.s.label("topmetal1", net, line.x1 - 1.0, line.cy)


DEVICES = dict([
    npn(XQ1_NX), npn(XQ2_NX), npn(XQ3_NX), npn(XQREF1_NX), npn(XQREF3_NX), npn(XQREF_NX), npn(XQD_NX),
    rppd(XRCH1), rppd(XRD1), rppd(XRCH3), rppd(XRDROP), rppd(XRREF1), rppd(XRBASE1), rppd(XRREF3),
    rppd(XRBASE3), rppd(XRCAS), rppd(XRGATE), rppd(XRREF), rppd(XRB), rppd(XRDET),
    cmim(XCIN), cmim(XCC), cmim(XCT), cmim(XCDEC), cmim(XCDEC1), cmim(XCDEC3), cmim(XCDECC), cmim(XCDECV),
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
    return library


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    devices = kit_cells(DEVICES)
    for name, test_blocks in (("lna_core", True), ("reference_core", False)):
        library = draw(name, devices, test_blocks)
        library.write_gds(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    main()

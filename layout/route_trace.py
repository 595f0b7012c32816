import klayout.db as kdb

# LAYERS
METALS = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67, "topmetal1": 126, "topmetal2": 134}
# cut layer: number, metal below, metal above, size, space, enclosure
CUTS = {
    "via1": (19, "metal1", "metal2", 0.19, 0.29, 0.05),
    "via2": (29, "metal2", "metal3", 0.19, 0.29, 0.05),
    "via3": (49, "metal3", "metal4", 0.19, 0.29, 0.05),
    "via4": (66, "metal4", "metal5", 0.19, 0.29, 0.05),
    "topvia1": (125, "metal5", "topmetal1", 0.42, 0.42, 0.42),
    "topvia2": (133, "topmetal1", "topmetal2", 0.90, 1.06, 0.50),
}
LABEL_TYPE = 25
ROUTING = ("metal4", "metal5", "topmetal1", "topmetal2")
GROUND = {"vss_e1": "vss", "vss_e3": "vss", "vss_ct": "vss"}  # ground columns, all labelled vss
TOLERANCE = 0.05   # um, as bars are not snapped to the 5 nm grid
PLATE_REACH = 2.0  # um before a cmim plate


class TraceError(ValueError):
    pass


def terminal(route):
    return GROUND.get(route, route)


# EXCEPTIONS
# Recorded bars that lie across a cmim from their terminal, where the route means
# them to be. Each must lie on one net, and that net is then checked with the route.
ACROSS = {
    ("cc", "metal5"): "Cc's bottom plate to the centre of the Q3 pair, on the Q3 base side of Cc",
    ("cc", "metal2"): "the Q3 base join and the drop to it from that strap, on the Q3 base side of Cc",
}

# Drawn metal of an RF net that needs no bar of its own
RULES = {
    "ground plane": "vss is the return, not a route, so only its three ground columns are checked, "
                    "and only for lying on it",
    "landing": "metal around a cut array, out to where one more cut and its enclosure would reach, "
               "because arrays lose rows to a neighbour's cuts; a route changes layer there, or a strap "
               "is stacked under the recorded one, and the stack adds no length",
    "plate landing": "Metal5 and TopMetal1 within 2 um of a cmim plate on the same layer, where a strap "
                     "joins the plate and its current spreads into it",
    "bend": "the square where two bars of a route meet at right angles, as each is taken to the "
            "other's centre line",
    "other half": "a bar of two parallel halves also stands for its mirror image about the end where "
                  "the halves meet",
    "supply": "vdd, vcas and vdd3 below their lowest bar, which lands on xcdecv1, xcdecc and Ct: the "
              "column on down, the bus, the resistor feeds (Rd1's among them) and the decoupling straps "
              "do not carry the coil's current",
    "vdd3 drop": "vdd3's TopMetal2 right of its Metal5 column: the strap and drop column to xrdrop and "
                 "xcdec carry the Q3 collector DC, as xcdect grounds the primary at its terminal",
}
SUPPLY = ("vdd", "vcas", "vdd3")


# EXTRACTION
# Both traces, of the core and of the balun, read their GDS, find a terminal's net
# and name a place the same way.
def place(box, dbu):
    if box.width() == 0 and box.height() == 0:
        return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def read_top(path):
    """The layout of a GDS and its one top cell."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TraceError(f"{path} can't be read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TraceError(f"{path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def labelled_net(extraction, region, name):
    """The net under every TopMetal2 label of that name."""
    points = extraction.labels.get(name)
    if not points:
        raise TraceError(f"no TopMetal2 label {name}")
    nets = {}
    for point in points:
        net = extraction.l2n.probe_net(region, point)
        if net is None:
            raise TraceError(f"label {name} at {place(kdb.Box(point, point), extraction.dbu)} is on no TopMetal2")
        nets[net.cluster_id] = net
    if len(nets) > 1:
        raise TraceError(f"the labels {name} lie on {len(nets)} nets")
    return next(iter(nets.values()))


class Extraction:
    """The core's metal from Metal1 to TopMetal2 as nets, with its TopMetal2 labels and device footprints."""

    def __init__(self, path):
        self.layout, top = read_top(path)
        self.dbu = self.layout.dbu
        self.devices(top)
        self.labels = {}
        for shape in top.shapes(self.layout.layer(METALS["topmetal2"], LABEL_TYPE)).each():
            if shape.is_text():
                self.labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)

        # Device cells are flattened into the top cell, so that their plates and
        # strips join the nets they touch.
        top.flatten(-1, True)
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, top, []))
        self.metal = {name: self.l2n.make_layer(self.layout.layer(number, 0), name) for name, number in METALS.items()}
        self.cuts = {name: self.l2n.make_layer(self.layout.layer(spec[0], 0), name) for name, spec in CUTS.items()}
        for region in self.metal.values():
            self.l2n.connect(region)
        for name, (_, below, above, *_) in CUTS.items():
            self.l2n.connect(self.cuts[name])
            self.l2n.connect(self.metal[below], self.cuts[name])
            self.l2n.connect(self.cuts[name], self.metal[above])
        self.l2n.extract_netlist()
        if not any(True for circuit in self.l2n.netlist().each_circuit() for _ in circuit.each_net()):
            raise TraceError(f"{path} gives no nets")
        self.landings = self.landing_boxes()
        self.across = set()
        for lower, upper in self.cmims:
            nets = (self.l2n.probe_net(self.metal["metal5"], lower), self.l2n.probe_net(self.metal["topmetal1"], upper))
            if None not in nets:
                self.across.add(frozenset(net.cluster_id for net in nets))

    def devices(self, top):
        """Each device cell's extent on every metal, and the plates of the cmims."""
        self.footprints = {name: kdb.Region() for name in METALS}
        self.plates = {name: kdb.Region() for name in METALS}
        self.cmims = []
        for instance in top.each_inst():
            cell = self.layout.cell(instance.cell_index)
            for name, number in METALS.items():
                box = instance.bbox(self.layout.layer(number, 0))
                if not box.empty():
                    self.footprints[name].insert(box)
                    if cell.name.startswith("cmim"):
                        self.plates[name].insert(box)
            if cell.name.startswith("cmim"):
                self.cmims.append(tuple(instance.bbox(self.layout.layer(METALS[name], 0)).center()
                                        for name in ("metal5", "topmetal1")))

    def landing_boxes(self):
        """Each cut array grown by its enclosure and one pitch, on the metals below and above it."""
        landings = {name: kdb.Region() for name in METALS}
        for name, (_, below, above, size, space, enclosure) in CUTS.items():
            join = self.units(space / 2 + 0.01)
            for cluster in self.cuts[name].sized(join).merged().each():
                box = cluster.bbox().enlarged(self.units(enclosure + size + space) - join)
                landings[below].insert(box)
                landings[above].insert(box)
        return landings

    def units(self, value):
        return round(value / self.dbu)

    def box(self, bar):
        return kdb.Box(self.units(bar.x0), self.units(bar.y0), self.units(bar.x1), self.units(bar.y1))

    def net(self, name):
        return labelled_net(self, self.metal["topmetal2"], name)

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.metal[layer], True)

    def where(self, box):
        return place(box, self.dbu)


def describe(bar):
    return f"{bar.layer} bar ({bar.x0:.3f}, {bar.y0:.3f})-({bar.x1:.3f}, {bar.y1:.3f}) {bar.direction}"


def recorded(routes):
    """Every bar by the net of its terminal, carried or not."""
    bars = {}
    for table in (routes.carried, routes.unused):
        for route, listed in table.items():
            bars.setdefault(terminal(route), []).extend((route, bar) for bar in listed)
    if not bars:
        raise TraceError("no bars recorded")
    return bars


# RECORDED BARS ON DRAWN METAL
def check_bars(extraction, routes):
    """Every recorded bar lies wholly on metal of its layer and its terminal's net, or of one
    net across a cmim where ACROSS allows it. Returns the findings and the nets across."""
    findings = []
    across = {}
    for kind, table in (("carried", routes.carried), ("unused", routes.unused)):
        for route, bars in sorted(table.items()):
            own = extraction.net(terminal(route))
            for bar in bars:
                box = extraction.box(bar)
                net = own
                if (route, bar.layer) in ACROSS:
                    net = extraction.l2n.probe_net(extraction.metal[bar.layer], box.center())
                    if net is None or frozenset((net.cluster_id, own.cluster_id)) not in extraction.across:
                        findings.append(f"{route}: {kind} {describe(bar)} is not across a cmim from {terminal(route)}")
                        continue
                    across.setdefault(terminal(route), {})[net.cluster_id] = net
                off = kdb.Region(box).sized(-extraction.units(TOLERANCE)) - extraction.shapes(net, bar.layer)
                if not off.is_empty():
                    findings.append(f"{route}: {kind} {describe(bar)} is off its net's metal by "
                                    f"{off.area() * extraction.dbu ** 2:.2f} um2 at {extraction.where(off.bbox())}")
    return findings, across


# DRAWN METAL COVERED BY BARS
def mirrored(box, direction):
    length = box.width() if direction[1] == "x" else box.height()
    shift = {"+x": (length, 0), "-x": (-length, 0), "+y": (0, length), "-y": (0, -length)}[direction]
    return box.moved(*shift)


def cover(extraction, bars):
    """The metal that bars of one layer account for, with their other halves and bends."""
    region = kdb.Region()
    for bar in bars:
        region.insert(extraction.box(bar))
        if bar.count == 2:
            region.insert(mirrored(extraction.box(bar), bar.direction))
    for along in bars:
        for up in bars:
            if along.axis == "x" and up.axis == "y":
                a, b = extraction.box(along), extraction.box(up)
                if a.touches(b):
                    region.insert(kdb.Box(b.left, a.bottom, b.right, a.top))
    return region


def exempt(extraction, name, layer, bars):
    """Metal of one net and layer that RULES take out of the check, with the device cells."""
    region = extraction.footprints[layer] + extraction.landings[layer]
    far = extraction.units(1e4)

    # plate landing
    if layer in ("metal5", "topmetal1"):
        region += extraction.plates[layer].sized(extraction.units(PLATE_REACH))

    # supply
    if name in SUPPLY and bars:
        region.insert(kdb.Box(-far, -far, far, extraction.units(min(bar.y0 for bar in bars))))

    # vdd3 drop
    columns = [extraction.units(bar.x1) for bar in bars if bar.layer == "metal5"]
    if name == "vdd3" and layer == "topmetal2" and columns:
        region.insert(kdb.Box(max(columns), -far, far, far))
    return region


def check_cover(extraction, routes, across):
    """The routing metal of every net labelled on TopMetal2, but vss, is covered by its route's
    bars outside the devices, and so is the metal of a net across a cmim on the route's layers."""
    findings = []
    bars = recorded(routes)
    # ground plane
    names = sorted(set(extraction.labels) - set(GROUND.values()))
    if not names:
        raise TraceError("no RF net labelled on TopMetal2")
    for name in names:
        own = [bar for _, bar in bars.get(name, [])]
        checked = [(name, extraction.net(name), own)]
        far = [bar for route, bar in bars.get(name, []) if (route, bar.layer) in ACROSS]
        checked += [(f"{name} across its cmim", net, far) for net in across.get(name, {}).values()]
        layers = [layer for layer in METALS if layer in ROUTING or any(bar.layer == layer for bar in own)]
        for label, net, covering in checked:
            for layer in layers:
                loose = extraction.shapes(net, layer) - exempt(extraction, name, layer, own)
                loose -= cover(extraction, [bar for bar in covering if bar.layer == layer])
                grain = extraction.units(TOLERANCE)
                for polygon in loose.merged().sized(-grain).sized(grain).each():
                    findings.append(f"{label}: {layer} at {extraction.where(polygon.bbox())}, "
                                    f"{polygon.area() * extraction.dbu ** 2:.2f} um2, is drawn but not recorded")
    return findings


def trace(path, routes):
    """Findings of both checks on a drawn core GDS and the routes recorded while drawing it."""
    extraction = Extraction(path)
    findings, across = check_bars(extraction, routes)
    return findings + check_cover(extraction, routes, across)

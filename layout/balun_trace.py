import argparse
import sys
from pathlib import Path

import klayout.db as kdb

# LAYERS
# from the bottom up, each layer joined to the ones beside it
STACK = ("metal5", "topvia1", "topmetal1", "topvia2", "topmetal2")
WINDINGS = {"primary": ("p1", "p2"), "secondary": ("outp", "ct", "outn")}


class TraceError(ValueError):
    pass


class Extraction:
    """The balun's metal as nets, with its TopMetal2 labels."""

    def __init__(self, path, layers, label_type):
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise TraceError(f"{path} can't be read: {error}") from error
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise TraceError(f"{path} holds {len(tops)} top cells, not one")
        top = tops[0]
        self.dbu = self.layout.dbu

        self.labels = {}
        label_layer = self.layout.find_layer(layers["topmetal2"][0], label_type)
        if label_layer is not None:
            for shape in top.shapes(label_layer).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)

        # Anything on a layer outside the stack would escape the trace, so it is refused.
        traced = {tuple(layers[name]) for name in STACK} | {(layers["topmetal2"][0], label_type)}
        self.untraced = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) not in traced and not top.bbox_per_layer(index).empty():
                self.untraced.append(f"{info.layer}/{info.datatype}")

        top.flatten(-1, True)
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, top, []))
        self.regions = {name: self.l2n.make_layer(self.layout.layer(*layers[name]), name) for name in STACK}
        for name in STACK:
            self.l2n.connect(self.regions[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.regions[lower], self.regions[upper])
        self.l2n.extract_netlist()
        if all(self.regions[name].is_empty() for name in STACK):
            raise TraceError(f"{path} holds no metal")

    def net(self, label):
        """The net under every TopMetal2 label of that name."""
        points = self.labels.get(label)
        if not points:
            raise TraceError(f"no TopMetal2 label {label}")
        nets = {}
        for point in points:
            net = self.l2n.probe_net(self.regions["topmetal2"], point)
            if net is None:
                raise TraceError(f"label {label} at {self.where(kdb.Box(point, point))} is on no TopMetal2")
            nets[net.cluster_id] = net
        if len(nets) > 1:
            raise TraceError(f"the labels {label} lie on {len(nets)} nets")
        return next(iter(nets.values()))

    def where(self, box):
        d = self.dbu
        if box.width() == 0 and box.height() == 0:
            return f"({box.left * d:.3f}, {box.bottom * d:.3f})"
        return f"({box.left * d:.3f}, {box.bottom * d:.3f})-({box.right * d:.3f}, {box.top * d:.3f})"


def trace(path, layers, label_type):
    """Findings on a drawn balun GDS, empty when each winding is one open path on a net of
    its own and every shape belongs to one of them."""
    extraction = Extraction(path, layers, label_type)
    findings = [f"layer {layer} is drawn but not traced" for layer in extraction.untraced]

    # EACH WINDING IN ONE PIECE
    nets = {}
    for winding, labels in WINDINGS.items():
        found = {}
        for label in labels:
            net = extraction.net(label)
            found.setdefault(net.cluster_id, (net, []))[1].append(label)
        if len(found) > 1:
            pieces = "; ".join(", ".join(names) for _, names in found.values())
            findings.append(f"{winding}: its labels lie on {len(found)} nets ({pieces}), so the winding is open")
        nets[winding] = [net for net, _ in found.values()]

    # NO SHORT BETWEEN WINDINGS
    primary = {net.cluster_id for net in nets["primary"]}
    secondary = {net.cluster_id for net in nets["secondary"]}
    if primary & secondary:
        findings.append("primary and secondary: p1, p2 and outp, ct, outn lie on one net, so the windings are shorted")

    # NO CLOSED TURN
    # A winding that closes on itself within one layer is a shorted turn, which the
    # net check can't see because both ends are on the winding's own net anyway.
    owners = {}
    for winding in WINDINGS:
        for net in nets[winding]:
            owners.setdefault(net.cluster_id, (net, []))[1].append(winding)
    for net, windings in owners.values():
        for name in STACK:
            metal = extraction.l2n.shapes_of_net(net, extraction.regions[name], True).merged()
            for hole in metal.holes().each():
                findings.append(f"{' and '.join(windings)}: {name} closes a loop around "
                                f"{extraction.where(hole.bbox())}, so a turn is shorted")

    # NO METAL OFF THE WINDINGS
    for name in STACK:
        loose = extraction.regions[name].dup()
        for net in nets["primary"] + nets["secondary"]:
            loose -= extraction.l2n.shapes_of_net(net, extraction.regions[name], True)
        for polygon in loose.merged().each():
            findings.append(f"{name} at {extraction.where(polygon.bbox())}, "
                            f"{polygon.area() * extraction.dbu ** 2:.2f} um2, lies on neither winding")
    return findings


def main():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import balun

    parser = argparse.ArgumentParser(description="Traces the windings of a drawn balun.")
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()
    try:
        findings = trace(args.gds, balun.LAYERS, balun.LABEL_TYPE)
    except TraceError as error:
        print(f"balun trace can't run: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(finding)
    print(f"balun trace: {len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())

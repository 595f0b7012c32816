import argparse
import sys
from pathlib import Path

import klayout.db as kdb

import route_trace

# LAYERS
# from the bottom up, each layer joined to the ones beside it
STACK = ("metal5", "topvia1", "topmetal1", "topvia2", "topmetal2")
WINDINGS = {"primary": ("p1", "p2"), "secondary": ("outp", "ct", "outn")}


TraceError = route_trace.TraceError


class Extraction:
    """The balun's metal as nets, with its TopMetal2 labels."""

    def __init__(self, path, layers, label_type):
        self.layout, top = route_trace.read_top(path)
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
        return route_trace.labelled_net(self, self.regions["topmetal2"], label)

    def where(self, box):
        return route_trace.place(box, self.dbu)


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

import argparse
import hashlib
import sys
from dataclasses import dataclass, field
from pathlib import Path

# LAYERS
# (GDS layer, datatype) of the kit's sg13g2.map
LAYERS = {
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "topvia2": (133, 0), "topmetal2": (134, 0),
}
LABEL_TYPE = 25
GRID = 0.005

# cut, size, space, enclosure by the metal below, enclosure by the metal above
CUTS = {
    "topvia1": (0.42, 0.42, 0.10, 0.42),
    "topvia2": (0.90, 1.06, 0.50, 0.50),
}

# GEOMETRY, in um
# The primary is one TopMetal1 turn, and the secondary's two turns lie exactly over
# it on TopMetal2 and under it on Metal5, so that the primary is coupled across
# 2.8 um above and 0.85 um below. A secondary on TopMetal1 under a TopMetal2
# primary coupled at k 0.48 and 0.41 to its halves in the EM solve, too loose for
# the rows. Each secondary half is half of the upper turn and half of the lower
# one, so both halves see the primary alike.
SIDE = 46.0               # outer side of all three turns; sets the primary (48.5 pH solved)
WIDTH = 12.0              # every turn; the strips at the change-over need two 5 um halves
RUN = 6.5                 # leads below the windings, so the TopMetal2 landings clear the turns
PRIMARY_SLOT = 8.0        # primary ends, near the corner that faces c3 and vdd3
PRIMARY_PITCH = 4.1       # c3 and vdd3 feed pitch
SECONDARY_PITCH = 4.5     # outp, centre tap and outn feed pitch
LEAD = 2.0                # every lead, the width of a core terminal
LANDING = 4.0             # TopMetal2 over every lead end, two TopVia2 long
SPACE = 2.0               # TopMetal2 and TopMetal1 space, with margin on TM1.b
PAD = 3.0                 # length of each via stack at the change-over
CLEAR = 2.0               # primary kept this far from a via stack's TopMetal1 pad


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float


@dataclass
class Drawn:
    shapes: list = field(default_factory=list)
    terminals: dict = field(default_factory=dict)   # net -> (x, width) on the bottom edge, TopMetal2
    width: float = 0.0
    height: float = 0.0

    def add(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} shape at {x0} {y0}")
        self.shapes.append(Rect(layer, x0, y0, x1, y1))

    def cuts(self, layer, x0, y0, x1, y1):
        """A cut array inside the overlap of two metals, with both enclosures."""
        size, space, below, above = CUTS[layer]
        margin = max(below, above)
        x0, y0, x1, y1 = x0 + margin, y0 + margin, x1 - margin, y1 - margin
        pitch = size + space
        columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
        rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"no room for {layer} at {x0} {y0}")
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.add(layer, x, y, x + size, y + size)

    def fingerprint(self):
        """Names the drawn geometry, so that a solve can be matched to what is drawn now."""
        text = "\n".join(f"{shape.layer} {shape.x0:.3f} {shape.y0:.3f} {shape.x1:.3f} {shape.y1:.3f}"
                         for shape in sorted(self.shapes, key=lambda s: (s.layer, s.x0, s.y0, s.x1, s.y1)))
        text += "\n" + "\n".join(f"{net} {x:.3f} {width:.3f}" for net, (x, width) in sorted(self.terminals.items()))
        return hashlib.sha256(text.encode()).hexdigest()[:16]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# DRAWING
# The windings sit on y = RUN and up; the leads end on y = 0, which faces the core.

def ring(drawn, layer, inset, width, breaks):
    """One square turn inset from the outline, less the breaks: (side, low, high) spans
    along a side where no metal is drawn. The south and north sides take the corners,
    so that a break there cuts the turn."""
    low, high = inset, SIDE - inset
    sides = {
        "south": (low, RUN + low, high, RUN + low + width),
        "north": (low, RUN + high - width, high, RUN + high),
        "west": (low, RUN + low + width, low + width, RUN + high - width),
        "east": (high - width, RUN + low + width, high, RUN + high - width),
    }
    for name, (x0, y0, x1, y1) in sides.items():
        spans = sorted((a, b) for side, a, b in breaks if side == name)
        horizontal = name in ("south", "north")
        start = x0 if horizontal else y0
        end = x1 if horizontal else y1
        for a, b in spans + [(end, end)]:
            if a > start:
                if horizontal:
                    drawn.add(layer, start, y0, a, y1)
                else:
                    drawn.add(layer, x0, start, x1, a)
            start = max(start, b)


def landing(drawn, net, x, lower):
    """A lead end on TopMetal2 over its lead on a lower metal, joined by a via stack."""
    drawn.add("topmetal2", x - LEAD / 2, 0.0, x + LEAD / 2, LANDING)
    if lower == "metal5":
        drawn.add("topmetal1", x - LEAD / 2, 0.0, x + LEAD / 2, LANDING)
        drawn.cuts("topvia1", x - LEAD / 2, 0.0, x + LEAD / 2, LANDING)
    drawn.cuts("topvia2", x - LEAD / 2, 0.0, x + LEAD / 2, LANDING)
    drawn.terminals[net] = (x, LEAD)


def stack(drawn, x0, y0, x1, y1):
    """TopMetal2 down to Metal5 through a TopMetal1 pad."""
    drawn.add("topmetal1", x0, y0, x1, y1)
    drawn.cuts("topvia2", x0, y0, x1, y1)
    drawn.cuts("topvia1", x0, y0, x1, y1)


def draw():
    drawn = Drawn(width=SIDE, height=RUN + SIDE)
    middle = SIDE / 2
    top = RUN + SIDE
    strip = (WIDTH - SPACE) / 2

    # CHANGE-OVER
    # On the north side each half steps between the upper and the lower turn: half
    # A (from outp) from TopMetal2 down to Metal5 on the outer strip east of the
    # middle, half B (from the centre tap) from Metal5 up to TopMetal2 on the inner
    # strip west of it. The primary passes between the two via stacks.
    outer_strip = (top - strip, top)
    inner_strip = (top - WIDTH, top - WIDTH + strip)
    stack_a = (middle + PAD / 2 + CLEAR, middle + 3 * PAD / 2 + CLEAR)
    stack_b = (middle - 3 * PAD / 2 - CLEAR, middle - PAD / 2 - CLEAR)
    stack(drawn, stack_a[0], outer_strip[0], stack_a[1], outer_strip[1])
    stack(drawn, stack_b[0], inner_strip[0], stack_b[1], inner_strip[1])

    # PRIMARY
    # One TopMetal1 turn, broken by a slot between its two leads. The slot cuts the
    # south side inside the south-west corner, so it turns along the bottom of the
    # west side as well, or the corner would join the two ends. The holes around the
    # via stacks leave 5 um of the turn beside each.
    slot = (PRIMARY_SLOT - (PRIMARY_PITCH - LEAD) / 2, PRIMARY_SLOT + (PRIMARY_PITCH - LEAD) / 2)
    corner = (RUN + WIDTH, RUN + WIDTH + slot[1] - slot[0])
    holes = [("north", stack_b[0] - CLEAR, stack_a[1] + CLEAR)]
    ring(drawn, "topmetal1", 0.0, WIDTH, [("south", *slot), ("west", *corner)] + holes)
    drawn.add("topmetal1", 0.0, corner[0], slot[0], corner[1])
    drawn.add("topmetal1", stack_b[0] - CLEAR, inner_strip[1] + CLEAR, stack_b[1] + CLEAR, top)
    drawn.add("topmetal1", stack_b[1] + CLEAR, top - WIDTH, stack_a[0] - CLEAR, top)
    drawn.add("topmetal1", stack_a[0] - CLEAR, top - WIDTH, stack_a[1] + CLEAR, outer_strip[0] - CLEAR)
    for net, x in (("p1", PRIMARY_SLOT - PRIMARY_PITCH / 2), ("p2", PRIMARY_SLOT + PRIMARY_PITCH / 2)):
        drawn.add("topmetal1", x - LEAD / 2, 0.0, x + LEAD / 2, RUN + 1.0)
        landing(drawn, net, x, "topmetal1")

    # UPPER TURN, TopMetal2
    # West half in half A from outp, east half in half B to outn. Each runs on as a
    # strip past the middle of the north side to its via stack.
    outputs = (middle - SECONDARY_PITCH + LEAD / 2, middle + SECONDARY_PITCH - LEAD / 2)
    west_end = stack_b[0] - SPACE
    east_start = stack_a[1] + SPACE
    ring(drawn, "topmetal2", 0.0, WIDTH, [("south", *outputs), ("north", west_end, east_start)])
    drawn.add("topmetal2", west_end, outer_strip[0], stack_a[1], outer_strip[1])
    drawn.add("topmetal2", stack_b[0], inner_strip[0], east_start, inner_strip[1])
    for net, x in (("outp", middle - SECONDARY_PITCH), ("outn", middle + SECONDARY_PITCH)):
        drawn.add("topmetal2", x - LEAD / 2, 0.0, x + LEAD / 2, RUN + 1.0)
        drawn.terminals[net] = (x, LEAD)

    # LOWER TURN, Metal5
    # East half in half A, west half in half B, joined at the middle of the south
    # side, which is the centre tap.
    ring(drawn, "metal5", 0.0, WIDTH, [("north", stack_b[1], stack_a[0])])
    drawn.add("metal5", middle - LEAD / 2, 0.0, middle + LEAD / 2, RUN + 1.0)
    landing(drawn, "ct", middle, "metal5")
    return drawn


# GDS

def library(drawn, name="balun"):
    import gdstk

    cell = gdstk.Cell(name)
    for shape in drawn.shapes:
        number, datatype = LAYERS[shape.layer]
        cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=number, datatype=datatype))
    for net, (x, _) in drawn.terminals.items():
        cell.add(gdstk.Label(net, (snap(x), 0.5), layer=LAYERS["topmetal2"][0], texttype=LABEL_TYPE))
    gds = gdstk.Library(name)
    gds.add(cell)
    return gds


# PICTURE
# One panel a metal, with the via arrays that land on it, because the three turns
# lie exactly over each other.
PANELS = (("topmetal2", "TopMetal2, upper secondary turn", ("topvia2",)),
          ("topmetal1", "TopMetal1, primary", ("topvia2", "topvia1")),
          ("metal5", "Metal5, lower secondary turn", ("topvia1",)))
COLOURS = {"metal5": "tab:green", "topmetal1": "tab:blue", "topmetal2": "tab:orange"}


def picture(drawn, png_path):
    import gdstk
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon, Rectangle

    figure, panels = plt.subplots(1, 3, figsize=(11, 4.6), dpi=100, sharey=True)
    for axes, (metal, title, cuts) in zip(panels, PANELS):
        boxes = [gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1))
                 for shape in drawn.shapes if shape.layer == metal]
        for merged in gdstk.boolean(boxes, [], "or"):
            axes.add_patch(Polygon(merged.points, closed=True, facecolor=COLOURS[metal], alpha=0.7,
                                   edgecolor=COLOURS[metal], lw=0.8))
        for shape in (shape for shape in drawn.shapes if shape.layer in cuts):
            axes.add_patch(Rectangle((shape.x0, shape.y0), shape.x1 - shape.x0, shape.y1 - shape.y0,
                                     facecolor="0.15", lw=0))
        for net, (x, _) in drawn.terminals.items():
            axes.text(x, -1.0, net, ha="center", va="top", fontsize=7)
        axes.set_title(title, fontsize=9)
        axes.set_xlim(-2, drawn.width + 2)
        axes.set_ylim(-5, drawn.height + 2)
        axes.set_aspect("equal")
        axes.set_xlabel("x (um)")
    panels[0].set_ylabel("y (um)")
    figure.tight_layout()

    # No software or time stamp, so that the same drawing gives the same bytes.
    figure.savefig(png_path, format="png", metadata={"Software": None})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draws the output balun.")
    parser.add_argument("folder", type=Path, help="where balun.gds goes")
    parser.add_argument("--picture", type=Path, help="PNG of the drawn balun")
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    drawn = draw()
    library(drawn).write_gds(str(args.folder / "balun.gds"))
    if args.picture:
        picture(drawn, args.picture)
    print(f"balun {drawn.width:g} x {drawn.height:g} um, geometry {drawn.fingerprint()}")


if __name__ == "__main__":
    sys.exit(main())

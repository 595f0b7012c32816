"""PNG of a GDS cell through KLayout's layout view, for the datasheet."""
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: layout_png.py GDS CELL PNG")
gds, cell, png = sys.argv[1:]

view = lay.LayoutView()
view.load_layout(gds, 0)
layout = view.cellview(0).layout()
if not layout.has_cell(cell):
    sys.exit(f"{gds} has no cell {cell}")
view.select_cell(layout.cell(cell).cell_index(), 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 650)

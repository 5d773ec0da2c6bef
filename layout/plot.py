# ==============================================================================
# plot.py -- picture of the drawn core
# ==============================================================================

# Generates doc/plots/core_layout.png from the built GDS files, after make layout:
#   $PYTHON_EXE layout/plot.py doc/plots/core_layout.png build/layout/outstage.gds ...
# The cells stand side by side in the order given, bottoms aligned, 10 um apart.

import os
import sys

import klayout.db as db
import klayout.lay as lay

png, paths = sys.argv[1], sys.argv[2:]
if not paths:
    sys.exit("plot.py: no GDS file given")
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Each cell's top, copied into one layout
core = db.Layout()
core.dbu = 0.001
top = core.create_cell("core")
x = 0
for path in paths:
    source = db.Layout()
    source.read(path)
    cells = source.top_cells()
    if len(cells) != 1:
        sys.exit(f"plot.py: {path}: {len(cells)} top cells, expected one")
    target = core.create_cell(cells[0].name)
    target.copy_tree(cells[0])
    box = target.bbox()
    top.insert(db.CellInstArray(target.cell_index(), db.Trans(x - box.left, -box.bottom)))
    x += box.width() + 10000

view = lay.LayoutView()
view.show_layout(core, False)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 700)

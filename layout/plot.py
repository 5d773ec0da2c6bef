# ==============================================================================
# plot.py -- layout picture of the output stage
# ==============================================================================

# Generates doc/plots/outstage_layout.png from the built GDS, after make layout:
#   $PYTHON_EXE layout/plot.py build/layout/outstage.gds doc/plots/outstage_layout.png

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 780)

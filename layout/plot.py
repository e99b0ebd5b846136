# ------------------------------------------------------------------------------
# plot.py    picture of the front end's layout from its GDS
# ------------------------------------------------------------------------------
import os

import klayout.lay as lay

GDS   = os.environ.get("FRONTEND_GDS", "build/gds/rx_frontend.gds")
PLOT  = os.environ.get("FRONTEND_PLOT", "doc/plots/rx_frontend_layout.png")
STYLE = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# wells, active, poly, resistor bodies, metals and MIM shown, markers hidden
SHOWN = {(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(STYLE)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()

view.save_image(PLOT, 760, 1000)
print(f"wrote {PLOT}")

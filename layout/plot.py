# ------------------------------------------------------------------------------
# plot.py    picture of drawn cells from their GDS
# ------------------------------------------------------------------------------
import os

import klayout.db as db
import klayout.lay as lay

CELLS = os.environ.get("PLOT_CELLS", "rx_frontend").split()
PLOT  = os.environ.get("PLOT_FILE", "doc/plots/rx_frontend_layout.png")
SIZE  = [int(value) for value in os.environ.get("PLOT_SIZE", "760 1000").split()]
STYLE = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GAP   = 2.0                          # um between cells placed side by side

# wells, active, poly, resistor bodies, metals and MIM shown, markers hidden
SHOWN = {(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0)}

# cells side by side, lower edges aligned
layout = db.Layout()
sheet = layout.create_cell("sheet")
x = 0.0
for name in CELLS:
    part = db.Layout()
    part.read(f"build/gds/{name}.gds")
    target = layout.create_cell(name)
    target.copy_tree(part.top_cell())
    box = target.dbbox()
    sheet.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP

merged = "build/gds/plot_sheet.gds"
layout.write(merged)
view = lay.LayoutView()
view.load_layout(merged, True)
view.load_layer_props(STYLE)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()

view.save_image(PLOT, *SIZE)
print(f"wrote {PLOT}")

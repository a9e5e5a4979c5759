"""The drawn core as a picture, top-cell port labels only: plot.py GDS PNG [LYP]."""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for layer in layout.layer_indexes():
            cell.shapes(layer).clear(db.Shapes.STexts)
view = lay.LayoutView()
for key, value in (("grid-visible", "false"), ("background-color", "#ffffff"), ("default-text-size", "1.2")):
    view.set_config(key, value)
view.show_layout(layout, True)
if len(sys.argv) > 3:
    view.load_layer_props(sys.argv[3])
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 400)

# ==============================================================================
# layout_png.py  Picture of the drawn core for the datasheet
# ==============================================================================

# $PYTHON_EXE scripts/layout_png.py GDS LYP PNG
# KLayout's own renderer, with the kit's layer colours. The script runs in
# Python because KLayout's layout view has no Tcl binding.

import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: layout_png.py GDS LYP PNG")
gds, lyp, png = sys.argv[1:]

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.dbbox()
view.save_image(png, 560, 560)

# outline for the caption
with open(png.rsplit(".", 1)[0] + ".txt", "w") as outline:
    outline.write(f"{top.name} {box.width():.2f} {box.height():.2f}\n")

# ---------------------------------------------------------------------------
# layout_png.py  render a drawn block's GDS to a small PNG
# ---------------------------------------------------------------------------
# $PYTHON_EXE scripts/layout_png.py build/layout/NAME.gds doc/plots/NAME.png
# The PNG files in doc/plots/ named after a drawn block are written by it.
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py GDS PNG")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"layout_png: no {gds}")

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
# longer side 700 pixels, shorter side after the cell's own aspect
box = view.cellview(0).layout().top_cell().dbbox()
scale = 700.0 / max(box.width(), box.height())
view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
print(f"layout_png: {png}")

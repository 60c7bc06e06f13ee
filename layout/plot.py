# ============================================================================
# plot.py  PNG view of a drawn cell
# ============================================================================
# Runs in KLayout's Python ($PYTHON_EXE), for example
#   $PYTHON_EXE layout/plot.py build/gds/ota1.gds doc/ota1_layout.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

HEIGHT_PIXELS = 1600


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()

    # width follows the cell, so the tall core is not drawn as a thin strip
    box = view.active_cellview().cell.dbbox()
    width = max(200, round(HEIGHT_PIXELS * box.width() / box.height()) + 20)
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image_with_options(png, width, HEIGHT_PIXELS, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])

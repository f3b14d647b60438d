# png.py: a picture of the drawn core for the docs (docs/core_layout.png, which this script
# generates; `make layout-png`). KLayout's layout view, headless, with the kit's layer colours.
#   $PYTHON_EXE layout/png.py build/core.gds docs/core_layout.png [width_px]
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                   "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
box = view.box()
view.save_image(png, width, int(width * box.height() / box.width()))

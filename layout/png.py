import os
import sys

import pya

gds, png = GDS, PNG  # noqa: F821 (given with -rd)
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# the picture takes the layout's proportions, 900 pixels wide
box = view.cellview(0).cell.dbbox()
view.save_image(png, 900, max(200, round(900 * box.height() / box.width()) + 60))
print(f"png.py: wrote {png}")

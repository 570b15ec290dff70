import os
import sys

import pya

gds, png = GDS, PNG  # noqa: F821 (given with -rd)
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
print(f"png.py: wrote {png}")

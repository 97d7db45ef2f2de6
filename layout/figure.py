# picture of a GDS for the datasheet: python3 layout/figure.py GDS PNG (needs klayout.lay)
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
if not os.path.isfile(gds):
    sys.exit(f"figure: no file {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 1200, 460, 0, 0, 0, db.DBox(), False)

import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

view = lay.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "bodvane_ldo.gds"))
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "bodvane_ldo_layout.png"), 1200, 400)

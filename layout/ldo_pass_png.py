import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

view = lay.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "ldo_pass.gds"))
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "ldo_pass_layout.png"), 900, 700)

import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PICTURES = {"ldo_pass": (900, 700), "ldo_ffamp": (640, 640), "bodvane_ldo": (1200, 400)}

for cell, (width, height) in PICTURES.items():
    view = lay.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "gds", f"{cell}.gds"))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(ROOT, "doc", f"{cell}_layout.png"), width, height)

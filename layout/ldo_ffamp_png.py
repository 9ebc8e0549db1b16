import os
import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(os.path.join(root, "build", "gds", "ldo_ffamp.gds"), False)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.join(root, "doc"), exist_ok=True)
view.save_image(os.path.join(root, "doc", "ldo_ffamp_layout.png"), 640, 640)

"""PNG of a drawn block for the README, written by `make layout-png` (run in klayout -zz -r)."""

import os

import pya

gds = os.environ.get("GDS", "build/layout/crail_core.gds")
picture = os.environ.get("PNG", "doc/crail_core_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(picture, 900, 750)

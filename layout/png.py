# ===========================================================================
# png.py: generates doc/layout.png from build/gds/core.gds
# ===========================================================================

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech")

view = pya.LayoutView()
view.load_layout(os.path.join(ROOT, "build/gds/core.gds"), False)
view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
view.max_hier()

# metals and wells only; the front-end layers add bulk but no reading
shown = {1, 5, 8, 10, 30, 31, 36, 50, 67, 126}
for layer in view.each_layer():
    layer.visible = layer.source_layer in shown and layer.source_datatype == 0
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image_with_options(os.path.join(ROOT, "doc/layout.png"), 1000, 760, 0, 0, 0, pya.DBox(), False)

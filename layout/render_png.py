import os

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)  # noqa: F821  (gds, out and cell come from -rd)
properties = os.path.join(KIT, "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
layout = view.cellview(index).layout()
view.select_cell(layout.cell(cell).cell_index(), index)  # noqa: F821
view.max_hier()
view.zoom_fit()
view.save_image(out, 1600, 1100)  # noqa: F821

# ----------------------------------------------------------------------------
# picture.py  PNG view of the drawn core
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

bounds = view.active_cellview().cell.dbbox()
width = 900
height = round(width * bounds.height() / bounds.width())
view.save_image(target, width, height)

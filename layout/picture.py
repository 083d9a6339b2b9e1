"""Write doc/sinc_core_layout.png from build/layout/sinc_core.gds with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sinc_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/sinc_core_layout.png"

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# the image keeps the block's aspect ratio at 900 pixels wide
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 900, round(900 * box.height() / box.width()))

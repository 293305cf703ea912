# Writes a PNG of a drawn cell with the kit's KLayout layer colours: the generator of
# doc/CELL_layout.png (`make layout-png`: lna_core, squarer). Run in KLayout's headless mode:
#   klayout -zz -r layout/plot_layout.py -rd gds=build/layout/lna_core.gds -rd png=doc/lna_core_layout.png
import os

import pya

WIDTH_PX = 1600

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.cellview(0).layout().top_cell().dbbox()
box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
height_px = round(WIDTH_PX * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, WIDTH_PX, height_px)  # noqa: F821
print(f"plot_layout: wrote {png}")  # noqa: F821

import os
import sys

import klayout.lay as lay

GDS = "build/layout/rtwo_cell.gds"
PNG = "doc/rtwo_cell_layout.png"
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.exists(GDS):
    sys.exit(f"{GDS} missing: run make layout first")
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(COLOURS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# texts off: the PCells' device names bury the port labels at this size
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 700, 800)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")

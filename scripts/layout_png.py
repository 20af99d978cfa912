"""Writes a layout's picture as KLayout draws it with the kit's layer colours
(make layout-png): layout_png.py GDS PNG [WIDTH HEIGHT]."""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/felt_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/felt_core_layout.png"
if not os.path.exists(gds):
    sys.exit(f"layout_png: no {gds}; run make layout first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
height = int(sys.argv[4]) if len(sys.argv) > 4 else 680
view.save_image(png, width, height)
print(f"layout_png: wrote {png} from {gds}")

"""Writes doc/plots/felt_core_layout.png, the core's layout as KLayout draws it with
the kit's layer colours, from build/layout/felt_core.gds (make layout-png)."""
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
view.save_image(png, 1200, 680)
print(f"layout_png: wrote {png} from {gds}")

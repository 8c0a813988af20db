"""Draws build/layout/kv_core.gds into doc/kv_core_layout.png (`make png`) in the kit's KLayout colours."""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kv_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/kv_core_layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"),
                   "libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 500, 950)
print(f"{png}: written from {gds}")

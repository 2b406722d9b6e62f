# ==============================================================================
# plot_layout.py           ring_core layout picture for the datasheet
# ==============================================================================
# klayout -zz -r layout/plot_layout.py -rd gds=build/gds/ring_core.gds -rd png=FILE
# This script generated doc/figures/ring_core_layout.png.

import os
import pya

gds = globals().get("gds") or "build/gds/ring_core.gds"
png = globals().get("png") or "doc/figures/ring_core_layout.png"
if not os.path.exists(gds):
    raise SystemExit(f"plot_layout.py: no layout at {gds}; run make layout")

view = pya.LayoutView()
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(lyp):
    raise SystemExit(f"plot_layout.py: no layer properties at {lyp}")
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, 900, 900)
print(f"plot_layout.py: wrote {png}")

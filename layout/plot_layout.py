# ==============================================================================
# plot_layout.py : PNG view of a drawn cell
# ==============================================================================

import os

import pya

# options, as klayout -zz -rd NAME=VALUE
GDS    = globals().get("gds", "build/layout/garpix_core.gds")
PNG    = globals().get("png", "doc/garpix_core_layout.png")
HEIGHT = int(globals().get("height", "1200"))
STYLE  = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, False)
if os.path.exists(STYLE):
    view.load_layer_props(STYLE)
view.max_hier()
view.zoom_fit()

# width from the cell's aspect
box = view.active_cellview().layout().top_cell().dbbox()
width = int(globals().get("width", max(300, round(HEIGHT * box.width() / box.height()) + 20)))
view.save_image(PNG, width, HEIGHT)
print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")

# doc/layout.png from build/gds/ransc_power.gds, with the kit's layer colours; run by `make layout-png`.
import os
import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "ransc_power.gds")
PNG = os.path.join(ROOT, "doc", "layout.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 720)
print(f"{PNG}: {os.path.getsize(PNG) / 1024:.0f} kB")

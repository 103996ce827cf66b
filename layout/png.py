# doc/layout.png from build/gds/ransc_power.gds with the kit's layer colours: the whole core
# above, the switches below it enlarged; run by `make layout-png`.
import os
import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "ransc_power.gds")
PNG = os.path.join(ROOT, "doc", "layout.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0),
         (126, 0), (134, 0)}
WIDTH, HEIGHT, INSET = 900, 700, 330
SWITCHES = db.DBox(-19.0, -21.0, 19.0, 13.0)     # um: the switch row, its ring and straps

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.max_hier()
core = view.get_pixels_with_options(WIDTH, HEIGHT, 0, 1, 0.0, view.cellview(0).cell.dbbox())
zoom = view.get_pixels_with_options(WIDTH, INSET, 0, 1, 0.0, SWITCHES)
both = lay.PixelBuffer(WIDTH, HEIGHT + INSET)
both.fill(0xffffffff)
for y in range(HEIGHT):
    for x in range(WIDTH):
        both.set_pixel(x, y, core.pixel(x, y))
for y in range(INSET):
    for x in range(WIDTH):
        both.set_pixel(x, HEIGHT + y, zoom.pixel(x, y))
both.write_png(PNG)
print(f"{PNG}: {os.path.getsize(PNG) / 1024:.0f} kB")

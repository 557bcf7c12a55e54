import os

import pya

GDS = globals().get("gds", "build/layout/stave_tdc.gds")
PNG = globals().get("png", "doc/tdc_layout.png")
WIDTH = int(globals().get("width", "1500"))
SHOWN = {"1/0", "5/0", "8/0", "10/0", "30/0", "31/0", "50/0", "8/25", "30/25"}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
for layer in view.each_layer():
    source = layer.source.split("@")[0]
    layer.visible = source in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, box, False)
print(f"wrote {PNG}: {WIDTH} x {height}")

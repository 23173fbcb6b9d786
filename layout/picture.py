# Picture of the drawn core from the built GDS (make picture)
import os

import klayout.lay as lay

GDS = "build/layout/core.gds"
PNG = "doc/core_layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 900

if not os.path.isfile(GDS):
    raise RuntimeError(f"{GDS} is missing: run make layout first")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

# the PCells' text and marker layers only clutter the picture
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    if properties.source_layer in (40, 51, 63):
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()

view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.save_image(PNG, WIDTH, height)
print(f"wrote {PNG} ({WIDTH} x {height}, {os.path.getsize(PNG) // 1024} kB)")

import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawing layers, lowest first; contacts and vias are left out so that the array stays readable
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
    (89, 44), (235, 4),
}

gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
if not os.path.isfile(gds):
    sys.exit(f"no layout {gds}")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("grid-show-ruler", "false")
view.set_config("default-font-size", "1")

legend = []
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layers, properties)
    if properties.visible and properties.source_layer != 235:
        legend.append(f"layer {properties.name.split('.')[0]} #{properties.fill_color & 0xffffff:06x}")
    layers.next()

box = view.active_cellview().layout().top_cell().dbbox()
if box.empty() or box.width() <= 0:
    sys.exit(f"empty layout in {gds}")
height = round(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 2, 0, box, False)
print("\n".join(legend))
print(f"box {box.left} {box.bottom} {box.right} {box.top} {width} {height}")

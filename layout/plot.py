"""Layout picture"""
# Run with klayout -zz -r layout/plot.py -rd cell=naicap_ota

import os

import pya

cell = globals().get("cell") or os.environ.get("CELL", "naicap_ota")
gds = f"build/layout/{cell}.gds"
png = f"doc/{cell}_layout.png"
width = int(globals().get("width") or 900)

# load the cell and keep the layers a reviewer reads
view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
colors = {
    (1, 0): 0x3fa34d, (5, 0): 0xd62728, (31, 0): 0xbbbbbb, (8, 0): 0x1f77b4,
    (10, 0): 0x9467bd, (30, 0): 0xff7f0e, (50, 0): 0x8c564b,
}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in colors
    if key in colors:
        props.fill_color = colors[key]
        props.frame_color = colors[key]
        props.dither_pattern = 5 if key == (31, 0) else 2
    view.set_layer_properties(layers, props)
    layers.next()

# draw the whole cell and save the picture
view.max_hier()
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
print(f"writing {png} ({width} x {height} px)")
view.save_image(png, width, height)
